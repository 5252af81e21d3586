#!/usr/bin/env python3
"""Held-sample SNDR and lag of the sampling bench, from the samples that the deck wrote."""

import math
import os
import sys

SAMPLES = 32


class BenchError(Exception):
    pass


def parse(lines):
    sine = None
    samples = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "sine":
                fields = dict(zip(words[1::2], words[2::2]))
                sine = {key: float(fields[key]) for key in ("frequency", "amplitude", "phase", "offset")}
            elif words[0] == "sample":
                fields = dict(zip(words[2::2], words[3::2]))
                samples.append({key: float(fields[key]) for key in
                                ("open", "input_open", "plates_early", "gap_early", "plates", "gap")})
            else:
                raise ValueError(words[0])
        except (KeyError, ValueError, IndexError) as error:
            raise BenchError(f"line {number} not understood ({error}): {line.strip()}")
    if sine is None:
        raise BenchError("no sine line")
    if len(samples) != SAMPLES:
        raise BenchError(f"{len(samples)} samples of {SAMPLES}")
    for row in samples:
        if not all(math.isfinite(value) for value in row.values()):
            raise BenchError("a sample is not a number")
        # A missing edge leaves the mask's sentinel of 1 s.
        if row["open"] > 0.5 or row["input_open"] > 0.5:
            raise BenchError("a switch never opened")
        if row["input_open"] <= row["open"]:
            raise BenchError("the input switches opened before TGa")
    sine["share"] = share(samples)
    for row in samples:
        row["held"] = row["plates"] - sine["share"] * row["gap"]
    return sine, samples


def share(samples):
    """x's capacitance over Cs + Cf, from x's motion against the plates while x floats."""
    moved_gap = [row["gap"] - row["gap_early"] for row in samples]
    moved_plates = [row["plates"] - row["plates_early"] for row in samples]

    # xr drifts alike in every conversion, so the line has an intercept.
    mean_gap = sum(moved_gap) / len(moved_gap)
    mean_plates = sum(moved_plates) / len(moved_plates)
    power = sum((value - mean_gap) ** 2 for value in moved_gap)
    if power < len(samples) * 1e-8:
        raise BenchError("x hardly moved while it floated, so its share cannot be read")
    ratio = sum((a - mean_gap) * (b - mean_plates) for a, b in zip(moved_gap, moved_plates)) / power
    # x carries Cs and Cf and more, never less and never twice as much.
    if not 1.0 <= ratio <= 2.0:
        raise BenchError(f"x's capacitance over Cs + Cf reads {ratio:.3f}")
    return ratio


def solve3(matrix, vector):
    size = 3
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise BenchError("the sine fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(size):
            if i != column:
                factor = rows[i][column] / rows[column][column]
                rows[i] = [a - factor * b for a, b in zip(rows[i], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def sine_fit(times, values, frequency):
    """Least-squares a sin(wt) + b cos(wt) + c at a known frequency."""
    omega = 2 * math.pi * frequency
    basis = [(math.sin(omega * t), math.cos(omega * t), 1.0) for t in times]
    matrix = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(3)]
    a, b, c = solve3(matrix, vector)
    residuals = [value - (a * row[0] + b * row[1] + c) for row, value in zip(basis, values)]
    return a, b, c, residuals


def figures(sine, rows):
    """SNDR of the held sequence and its lag behind the source at TGa's opening."""
    times = [row["open"] for row in rows]
    values = [row["held"] for row in rows]
    a, b, _, residuals = sine_fit(times, values, sine["frequency"])
    amplitude = math.hypot(a, b)
    error_power = sum(r * r for r in residuals) / len(residuals)
    if amplitude < 0.1 * sine["amplitude"]:
        raise BenchError("the held sequence carries no sine")
    if error_power <= 0:
        raise BenchError("the held sequence has no error at all, so it was not simulated")
    sndr = 10 * math.log10(amplitude ** 2 / 2 / error_power)

    # a sin(wt) + b cos(wt) is the source's sine delayed by the lag
    period = 1 / sine["frequency"]
    lag = (sine["phase"] - math.atan2(b, a)) / (2 * math.pi * sine["frequency"])
    lag = (lag + period / 2) % period - period / 2
    gain = amplitude / sine["amplitude"]
    return sndr, lag, gain


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "samples.txt")
    try:
        with open(path) as handle:
            sine, samples = parse(handle.readlines())
        sndr, lag, gain = figures(sine, samples)
    except (OSError, BenchError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    gap = max(abs(row["gap"]) for row in samples)
    print(f"sndr_db = {sndr:.2f}")
    print(f"lag_ps = {lag * 1e12:.1f}")
    print(f"gain = {gain:.5f}")
    print(f"largest_gap_mv = {gap * 1e3:.3f}")
    print(f"share = {sine['share']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
