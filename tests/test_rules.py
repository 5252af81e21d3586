import importlib.util
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "rules"

specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)

# case: exit status and the figures it must print
EXPECTED = {
    "clean": (0, {"lub_violations": 0, "lub_worst_um": 14.0, "spacing_violations": 0,
                  "wide_space_worst_um": 0.24}),
    "lub_corner": (1, {"lub_violations": 1, "lub_worst_um": 21.213}),
    "lub_two_larger_first": (1, {"lub_violations": 2, "lub_worst_um": 24.0}),
    "lub_two_larger_second": (1, {"lub_violations": 2, "lub_worst_um": 24.0}),
    "lub_uncontacted": (1, {"lub_violations": 1, "lub_worst_um": 30.0}),
    "metal1_wide": (1, {"spacing_violations": 1, "wide_space_worst_um": 0.20}),
    "metal2_wide": (1, {"spacing_violations": 1, "wide_space_worst_um": 0.22}),
    "spacing_two_larger_first": (1, {"spacing_violations": 2, "wide_space_worst_um": 0.19}),
    "spacing_two_larger_second": (1, {"spacing_violations": 2, "wide_space_worst_um": 0.19}),
    "metal3_plate": (1, {"spacing_violations": 1, "wide_space_worst_um": 0.5}),
    "topmetal2": (1, {"spacing_violations": 1, "wide_space_worst_um": 4.0}),
}


def write_gds(case, path):
    layers = rules.kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        name = words[0] if "." in words[0] else f"{words[0]}.drawing"
        x1, y1, x2, y2 = (float(word) for word in words[1:])
        cell.shapes(layout.layer(*layers[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


def test_every_case_is_listed():
    assert sorted(path.stem for path in CASES.glob("*.txt")) == sorted(EXPECTED)


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case(case, tmp_path):
    status, expected = EXPECTED[case]
    write_gds(case, tmp_path / "case.gds")
    result, figures = run(tmp_path / "case.gds", "top")
    assert result.returncode == status, result.stdout + result.stderr
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "none.gds", "top")
    assert result.returncode != 0
    assert not figures


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result, figures = run(path, "top")
    assert result.returncode != 0
    assert not figures


def test_missing_cell(tmp_path):
    write_gds("clean", tmp_path / "case.gds")
    result, figures = run(tmp_path / "case.gds", "coarse_source")
    assert result.returncode != 0
    assert not figures
