import importlib.util
import math
import pathlib
import re

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sndr", ROOT / "benches" / "model" / "sndr.py")
sndr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sndr)

VCM, VREFP, VREFN = 0.6, 0.85, 0.35
STEP = VREFP - VCM
LSB = (VREFP - VREFN) / 256
REFERENCES = {"vcm": VCM, "vrefp": VREFP, "vrefn": VREFN}
AMPLITUDE = 0.25 * 10 ** (-1 / 20)
SAMPLES = 4096
CYCLES = 1021
IDEAL_DB = 6.02 * 8 + 1.76 - 1


def decide(vin):
    vin = numpy.asarray(vin)
    return (vin > VCM + 0.0625).astype(int), (vin < VCM - 0.0625).astype(int)


def ideal_residue(vin, decision):
    return VCM + 2 * (numpy.asarray(vin) - VCM) - numpy.asarray(decision) * STEP


def sine(cycles=CYCLES, samples=SAMPLES):
    return VCM + AMPLITUDE * numpy.sin(2 * math.pi * cycles * numpy.arange(samples) / samples)


def conversions(vin, disturbance=None, residue_error=None):
    # The stage sees vin plus the disturbance, while the record keeps the clean sine.
    seen = vin if disturbance is None else vin + disturbance
    dp, dn = decide(seen)
    residue = ideal_residue(seen, dp - dn)
    if residue_error is not None:
        residue = residue + residue_error
    return dp, dn, residue


def record_lines(vin, dp, dn, residue, samples=None, cycles=CYCLES):
    lines = [f"references vcm {VCM:.9f} vrefp {VREFP:.9f} vrefn {VREFN:.9f}",
             f"sine samples {len(vin) if samples is None else samples} cycles {cycles} "
             f"amplitude {AMPLITUDE:.9f}"]
    for index in range(len(vin)):
        lines.append(f"conversion {index} vin {vin[index]:.9f} dp {dp[index]} dn {dn[index]} "
                     f"residue {residue[index]:.9f}")
    return lines


def run(tmp_path, capsys, lines, spectrum=False):
    path = tmp_path / "sndr_record.txt"
    path.write_text("\n".join(lines) + "\n")
    argv = ["sndr", str(path)]
    if spectrum:
        argv += ["--spectrum", str(tmp_path / "spectrum.txt")]
    status = sndr.main(argv)
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values


def measure(tmp_path, capsys, vin, **stage):
    status, values = run(tmp_path, capsys, record_lines(vin, *conversions(vin, **stage)))
    assert status == 0
    return values["sndr_db"]


def signal_power():
    return (AMPLITUDE / LSB) ** 2 / 2


# OUTPUT CODE
def test_ideal_stage_gives_an_ideal_8_bit_quantiser():
    vin = numpy.linspace(VREFN, VREFP, 25601)[:-1] + LSB / 200
    dp, dn = decide(vin)
    codes = sndr.output_codes(REFERENCES, dp - dn, ideal_residue(vin, dp - dn))
    assert numpy.array_equal(codes, numpy.floor((vin - VREFN) / LSB).astype(int))
    assert codes.min() == 0 and codes.max() == 255


def test_back_end_clips_at_its_ends():
    codes = sndr.output_codes(REFERENCES, [0, 0, 1, -1], [0.30, 0.90, 0.86, 0.34])
    assert list(codes) == [64, 191, 255, 0]


def test_asymmetric_references_fail():
    with pytest.raises(sndr.RecordError):
        sndr.output_codes({"vcm": 0.6, "vrefp": 0.86, "vrefn": 0.35}, [0], [0.6])


# SNDR
def test_ideal_stage_gives_ideal_sndr(tmp_path, capsys):
    vin = sine()
    status, values = run(tmp_path, capsys, record_lines(vin, *conversions(vin)), spectrum=True)
    assert status == 0
    assert values["sndr_db"] == pytest.approx(IDEAL_DB, abs=0.5)
    assert values["enob"] == pytest.approx((values["sndr_db"] - 1.76) / 6.02, abs=1e-4)
    assert values["signal_bin"] == CYCLES
    assert values["signal_dbfs"] == pytest.approx(-1.0, abs=0.02)
    levels = dict(line.split() for line in (tmp_path / "spectrum.txt").read_text().splitlines())
    assert len(levels) == SAMPLES // 2 + 1
    assert float(levels[str(CYCLES)]) == pytest.approx(-1.0, abs=0.02)
    assert max(float(level) for key, level in levels.items() if key not in ("0", str(CYCLES))) < -55


def quantisation_power(tmp_path, capsys, vin):
    """Power of everything but the signal for an ideal stage, from its measured SNDR."""
    return signal_power() / 10 ** (measure(tmp_path, capsys, vin) / 10)


def test_extra_tone_adds_its_power(tmp_path, capsys):
    vin = sine()
    quantisation = quantisation_power(tmp_path, capsys, vin)
    tone = 2 * LSB * numpy.sin(2 * math.pi * 347 * numpy.arange(SAMPLES) / SAMPLES)
    expected = 10 * math.log10(signal_power() / (quantisation + 2.0 ** 2 / 2))
    assert measure(tmp_path, capsys, vin, disturbance=tone) == pytest.approx(expected, abs=0.3)


def test_input_noise_adds_its_power(tmp_path, capsys):
    vin = sine()
    quantisation = quantisation_power(tmp_path, capsys, vin)
    noise = numpy.random.default_rng(7).normal(0.0, 1e-3, SAMPLES)
    expected = 10 * math.log10(signal_power() / (quantisation + (1e-3 / LSB) ** 2))
    assert measure(tmp_path, capsys, vin, disturbance=noise) == pytest.approx(expected, abs=0.3)


def test_residue_noise_counts_at_half_weight(tmp_path, capsys):
    vin = sine()
    quantisation = quantisation_power(tmp_path, capsys, vin)
    noise = numpy.random.default_rng(11).normal(0.0, 2e-3, SAMPLES)
    expected = 10 * math.log10(signal_power() / (quantisation + (1e-3 / LSB) ** 2))
    assert measure(tmp_path, capsys, vin, residue_error=noise) == pytest.approx(expected, abs=0.3)


def test_swapped_decision_is_caught(tmp_path, capsys):
    vin = sine()
    dp, dn, residue = conversions(vin)
    status, values = run(tmp_path, capsys, record_lines(vin, dn, dp, residue))
    assert status == 0
    assert values["sndr_db"] < 20


def test_inverted_residue_is_caught(tmp_path, capsys):
    vin = sine()
    dp, dn, residue = conversions(vin)
    status, values = run(tmp_path, capsys, record_lines(vin, dp, dn, 2 * VCM - residue))
    assert status == 0
    assert values["sndr_db"] < 20


# BAD RECORDS
def good_lines():
    vin = sine()
    return record_lines(vin, *conversions(vin))


def test_missing_line_fails(tmp_path, capsys):
    lines = good_lines()
    del lines[500]
    assert run(tmp_path, capsys, lines)[0] == 1


def test_last_line_missing_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, good_lines()[:-1])[0] == 1


@pytest.mark.parametrize("old, new", [(r"residue 0\.", "residue x."), ("dp 0", "dp x"),
                                      (r"vin \S+", "vin nan"), (" dn 0", ""),
                                      ("conversion 698", "conversion 698 698")])
def test_garbled_line_fails(tmp_path, capsys, old, new):
    lines = good_lines()
    garbled = re.sub(old, new, lines[700], count=1)
    assert garbled != lines[700]
    lines[700] = garbled
    assert run(tmp_path, capsys, lines)[0] == 1


def test_lines_out_of_order_fail(tmp_path, capsys):
    lines = good_lines()
    lines[600], lines[601] = lines[601], lines[600]
    assert run(tmp_path, capsys, lines)[0] == 1


def test_both_decisions_set_fails(tmp_path, capsys):
    lines = good_lines()
    lines[2] = lines[2].replace("dp 0", "dp 1").replace("dn 0", "dn 1")
    assert "dp 1 dn 1" in lines[2]
    assert run(tmp_path, capsys, lines)[0] == 1


@pytest.mark.parametrize("drop", [0, 1])
def test_missing_header_fails(tmp_path, capsys, drop):
    lines = good_lines()
    del lines[drop]
    assert run(tmp_path, capsys, lines)[0] == 1


def test_missing_file_fails(tmp_path, capsys):
    assert sndr.main(["sndr", str(tmp_path / "none.txt")]) == 1


def test_too_few_samples_fail(tmp_path, capsys):
    vin = sine(cycles=127, samples=512)
    assert run(tmp_path, capsys, record_lines(vin, *conversions(vin), cycles=127))[0] == 1


def test_non_coherent_record_fails(tmp_path, capsys):
    vin = sine(cycles=CYCLES + 0.3)
    assert run(tmp_path, capsys, record_lines(vin, *conversions(vin)))[0] == 1


def test_cycles_sharing_a_factor_with_the_record_fail(tmp_path, capsys):
    vin = sine(cycles=1020)
    assert run(tmp_path, capsys, record_lines(vin, *conversions(vin), cycles=1020))[0] == 1


def test_header_naming_another_bin_fails(tmp_path, capsys):
    vin = sine()
    assert run(tmp_path, capsys, record_lines(vin, *conversions(vin), cycles=1019))[0] == 1
