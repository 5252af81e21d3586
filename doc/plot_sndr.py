import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_spectrum(path):
    bins, levels = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != 2:
                raise SystemExit(f"{path}, line {number}: expected a bin and a level")
            bins.append(int(words[0]))
            levels.append(float(words[1]))
    if len(bins) < 2:
        raise SystemExit(f"{path}: no spectrum")
    return bins, levels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spectrum", help="spectrum file of an sndr run, bin and dBFS a line")
    parser.add_argument("--title", required=True, help="the run that made the data")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--rate", type=float, default=20e6, help="conversion rate, Hz")
    args = parser.parse_args()

    bins, levels = read_spectrum(args.spectrum)
    # The last bin is fs/2 in a record of even length.
    step = args.rate / 2 / bins[-1]
    frequency = [index * step / 1e6 for index in bins[1:]]

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(frequency, levels[1:], linewidth=0.6)
    axes.set_xlim(0, args.rate / 2e6)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.grid(True, alpha=0.3)
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
