import math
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
