import importlib.util
import math
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_sndr", ROOT / "benches" / "model" / "run_sndr.py")
run_sndr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_sndr)
sndr = run_sndr.sndr

PARAMETERS = ROOT / "tests" / "cases" / "model" / "plan.txt"
BOLTZMANN = 1.380649e-23
CONVERSIONS = 3000


def parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            name, value = words
            values[name] = float(value)
    return values


# Input-referred noise of the model at a fixed decision, with G = 1 + cs_cf and
# L = 1 + load_slope:
#   vn_in^2 = L^2 (kT/c_x + kT/c_xr) / (x_gain G)^2 + L^2 (vn_det / (x_gain G))^2
#             + (kT/c_load + kT/c_load_ref) / G^2
# x's and xr's kT/C are referred to the input through x_gain and G, the detector's noise moves
# out by vn_det / x_gain, and the next stage's kT/C on its sampling capacitors and on its replica
# node lands on the residue itself. The fine
# sink's output resistance changes the residue's gain by t_stop2 / (r2 cout), which is left out.
def hand_input_noise(values):
    kt = BOLTZMANN * values["temp_k"]
    gain = 1 + values["cs_cf"]
    load = 1 + values["load_slope"]
    sampled = load ** 2 * (kt / values["c_x"] + kt / values["c_xr"]) / (values["x_gain"] * gain) ** 2
    detector = (load * values["vn_det"] / (values["x_gain"] * gain)) ** 2
    read = (kt / values["c_load"] + kt / values["c_load_ref"]) / gain ** 2
    return math.sqrt(sampled + detector + read)


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return run_sndr.compile_bench(tmp_path_factory.mktemp("model_noise"))


def measured_input_noise(executable, noise):
    name = "noise" if noise else "noiseless"
    record_path = executable.parent / f"constant_{name}.txt"
    run_sndr.run_bench(executable, PARAMETERS, record_path, CONVERSIONS, noise, seed=5, amplitude=0.0)
    record = sndr.read(record_path)
    assert not record["decision"].any()
    return record["residue"].std(ddof=1) / (1 + parameters(PARAMETERS)["cs_cf"])


def test_hand_value_of_the_plan():
    assert hand_input_noise(parameters(PARAMETERS)) == pytest.approx(295.0e-6, rel=0.01)


def test_input_noise_matches_the_hand_value(executable):
    assert measured_input_noise(executable, True) == pytest.approx(
        hand_input_noise(parameters(PARAMETERS)), rel=0.10)


def test_noiseless_model_is_quiet(executable):
    assert measured_input_noise(executable, False) < 1e-6


# DRIVER
def driver(monkeypatch, tmp_path, capsys, parameter_path, samples="1024"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    status = run_sndr.main(["run_sndr", str(parameter_path), samples])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines())


def test_driver_prints_both_figures(monkeypatch, tmp_path, capsys):
    status, values = driver(monkeypatch, tmp_path, capsys, PARAMETERS)
    assert status == 0
    assert 40 < float(values["sndr_db"]) < float(values["sndr_noiseless_db"]) < 50
    assert (tmp_path / "work" / "spectrum_noise.txt").exists()


def test_driver_fails_on_a_missing_parameter(monkeypatch, tmp_path, capsys):
    short = tmp_path / "short.txt"
    short.write_text("".join(line + "\n" for line in PARAMETERS.read_text().splitlines()
                             if not line.startswith("vn_det")))
    status, values = driver(monkeypatch, tmp_path, capsys, short)
    assert status == 1
    assert values == {}


def test_driver_fails_without_a_parameter_file(monkeypatch, tmp_path, capsys):
    assert driver(monkeypatch, tmp_path, capsys, tmp_path / "none.txt")[0] == 1


def test_driver_fails_on_too_short_a_record(monkeypatch, tmp_path, capsys):
    assert driver(monkeypatch, tmp_path, capsys, PARAMETERS, samples="512")[0] == 1
