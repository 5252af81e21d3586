import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sampling", ROOT / "benches" / "sampling.py")
sampling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sampling)

VCM = 0.6
AMPLITUDE = 0.222813
SINES = {"fast": (9.375e6, 0.3), "slow": (1.875e6, 1.1)}
FIRST_OPEN = 146.6e-9
SHARE = 1.15


def held(name, index, lag=0.0, gain=1.0, third=0.0):
    frequency, phase = SINES[name]
    time = FIRST_OPEN + 50e-9 * index
    angle = 2 * math.pi * frequency * (time - lag) + phase
    return VCM + 0.002 + gain * AMPLITUDE * math.sin(angle) + third * math.sin(3 * angle)


def lines(name="fast", lag=0.0, gain=1.0, third=1e-4, count=32, gap=200e-12, sine=True,
          tracking=3e-3, share=SHARE, kick=6e-3, drift=0.0):
    frequency, phase = SINES[name]
    text = []
    if sine:
        text.append(f"sine frequency {frequency} amplitude {AMPLITUDE} phase {phase} offset {VCM}")
    for index in range(count):
        time = FIRST_OPEN + 50e-9 * index
        # The plates move by a kick and by tracking while x floats, and x follows them over the
        # share, from an injection that x and xr share.
        level = held(name, index, lag, gain, third)
        early = kick * (1 + 0.3 * math.sin(2.7 * index))
        late = tracking * math.cos(index)
        text.append(f"sample {index + 2} open {time:.6e} input_open {time + gap:.6e} "
                    f"plates_early {level + early:.9f} gap_early {early / share - 0.01:.9f} "
                    f"plates {level + late:.9f} gap {late / share - 0.01 - drift:.9f}")
    return text


def run(text):
    sine, samples = sampling.parse(text)
    return sampling.figures(sine, samples)


def test_harmonic_sets_sndr():
    # The third harmonic of 15/32 folds to 13/32, and of 3/32 to 9/32, so it is all error:
    # SNDR = 20 log(A / d).
    for name in SINES:
        assert run(lines(name, third=AMPLITUDE / 1000))[0] == pytest.approx(60.0, abs=0.01)


def test_smaller_error_reads_higher():
    assert run(lines(third=AMPLITUDE / 100))[0] == pytest.approx(40.0, abs=0.01)
    assert run(lines(third=AMPLITUDE / 3000))[0] == pytest.approx(69.54, abs=0.01)


def test_gap_is_taken_off_by_its_share():
    # 5 mV of tracking since TGa opened, taken off again through x - xr
    assert run(lines(third=AMPLITUDE / 1000, tracking=5e-3))[0] == pytest.approx(60.0, abs=0.01)


def test_share_is_read_from_the_motion():
    for share in (1.08, 1.31):
        sine, _ = sampling.parse(lines(share=share))
        assert sine["share"] == pytest.approx(share, rel=1e-6)


def test_share_ignores_a_common_drift_of_xr():
    sine, _ = sampling.parse(lines(drift=-1e-3))
    assert sine["share"] == pytest.approx(SHARE, rel=1e-6)


def test_still_x_fails():
    with pytest.raises(sampling.BenchError):
        sampling.parse(lines(kick=0.0, tracking=0.0))


def test_share_out_of_reason_fails():
    for share in (0.5, 2.5):
        with pytest.raises(sampling.BenchError):
            sampling.parse(lines(share=share))


def test_lag_sign_and_size():
    for lag in (80e-12, -35e-12, 2.2e-9):
        for name in SINES:
            assert run(lines(name, lag=lag))[1] == pytest.approx(lag, abs=0.2e-12)


def test_gain_reads_a_factor_of_two():
    assert run(lines(gain=2.0))[2] == pytest.approx(2.0, rel=1e-6)
    assert run(lines(gain=0.5))[2] == pytest.approx(0.5, rel=1e-6)


def test_missing_sine_line_fails():
    with pytest.raises(sampling.BenchError):
        sampling.parse(lines(sine=False))


def test_short_sequence_fails():
    with pytest.raises(sampling.BenchError):
        sampling.parse(lines(count=31))


def test_order_broken_fails():
    with pytest.raises(sampling.BenchError):
        sampling.parse(lines(gap=-20e-12))


def test_sentinel_fails():
    text = lines()
    text[5] = text[5].replace("input_open", "input_open 1.0 unused")
    with pytest.raises(sampling.BenchError):
        sampling.parse(text)


def test_garbled_lines_fail():
    tail = "plates_early 0.5 gap_early 0 plates 0.5 gap 0"
    for bad in (f"sample 3 open nan input_open 1e-9 {tail}",
                "sample 3 open 1e-9 input_open 2e-9 plates 0.5 gap 0",
                f"sampled 3 open 1e-9 input_open 2e-9 {tail}"):
        text = lines()
        text[3] = bad
        with pytest.raises(sampling.BenchError):
            sampling.parse(text)


def test_flat_sequence_fails():
    with pytest.raises(sampling.BenchError):
        run(lines(gain=0.0, third=0.0))


def test_command_fails_without_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sampling.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sampling:" in result.stderr


def test_command_prints_figures(tmp_path):
    text = lines(lag=80e-12, third=AMPLITUDE / 2000, tracking=3e-3)
    (tmp_path / "samples.txt").write_text("\n".join(text) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sampling.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(66.02, abs=0.01)
    assert float(printed["lag_ps"]) == pytest.approx(80.0, abs=0.1)
    largest = max(abs(3e-3 * math.cos(i) / SHARE - 0.01) for i in range(32))
    assert float(printed["largest_gap_mv"]) == pytest.approx(largest * 1e3, abs=0.002)
    assert float(printed["share"]) == pytest.approx(SHARE, abs=1e-4)
