import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy


def columns(path, count):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {count} traces written by wrdata")
    return data[:, 0] * 1e9, [data[:, 2 * index + 1] for index in range(count)]


def conversion(path, title, out):
    time, (level, x, xr, coarse_en, fine_enb, samp, preset) = columns(path, 7)
    keep = (time > 144) & (time < 172)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 2, 1]})
    top.plot(time[keep], level[keep], label="out")
    top.set_ylabel("out (V)")
    middle.plot(time[keep], 1e3 * (x[keep] - xr[keep]), label="x - xr")
    middle.set_ylabel("x - xr (mV)")
    middle.set_ylim(-120, 120)
    bottom.plot(time[keep], coarse_en[keep], label="coarse_en")
    bottom.plot(time[keep], 1.2 - fine_enb[keep], label="fine on")
    bottom.plot(time[keep], samp[keep], label="samp")
    bottom.plot(time[keep], preset[keep], ":", label="preset")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, ncol=4)
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def wake(path, title, out):
    time, (level, pd, samp, read, current) = columns(path, 5)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(time, level, label="out", linewidth=0.8)
    top.plot(time, read, label="residue read by the next stage", linewidth=0.8)
    top.plot(time, pd, ":", label="pd")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    bottom.plot(time, -1e6 * current, linewidth=0.8)
    bottom.set_ylabel("supply current (uA)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["conversion", "wake"])
    parser.add_argument("data", help="file written by the deck's wrdata")
    parser.add_argument("--title", required=True, help="the run that made the data")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    (conversion if args.kind == "conversion" else wake)(args.data, args.title, args.out)


if __name__ == "__main__":
    main()
