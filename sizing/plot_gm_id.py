import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LENGTHS = {"013": "0.13 um", "030": "0.3 um", "050": "0.5 um", "100": "1 um"}
FIGURES = [("gain", "gm/gds", "log"), ("ft", "fT (GHz)", "log"), ("idw", "Id/W (uA/um)", "log")]


def read_sweep(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", nargs="?", default="gm_id.dat")
    parser.add_argument("-o", "--output", default=str(Path(__file__).resolve().parents[1] / "doc/plots/gm_id.png"))
    args = parser.parse_args()
    sweep = read_sweep(args.data)

    figure, axes = plt.subplots(len(FIGURES), 2, figsize=(8, 8), sharex=True)
    for column, (kind, title) in enumerate((("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos"))):
        for row, (key, label, scale) in enumerate(FIGURES):
            axis = axes[row, column]
            for suffix, length in LENGTHS.items():
                gm_id = sweep[f"gmid_{kind}{suffix}"]
                value = sweep[f"{key}_{kind}{suffix}"]
                if key == "ft":
                    value = value / 1e9
                # Junction leakage folds gm/Id back at the lowest Vgs, so start at its peak
                keep = (np.arange(gm_id.size) >= np.argmax(gm_id)) & (gm_id > 2)
                axis.plot(gm_id[keep], value[keep], label=f"L = {length}")
            axis.set_yscale(scale)
            axis.grid(True, which="both", linewidth=0.3)
            axis.set_ylabel(label)
            if row == 0:
                axis.set_title(f"{title}, |Vds| = 0.6 V, 27 C")
        axes[-1, column].set_xlabel("gm/Id (1/V)")
    axes[0, 0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=60)

    for kind in ("n", "p"):
        for suffix, length in LENGTHS.items():
            gm_id = sweep[f"gmid_{kind}{suffix}"]
            start = np.argmax(gm_id)
            order = np.argsort(gm_id[start:])
            row = []
            for target in (8, 12, 16, 20):
                pick = lambda key: np.interp(target, gm_id[start:][order], sweep[f"{key}_{kind}{suffix}"][start:][order])
                row.append(f"{pick('gain'):6.1f} {pick('ft') / 1e9:6.2f} {pick('idw'):8.3f}")
            print(f"{kind}mos L={length:8s} gm/Id 8, 12, 16, 20: gm/gds fT(GHz) Id/W(uA/um) | " + " | ".join(row))


if __name__ == "__main__":
    main()
