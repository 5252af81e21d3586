#!/usr/bin/env python3
"""Residue figures of the stage and gain benches, from the conversions that the deck wrote."""

import math
import os
import sys

RANGE_LOW = 0.35
RANGE_HIGH = 0.85
REDUNDANCY = 0.0625
PHASE_NS = 25.0
SETTLED = 0.0015


class BenchError(Exception):
    pass


def parse(lines):
    references = None
    expected = None
    wake_ns = None
    conversions = []
    breakdowns = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "references":
                fields = dict(zip(words[1::2], words[2::2]))
                references = {key: float(fields[key]) for key in ("vcm", "vrefp", "vrefn")}
            elif words[0] == "expected":
                expected = int(words[1])
            elif words[0] == "wake":
                wake_ns = float(dict(zip(words[1::2], words[2::2]))["pd_fall_ns"])
            elif words[0] == "conversion":
                fields = dict(zip(words[2::2], words[3::2]))
                done = fields["done_ns"]
                conversions.append({
                    "index": int(words[1]),
                    "vin": float(fields["vin"]),
                    "dp": int(fields["dp"]),
                    "dn": int(fields["dn"]),
                    "preset_ns": float(fields["preset_ns"]),
                    "done_ns": None if done == "none" else float(done),
                    "read_ns": float(fields["read_ns"]),
                    "read1": float(fields["read1"]),
                    "read2": float(fields["read2"]),
                })
            elif words[0] == "breakdown":
                fields = dict(zip(words[2::2], words[3::2]))
                points = {}
                for key in ("out_cross", "out_stop", "out_open"):
                    points[key] = None if fields[key] == "none" else float(fields[key])
                breakdowns[int(words[1])] = points
            else:
                raise ValueError(words[0])
        except (KeyError, ValueError, IndexError) as error:
            raise BenchError(f"line {number} not understood ({error}): {line.strip()}")
    if references is None:
        raise BenchError("no references line")
    if expected is None:
        raise BenchError("no expected line")
    if len(conversions) != expected:
        raise BenchError(f"{len(conversions)} conversions of {expected}")
    if len(conversions) < 3:
        raise BenchError("a fit needs three conversions")
    for item in conversions:
        for key in ("vin", "read1", "read2", "preset_ns", "read_ns"):
            if not math.isfinite(item[key]):
                raise BenchError(f"conversion {item['index']}: {key} is not a number")
        if item["dp"] not in (0, 1) or item["dn"] not in (0, 1):
            raise BenchError(f"conversion {item['index']}: decision bits must be 0 or 1")
        if item["index"] not in breakdowns:
            raise BenchError(f"conversion {item['index']}: no breakdown line")
        item.update(breakdowns.pop(item["index"]))
        for key in ("out_cross", "out_stop", "out_open"):
            if item[key] is not None and not math.isfinite(item[key]):
                raise BenchError(f"conversion {item['index']}: {key} is not a number")
    if breakdowns:
        raise BenchError(f"breakdown of conversion {min(breakdowns)}, which is not there")
    return references, conversions, wake_ns


def decision(item):
    if item["dp"] and item["dn"]:
        return None
    return 1 if item["dp"] else -1 if item["dn"] else 0


def line_fit(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise BenchError("all ideal residues are equal, so no line can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


def solve3(matrix, vector):
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-15:
            return None
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(3):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][3] / rows[index][index] for index in range(3)]


def input_gain(inputs, decisions, outputs):
    # Fit residue = a + g vin + b D. The D term takes up the reference weight, which follows
    # Cs/Cf just as the gain does, so g/2 shows a capacitor ratio that a fit against
    # 2 vin - D vref mostly hides.
    terms = [(1.0, x, d) for x, d in zip(inputs, decisions)]
    matrix = [[sum(t[i] * t[j] for t in terms) for j in range(3)] for i in range(3)]
    vector = [sum(t[i] * y for t, y in zip(terms, outputs)) for i in range(3)]
    solution = solve3(matrix, vector)
    return None if solution is None else solution[1]


def figures(references, conversions):
    vcm = references["vcm"]
    step = references["vrefp"] - vcm
    ideal, measured, inputs, decisions = [], [], [], []
    bad = 0
    late = 0
    latest_ns = 0.0
    drift = 0.0
    for item in conversions:
        d = decision(item)
        tick20_ns = item["preset_ns"] + PHASE_NS
        if item["done_ns"] is None:
            late += 1
            latest_ns = max(latest_ns, PHASE_NS)
        else:
            latest_ns = max(latest_ns, item["done_ns"] - item["preset_ns"])
            if item["read_ns"] >= tick20_ns:
                raise BenchError(f"conversion {item['index']}: residue read after tick 20")
        residue = item["read1"]
        drift = max(drift, abs(item["read2"] - item["read1"]))
        if d is None:
            bad += 1
            continue
        target = vcm + 2 * (item["vin"] - vcm) - d * step
        if (item["done_ns"] is None or not RANGE_LOW <= target <= RANGE_HIGH
                or abs(residue - target) > REDUNDANCY):
            bad += 1
        ideal.append(target - vcm)
        measured.append(residue - vcm)
        inputs.append(item["vin"] - vcm)
        decisions.append(d)
    if len(ideal) < 3:
        raise BenchError("fewer than three conversions with a valid decision")
    terms = breakdown(references, conversions)
    slope, offset = line_fit(ideal, measured)
    inl = max(abs(y - (offset + slope * x)) for x, y in zip(ideal, measured))
    gain_error = abs(slope - 1)
    g = input_gain(inputs, decisions, measured)
    if g is not None:
        gain_error = max(gain_error, abs(g / 2 - 1))
    return {
        "inl_mv": inl * 1e3,
        "gain_error_pct": gain_error * 100,
        "bad_conversions": bad,
        "margin_ns": PHASE_NS - latest_ns,
        "offset_mv": offset * 1e3,
        "residue_low_v": min(measured) + vcm,
        "residue_high_v": max(measured) + vcm,
        "late_conversions": late,
        "read_drift_mv": drift * 1e3,
        **terms,
    }


def breakdown(references, conversions):
    # The residue error split at three points of the transfer: x crossing xr, the fine enable
    # rising and samp opening. The four terms of each conversion add up to read less ideal.
    vcm = references["vcm"]
    step = references["vrefp"] - vcm
    sums = {"cross_mv": 0.0, "overshoot_mv": 0.0, "fall_mv": 0.0, "load_mv": 0.0}
    count = 0
    for item in conversions:
        d = decision(item)
        if d is None or item["out_cross"] is None:
            continue
        target = vcm + 2 * (item["vin"] - vcm) - d * step
        sums["cross_mv"] += item["out_cross"] - target
        sums["overshoot_mv"] += item["out_stop"] - item["out_cross"]
        sums["fall_mv"] += item["out_open"] - item["out_stop"]
        sums["load_mv"] += item["read1"] - item["out_open"]
        count += 1
    if count == 0:
        raise BenchError("no conversion has the points of the offset breakdown")
    return {f"term_{key}": value / count * 1e3 for key, value in sums.items()}


def wake_figures(conversions, pd_fall_ns):
    # Each input's steady residue is its last one. The stage has woken at the first conversion
    # from which every residue lies within 1.5 mV of its input's steady value.
    steady = {}
    for item in conversions:
        steady[round(item["vin"], 4)] = item["read1"]
    if len(steady) < 2 or any(sum(round(c["vin"], 4) == key for c in conversions) < 3 for key in steady):
        raise BenchError("wake needs at least three conversions of each input")
    settled = len(conversions) - 1
    while settled > 0:
        item = conversions[settled - 1]
        if abs(item["read1"] - steady[round(item["vin"], 4)]) > SETTLED:
            break
        settled -= 1
    return {
        "wake_ns": conversions[settled]["read_ns"] - pd_fall_ns,
        "settled_conversion": settled,
    }


def main(argv):
    wake = "--wake" in argv[1:]
    paths = [word for word in argv[1:] if word != "--wake"]
    path = paths[0] if paths else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "conversions.txt")
    try:
        with open(path) as handle:
            references, conversions, pd_fall_ns = parse(handle.readlines())
        if wake:
            if pd_fall_ns is None:
                raise BenchError("no wake line")
            results = wake_figures(conversions, pd_fall_ns)
        else:
            results = figures(references, conversions)
    except (OSError, BenchError) as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
