import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import parameters  # noqa: E402


# FITS
def test_straight_line_known_answer():
    base, slope = parameters.straight_line([(0.0, 1.0), (1.0, 3.0), (2.0, 5.0)])
    assert base == pytest.approx(1.0)
    assert slope == pytest.approx(2.0)


def test_straight_line_needs_two_abscissae():
    with pytest.raises(parameters.BlockError):
        parameters.straight_line([(1.0, 1.0), (1.0, 2.0)])


# HANDOVER
def synthetic_handover(slope1=0.25e9, slope2=0.04e9, settle=0.06, tau=2e-9, cout=280e-15,
                       leak=0.6e-6, delay=0.1e-9):
    """Coarse ramp from 0.3 V for 1.2 ns, then a fine ramp whose current settles."""
    start, at = 50e-9, 51.2e-9
    peak = 0.3 + slope1 * (at - start - 0.2e-9)
    probes = []
    time = start
    while time < at + 5.05e-9:
        if time <= at:
            level = 0.3 + slope1 * max(0.0, time - start - 0.2e-9)
            probes.append((time, level, 0.6, 75e-6, 0.0))
        else:
            elapsed = time - at - delay
            fall = slope2 * (elapsed - settle * tau * (1 - math.exp(-elapsed / tau)))
            current = slope2 * cout * (1 - settle * math.exp(-elapsed / tau)) + leak
            probes.append((time, peak - fall, 0.6 - 0.4 * fall, leak, current))
        time += 0.2e-9
    return {"coarse_start": start, "at": at, "probes": probes}


def test_handover_recovers_rates_settling_and_capacitance():
    figures = parameters.handover_figures(synthetic_handover())
    assert figures["slope1"] == pytest.approx(0.25e9, rel=0.01)
    assert figures["slope2"] == pytest.approx(0.04e9, rel=0.01)
    assert figures["cout"] == pytest.approx(280e-15, rel=0.02)
    assert figures["settle2"] == pytest.approx(0.06, abs=0.01)
    assert figures["tau2"] == pytest.approx(2e-9, rel=0.15)
    assert figures["t_on2"] == pytest.approx(0.1e-9, abs=0.02e-9)
    assert figures["x_gain"] == pytest.approx(0.4, rel=0.01)


def test_handover_tells_a_doubled_fine_rate():
    single = parameters.handover_figures(synthetic_handover(slope2=0.04e9))
    double = parameters.handover_figures(synthetic_handover(slope2=0.08e9))
    assert double["slope2"] / single["slope2"] == pytest.approx(2.0, rel=0.02)
    assert double["cout"] == pytest.approx(single["cout"], rel=0.02)


def test_handover_too_short_fails():
    handover = synthetic_handover()
    handover["probes"] = handover["probes"][:10]
    with pytest.raises(parameters.BlockError):
        parameters.handover_figures(handover)


# SUB-ADC
def test_flip_level_finds_the_threshold():
    steps = [(0.640 + 0.001 * index, index >= 8, False) for index in range(20)]
    assert parameters.flip_level(steps, 1) == pytest.approx(0.6475)


def test_flip_level_fails_on_no_flip_or_two():
    never = [(0.64 + 0.001 * index, False, False) for index in range(20)]
    twice = [(0.64 + 0.001 * index, index in (5, 6), False) for index in range(20)]
    for steps in (never, twice):
        with pytest.raises(parameters.BlockError):
            parameters.flip_level(steps, 1)


# RAMPS FILE
def test_read_ramps_refuses_garbled_and_cut_files(tmp_path):
    cut = tmp_path / "cut.txt"
    cut.write_text("out_max 1.2\nhandover coarse_start 5e-08 at 5.1e-08 coarse_current 7e-05\n")
    with pytest.raises(parameters.BlockError):
        parameters.read_ramps(cut)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("out_max 1.2\nsomething else\nramps block done\n")
    with pytest.raises(parameters.BlockError):
        parameters.read_ramps(garbled)
    bad_number = tmp_path / "bad.txt"
    bad_number.write_text("out_max nan\nramps block done\n")
    with pytest.raises(parameters.BlockError):
        parameters.read_ramps(bad_number)


# AGREEMENT
def rows(residues, key):
    return [{"vin": 0.4 + 0.1 * index, "dp": 0, "dn": 0, key: value}
            for index, value in enumerate(residues)]


def test_agreement_is_the_largest_difference_either_way():
    stage = rows([0.50, 0.60, 0.70], "read1")
    for model_values, worst_vin in (([0.5005, 0.5990, 0.7002], 0.5), ([0.5002, 0.6010, 0.6995], 0.5)):
        worst, at = agreement.agreement(rows(model_values, "residue"), stage)
        assert worst == pytest.approx(1.0e-3)
        assert at == pytest.approx(worst_vin)


def test_agreement_takes_no_fit():
    stage = rows([0.50, 0.60, 0.70], "read1")
    worst, _ = agreement.agreement(rows([0.503, 0.603, 0.703], "residue"), stage)
    assert worst == pytest.approx(3e-3)


def test_agreement_refuses_different_decisions_and_nothing():
    stage = rows([0.5, 0.6], "read1")
    model = rows([0.5, 0.6], "residue")
    model[1]["dp"] = 1
    with pytest.raises(parameters.BlockError):
        agreement.agreement(model, stage)
    with pytest.raises(parameters.BlockError):
        agreement.agreement([], [])


# STOPS
CASES = ROOT / "tests" / "cases" / "model"


def test_read_line_through_three_stops():
    stops = parameters.read_stops(CASES / "stops.txt", 3)
    base, slope, worst = parameters.read_line(stops, 0.6)
    assert base == pytest.approx(1.699e-3, abs=1e-7)
    assert slope == pytest.approx(1.0e-3, rel=1e-3)
    assert worst < 1e-6
    flipped, flipped_slope, _ = parameters.read_line(list(reversed(stops)), 0.6)
    assert (flipped, flipped_slope) == pytest.approx((base, slope))


def test_read_line_refuses_a_bent_read_and_a_stop_out_of_range():
    stops = parameters.read_stops(CASES / "stops.txt", 3)
    bent = [dict(stop) for stop in stops]
    bent[1]["read"] += 0.6e-3
    with pytest.raises(parameters.BlockError):
        parameters.read_line(bent, 0.6)
    high = [dict(stop) for stop in stops]
    high[2]["out_open"] = 0.87
    high[2]["read"] = 0.8718
    with pytest.raises(parameters.BlockError):
        parameters.read_line(high, 0.6)


def test_read_stops_refuses_cut_and_garbled_files(tmp_path):
    text = (CASES / "stops.txt").read_text()
    with pytest.raises(parameters.BlockError):
        parameters.read_stops(CASES / "stops.txt", 4)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text.splitlines()[:3]) + "\n")
    with pytest.raises(parameters.BlockError):
        parameters.read_stops(cut, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace(" read 0.6027", ""))
    with pytest.raises(parameters.BlockError):
        parameters.read_stops(garbled, 3)


# OTHER INPUTS
def test_read_inputs_takes_the_off_grid_set_and_refuses_garbled_ones(tmp_path):
    levels = agreement.read_inputs(ROOT / "benches" / "model" / "offgrid_inputs.txt")
    assert len(levels) == 24
    grid = [0.6 + 0.245 * (2 * k - 15) / 15 for k in range(16)]
    assert min(abs(level - point) for level in levels for point in grid) > 3e-3
    with pytest.raises(parameters.BlockError):
        agreement.read_inputs(CASES / "inputs_garbled.txt")
    wide = tmp_path / "wide.txt"
    wide.write_text("0.4\n0.6\n1.1\n")
    with pytest.raises(parameters.BlockError):
        agreement.read_inputs(wide)


def test_replace_inputs_keeps_the_ticks_and_stretches_the_run():
    text = (ROOT / "benches" / "stage.sp").read_text()
    levels = [0.40 + 0.01 * index for index in range(24)]
    deck = agreement.replace_inputs(text, levels)
    assert ".csparam count_c=24" in deck
    old_stop = float(next(line.split("=")[1] for line in text.splitlines()
                          if line.startswith(".csparam stop_c=")))
    new_stop = float(next(line.split("=")[1] for line in deck.splitlines()
                          if line.startswith(".csparam stop_c=")))
    assert new_stop - old_stop == pytest.approx(8 * 50e-9)
    staircase = deck[deck.index("vin_source"):deck.index(")", deck.index("vin_source"))]
    words = staircase.replace("\n+", " ").split("(")[1].split()
    assert float(words[1]) == pytest.approx(0.40)
    first_step = float(re.search(r"(\d+\.0125)n", text).group(1))
    assert words[-2] == f"{first_step + 50 * 22 + 0.2:.4f}n"
    assert float(words[-1]) == pytest.approx(0.63)
    assert "0.845000" not in staircase


def test_replace_inputs_refuses_a_deck_without_a_staircase():
    with pytest.raises(parameters.BlockError):
        agreement.replace_inputs("title\n.csparam count_c=16\n.csparam stop_c=925e-9\n", [0.4, 0.5, 0.6])


def test_terms_split_the_difference_with_its_sign():
    stage = [{"vin": 0.5, "dp": 0, "dn": 0, "read1": 0.4020, "out_cross": 0.4500, "out_open": 0.4000}]
    model = [{"residue": 0.4030, "out_cross": 0.4505, "out_open": 0.4008}]
    line = agreement.terms(model, stage)[0]
    assert "difference +1.000 mV" in line
    assert "cross +0.500" in line
    assert "fall +0.300" in line
    assert "read +0.200" in line


# SAMPLING
def moving_samples(lag_at, gain=-0.8, slope=10e6):
    still = [{"at": 0.0, "vin": level, "gap": 0.1 + gain * level} for level in (0.4, 0.6, 0.8)]
    moving = [{"at": 0.0, "vin": level, "gap": 0.1 + gain * (level - slope * lag_at(level))}
              for level in (0.4, 0.6, 0.8)]
    return still, moving


def test_sample_lag_recovers_a_parabola():
    still, moving = moving_samples(lambda v: 1e-9 + 2e-9 * (v - 0.6) - 5e-9 * (v - 0.6) ** 2)
    lag = parameters.sample_lag(still, moving, 10e6, 0.6)
    assert lag["lag"] == pytest.approx(1e-9, rel=1e-6)
    assert lag["lag_slope"] == pytest.approx(2e-9, rel=1e-6)
    assert lag["lag_curve"] == pytest.approx(-5e-9, rel=1e-6)


def test_sample_lag_sign_and_order():
    still, moving = moving_samples(lambda v: -0.3e-9)
    assert parameters.sample_lag(still, moving, 10e6, 0.6)["lag"] == pytest.approx(-0.3e-9, rel=1e-6)
    reordered = parameters.sample_lag(still[::-1], moving[::-1], 10e6, 0.6)
    assert reordered["lag"] == pytest.approx(-0.3e-9, rel=1e-6)
    assert reordered["lag_slope"] == pytest.approx(0.0, abs=1e-15)


def test_sample_lag_from_the_case_file():
    samples = parameters.read_samples(CASES / "sampling.txt", 6)
    lag = parameters.sample_lag(samples[:3], samples[3:], 10e6, 0.6)
    assert lag["lag"] == pytest.approx(1e-9, rel=1e-6)
    assert lag["lag_slope"] == pytest.approx(0.0, abs=1e-15)


def test_sample_lag_refuses_a_missed_level_and_a_flat_gap():
    still, moving = moving_samples(lambda v: 1e-9)
    moving[1]["vin"] += 0.01
    with pytest.raises(parameters.BlockError):
        parameters.sample_lag(still, moving, 10e6, 0.6)
    still, moving = moving_samples(lambda v: 1e-9, gain=0.0)
    with pytest.raises(parameters.BlockError):
        parameters.sample_lag(still, moving, 10e6, 0.6)


def test_read_samples_refuses_cut_and_garbled_files(tmp_path):
    text = (CASES / "sampling.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text.splitlines()[:4]) + "\n")
    with pytest.raises(parameters.BlockError):
        parameters.read_samples(cut, 6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("gap -0.38", "gap x"))
    with pytest.raises(parameters.BlockError):
        parameters.read_samples(garbled, 6)


# STOP INPUTS
class References:
    vcm, vrefp, vrefn = 0.6, 0.85, 0.35


def test_stop_inputs_sit_at_the_regions_edges():
    inputs = parameters.stop_inputs(References, {"p": -0.010, "n": -0.020})
    levels = [level for level, _ in inputs]
    assert [decision for _, decision in inputs] == [-1, -1, 0, 0, 1, 1]
    assert levels == pytest.approx([0.36, 0.5095, 0.5255, 0.6445, 0.6605, 0.84])


def test_stop_inputs_refuse_crossed_thresholds():
    with pytest.raises(parameters.BlockError):
        parameters.stop_inputs(References, {"p": -0.070, "n": 0.060})
