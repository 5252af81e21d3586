#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy

BACK_END_BITS = 7
MINIMUM_SAMPLES = 1024
PURITY_DB = -100.0     # input's power outside its tone, relative to the tone
SYMMETRY = 1e-6        # V, vrefp and vrefn about vcm


class RecordError(Exception):
    pass


def parse(lines):
    references = None
    sine = None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            fields = dict(zip(words[1::2], words[2::2]))
            if words[0] == "references" and len(words) == 7:
                references = {key: float(fields[key]) for key in ("vcm", "vrefp", "vrefn")}
            elif words[0] == "sine" and len(words) == 7:
                sine = {"samples": int(fields["samples"]), "cycles": int(fields["cycles"]),
                        "amplitude": float(fields["amplitude"])}
            elif words[0] == "conversion" and len(words) == 10:
                fields = dict(zip(words[2::2], words[3::2]))
                rows.append((int(words[1]), float(fields["vin"]), int(fields["dp"]),
                             int(fields["dn"]), float(fields["residue"])))
            else:
                raise ValueError(words[0])
        except (KeyError, ValueError) as error:
            raise RecordError(f"line {number} not understood ({error}): {line.strip()}")

    if references is None:
        raise RecordError("no references line")
    if sine is None:
        raise RecordError("no sine line")
    if len(rows) != sine["samples"]:
        raise RecordError(f"{len(rows)} conversions of {sine['samples']}")
    for position, row in enumerate(rows):
        if row[0] != position:
            raise RecordError(f"conversion {row[0]} where {position} was due")
        if not all(math.isfinite(value) for value in (row[1], row[4])):
            raise RecordError(f"conversion {position}: vin or residue is not a number")
        if row[2] not in (0, 1) or row[3] not in (0, 1):
            raise RecordError(f"conversion {position}: decision bits must be 0 or 1")
        if row[2] and row[3]:
            raise RecordError(f"conversion {position}: dp and dn both set")

    columns = numpy.array([row[1:] for row in rows], dtype=float).reshape(-1, 4)
    return {
        "references": references,
        **sine,
        "vin": columns[:, 0],
        "decision": columns[:, 1].astype(int) - columns[:, 2].astype(int),
        "residue": columns[:, 3],
    }


def read(path):
    with open(path) as handle:
        return parse(handle.readlines())


# OUTPUT CODE
# The back end spans vrefn to vrefp, twice the stage's reference step, so one back-end code
# weighs two input codes in residue terms and D moves the output by half the back end's range.
# An ideal stage then gives floor((vin - vrefn) / LSB) over 8 bits.
def output_codes(references, decision, residue):
    vcm, vrefp, vrefn = references["vcm"], references["vrefp"], references["vrefn"]
    if abs((vrefp - vcm) - (vcm - vrefn)) > SYMMETRY or vrefp <= vrefn:
        raise RecordError("the references are not symmetric about vcm")
    levels = 2 ** BACK_END_BITS
    code = numpy.floor((numpy.asarray(residue) - vrefn) / (vrefp - vrefn) * levels)
    code = numpy.clip(code, 0, levels - 1).astype(int)
    return (numpy.asarray(decision) + 1) * (levels // 2) + code


# SPECTRUM
# One-sided power of each bin from DC to fs/2, in squared codes, so that the bins add up to
# the record's mean square.
def spectrum(values):
    count = len(values)
    power = numpy.abs(numpy.fft.rfft(values)) ** 2 / count ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def check_coherent(record):
    samples, cycles = record["samples"], record["cycles"]
    if samples < MINIMUM_SAMPLES:
        raise RecordError(f"{samples} samples, fewer than {MINIMUM_SAMPLES}")
    if not 0 < cycles < samples / 2 or math.gcd(cycles, samples) != 1:
        raise RecordError(f"{cycles} cycles in {samples} samples do not visit every phase")
    power = spectrum(record["vin"])
    if power[cycles] <= 0:
        raise RecordError(f"no input tone in bin {cycles}")
    rest = power[1:].sum() - power[cycles]
    purity = 10 * math.log10(max(rest, 1e-300) / power[cycles])
    if purity > PURITY_DB:
        raise RecordError(f"the input is not a coherent tone in bin {cycles} "
                          f"({purity:.1f} dB outside it)")


def figures(record):
    check_coherent(record)
    codes = output_codes(record["references"], record["decision"], record["residue"])
    power = spectrum(codes.astype(float))
    bins = len(power)
    signal_bin = record["cycles"]
    signal = power[signal_bin]
    noise = power[1:].sum() - signal
    if noise <= 0 or signal <= 0:
        raise RecordError("no noise or no signal in the output, so no SNDR")
    full_scale = (2 ** (BACK_END_BITS + 1) / 2) ** 2 / 2
    sndr_db = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr_db,
        "enob": (sndr_db - 1.76) / 6.02,
        "signal_bin": signal_bin,
        "signal_dbfs": 10 * math.log10(signal / full_scale),
    }, [(index, 10 * math.log10(max(power[index], 1e-30) / full_scale)) for index in range(bins)]


def write_spectrum(path, rows):
    with open(path, "w") as handle:
        for index, level in rows:
            handle.write(f"{index} {level:.3f}\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="sndr")
    parser.add_argument("record", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sndr_record.txt"))
    parser.add_argument("--spectrum", help="file for the spectrum, bin and dBFS a line")
    args = parser.parse_args(argv[1:])
    try:
        results, rows = figures(read(args.record))
        if args.spectrum:
            write_spectrum(args.spectrum, rows)
    except (OSError, RecordError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
