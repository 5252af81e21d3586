import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("residue", ROOT / "benches" / "residue.py")
residue = importlib.util.module_from_spec(spec)
spec.loader.exec_module(residue)

VCM, VREFP, VREFN = 0.6, 0.85, 0.35
STEP = VREFP - VCM


def inputs():
    return [VCM + 0.245 * (2 * k - 15) / 15 for k in range(16)]


def decide(vin):
    return (1 if vin > 0.6625 else 0), (1 if vin < 0.5375 else 0)


def write(path, rows, expected=None, wake_ns=None):
    lines = [f"references vcm {VCM} vrefp {VREFP} vrefn {VREFN}",
             f"expected {len(rows) if expected is None else expected}"]
    if wake_ns is not None:
        lines.append(f"wake pd_fall_ns {wake_ns}")
    for index, row in enumerate(rows):
        done = "none" if row["done_ns"] is None else f"{row['done_ns']:.4f}"
        lines.append(
            f"conversion {index} vin {row['vin']:.6f} dp {row['dp']} dn {row['dn']} "
            f"preset_ns {row['preset_ns']:.4f} done_ns {done} read_ns {row['read_ns']:.4f} "
            f"read1 {row['read1']:.9f} read2 {row['read2']:.9f}")
        if row.get("breakdown", True):
            points = []
            for key in ("out_cross", "out_stop", "out_open"):
                value = row.get(key, row["read1"])
                points.append(f"{key} none" if value is None else f"{key} {value:.9f}")
            lines.append(f"breakdown {index} " + " ".join(points))
    path.write_text("\n".join(lines) + "\n")
    return path


def conversions(transfer=lambda vin, d: 2 * (vin - VCM) - d * STEP, done_ns=15.0):
    rows = []
    for index, vin in enumerate(inputs()):
        dp, dn = decide(vin)
        d = dp - dn
        value = VCM + transfer(vin, d)
        preset = 50.0 * index + 25.0
        rows.append({"vin": vin, "dp": dp, "dn": dn, "preset_ns": preset,
                     "done_ns": preset + done_ns, "read_ns": preset + done_ns + 2.0,
                     "read1": value, "read2": value})
    return rows


def run(tmp_path, rows, capsys, expected=None):
    status = residue.main(["residue", str(write(tmp_path / "conversions.txt", rows, expected))])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values


def test_straight_line_gives_gain_and_offset(tmp_path, capsys):
    rows = conversions(lambda vin, d: 1.004 * (2 * (vin - VCM) - d * STEP) + 0.003)
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["inl_mv"] < 1e-3
    assert values["gain_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert values["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["bad_conversions"] == 0


def test_one_bent_point_gives_its_residual(tmp_path, capsys):
    rows = conversions()
    ideal = [2 * (row["vin"] - VCM) - (row["dp"] - row["dn"]) * STEP for row in rows]
    rows[5]["read1"] += 0.001
    rows[5]["read2"] += 0.001
    mean = sum(ideal) / len(ideal)
    spread = sum((x - mean) ** 2 for x in ideal)
    expected = 1.0 * (1 - 1 / len(ideal) - (ideal[5] - mean) ** 2 / spread)
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["inl_mv"] == pytest.approx(expected, abs=1e-3)


def test_reference_sign_swapped_is_bad(tmp_path, capsys):
    rows = conversions(lambda vin, d: 2 * (vin - VCM) + d * STEP)
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["bad_conversions"] >= 8
    assert values["inl_mv"] > 50


def test_capacitor_mismatch_shows_in_gain_error(tmp_path, capsys):
    mismatch = 0.03
    rows = conversions(lambda vin, d: (2 + mismatch) * (vin - VCM) - (1 + mismatch) * d * STEP)
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["gain_error_pct"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("order", [(12.0, 18.5, 14.0), (14.0, 18.5, 12.0), (18.5, 12.0, 14.0)])
def test_margin_takes_the_latest_detection(tmp_path, capsys, order):
    rows = conversions()
    for index, row in enumerate(rows):
        row["done_ns"] = row["preset_ns"] + order[index % 3]
        row["read_ns"] = row["done_ns"] + 2.0
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["margin_ns"] == pytest.approx(6.5, abs=1e-3)


def test_missing_detection_is_late_and_bad(tmp_path, capsys):
    rows = conversions()
    rows[3]["done_ns"] = None
    rows[3]["read_ns"] = rows[3]["preset_ns"] + 26.0
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["late_conversions"] == 1
    assert values["bad_conversions"] == 1
    assert values["margin_ns"] == 0


def test_both_decision_bits_high_is_bad(tmp_path, capsys):
    rows = conversions()
    rows[7]["dp"] = rows[7]["dn"] = 1
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["bad_conversions"] == 1


def test_load_input_step_after_sampling_shows_as_drift(tmp_path, capsys):
    rows = conversions()
    for row in rows:
        row["read2"] = row["read1"] + 0.026 * 0.02
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["read_drift_mv"] == pytest.approx(0.52, abs=1e-3)
    assert values["inl_mv"] < 1e-3


def test_read_after_tick_20_fails(tmp_path, capsys):
    rows = conversions()
    rows[2]["read_ns"] = rows[2]["preset_ns"] + 25.5
    status, _ = run(tmp_path, rows, capsys)
    assert status == 1


def test_missing_file_fails(tmp_path, capsys):
    assert residue.main(["residue", str(tmp_path / "absent.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path / "conversions.txt", conversions())
    text = path.read_text().replace("read1", "read_one", 1)
    path.write_text(text)
    assert residue.main(["residue", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_conversion_fails(tmp_path, capsys):
    status, values = run(tmp_path, conversions()[:15], capsys, expected=16)
    assert status == 1
    assert values == {}


def test_not_a_number_fails(tmp_path, capsys):
    rows = conversions()
    rows[4]["read1"] = float("nan")
    status, values = run(tmp_path, rows, capsys)
    assert status == 1


def wake_rows(errors_mv):
    rows = []
    for index, error in enumerate(errors_mv):
        vin = 0.36 if index % 2 == 0 else 0.84
        dp, dn = decide(vin)
        value = VCM + 2 * (vin - VCM) - (dp - dn) * STEP + error * 1e-3
        preset = 1034.0 + 50.0 * index
        rows.append({"vin": vin, "dp": dp, "dn": dn, "preset_ns": preset,
                     "done_ns": preset + 15.0, "read_ns": preset + 17.0,
                     "read1": value, "read2": value})
    return rows


def run_wake(tmp_path, rows, capsys, wake_ns=1009.0):
    path = write(tmp_path / "conversions.txt", rows, wake_ns=wake_ns)
    status = residue.main(["residue", "--wake", str(path)])
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values


@pytest.mark.parametrize("errors", [
    [9.0, -4.0, 2.0, 1.6, 0.4, 0.2, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0],
    [-4.0, 9.0, 1.6, 2.0, 0.2, 0.4, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0],
])
def test_wake_ends_at_the_first_settled_residue(tmp_path, capsys, errors):
    status, values = run_wake(tmp_path, wake_rows(errors), capsys)
    assert status == 0
    assert values["settled_conversion"] == 4
    assert values["wake_ns"] == pytest.approx(1034.0 + 4 * 50.0 + 17.0 - 1009.0, abs=1e-3)


def test_wake_late_excursion_restarts_the_count(tmp_path, capsys):
    errors = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 3.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    status, values = run_wake(tmp_path, wake_rows(errors), capsys)
    assert status == 0
    assert values["settled_conversion"] == 7


def test_wake_without_power_down_edge_fails(tmp_path, capsys):
    path = write(tmp_path / "conversions.txt", wake_rows([0.0] * 12))
    assert residue.main(["residue", "--wake", str(path)]) == 1


def breakdown_rows():
    rows = conversions(lambda vin, d: 2 * (vin - VCM) - d * STEP - 0.015)
    for row in rows:
        target = row["read1"] + 0.015
        row["out_cross"] = target + 0.010
        row["out_stop"] = target - 0.030
        row["out_open"] = target - 0.035
    return rows


def test_breakdown_terms_add_up_to_the_residue_error(tmp_path, capsys):
    status, values = run(tmp_path, breakdown_rows(), capsys)
    assert status == 0
    assert values["term_cross_mv"] == pytest.approx(10.0, abs=1e-3)
    assert values["term_overshoot_mv"] == pytest.approx(-40.0, abs=1e-3)
    assert values["term_fall_mv"] == pytest.approx(-5.0, abs=1e-3)
    assert values["term_load_mv"] == pytest.approx(20.0, abs=1e-3)
    assert values["offset_mv"] == pytest.approx(-15.0, abs=1e-3)


def test_breakdown_points_in_the_wrong_order_move_the_terms(tmp_path, capsys):
    rows = breakdown_rows()
    for row in rows:
        row["out_stop"], row["out_open"] = row["out_open"], row["out_stop"]
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["term_overshoot_mv"] == pytest.approx(-45.0, abs=1e-3)
    assert values["term_fall_mv"] == pytest.approx(5.0, abs=1e-3)
    assert values["term_load_mv"] == pytest.approx(15.0, abs=1e-3)


def test_conversion_with_no_detection_is_left_out_of_the_breakdown(tmp_path, capsys):
    rows = breakdown_rows()
    rows[3]["done_ns"] = None
    rows[3]["read_ns"] = rows[3]["preset_ns"] + 26.0
    rows[3]["out_cross"] = rows[3]["out_stop"] = rows[3]["out_open"] = None
    rows[3]["read1"] = rows[3]["read2"] = 0.2
    status, values = run(tmp_path, rows, capsys)
    assert status == 0
    assert values["term_load_mv"] == pytest.approx(20.0, abs=1e-3)


def test_missing_breakdown_line_fails(tmp_path, capsys):
    rows = conversions()
    rows[6]["breakdown"] = False
    status, values = run(tmp_path, rows, capsys)
    assert status == 1
    assert values == {}


def test_garbled_breakdown_fails(tmp_path, capsys):
    path = write(tmp_path / "conversions.txt", conversions())
    path.write_text(path.read_text().replace("out_stop", "out_halt", 1))
    assert residue.main(["residue", str(path)]) == 1
    assert capsys.readouterr().out == ""
