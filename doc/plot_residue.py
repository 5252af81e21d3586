import argparse
import importlib.util
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("residue", ROOT / "benches" / "residue.py")
residue = importlib.util.module_from_spec(spec)
spec.loader.exec_module(residue)


def transfer(path):
    with open(path) as handle:
        references, conversions, _ = residue.parse(handle.readlines())
    vcm = references["vcm"]
    step = references["vrefp"] - vcm
    vin = [item["vin"] for item in conversions]
    read = [item["read1"] for item in conversions]
    ideal = [2 * (v - vcm) - residue.decision(item) * step for v, item in zip(vin, conversions)]
    slope, offset = residue.line_fit(ideal, [r - vcm for r in read])
    error = [1e3 * (r - vcm - offset - slope * x) for r, x in zip(read, ideal)]
    return vin, read, error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="LABEL=conversions.txt of a stage run, one a corner")
    parser.add_argument("--title", required=True, help="the run that made the data")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "residue.png"))
    args = parser.parse_args()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for run in args.runs:
        label, _, path = run.partition("=")
        if not path:
            raise SystemExit(f"expected LABEL=PATH, got {run}")
        vin, read, error = transfer(path)
        top.plot(vin, read, "o-", markersize=3, label=label)
        bottom.plot(vin, error, "o-", markersize=3, label=label)
    top.set_ylabel("residue (V)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_ylabel("error after fit (mV)")
    bottom.set_xlabel("input (V)")
    bottom.grid(True, alpha=0.3)
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
