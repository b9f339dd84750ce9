"""Waveform plot of a wake bench run."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from jelwake.raw import RawError, read_raw, vector


def plot(raw_path, png_path, title=None):
    data = read_raw(raw_path)
    time = vector(data, "time") * 1e9
    panels = [
        ("core dp - dn (V)", vector(data, "dp") - vector(data, "dn")),
        ("ckp - ckn at the load (V)", vector(data, "ckp") - vector(data, "ckn")),
        ("clkdiv (V)", vector(data, "clkdiv")),
    ]
    logic = [(name, vector(data, name)) for name in ("en", "amp_ok", "ready")]

    figure, axes = plt.subplots(len(panels) + 1, 1, sharex=True, figsize=(8, 7))
    for axis, (label, values) in zip(axes, panels):
        axis.plot(time, values, linewidth=0.4)
        axis.set_ylabel(label, fontsize=8)
    for name, values in logic:
        axes[-1].plot(time, values, label=name, linewidth=0.8)
    axes[-1].set_ylabel("logic (V)", fontsize=8)
    axes[-1].legend(fontsize=8, loc="center right")
    axes[-1].set_xlabel("time (ns)")
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jelwake.plot", description="waveform plot of a wake run")
    parser.add_argument("raw", help="wake.raw of the run")
    parser.add_argument("png")
    parser.add_argument("--corner", help="corner of the run, for the title")
    parser.add_argument("--run", help="command that made the raw file, for the title")
    args = parser.parse_args(argv)

    title = ", ".join(part for part in (f"wake bench at {args.corner}" if args.corner else None, args.run) if part)
    try:
        plot(args.raw, args.png, title)
    except RawError as error:
        print(f"jelwake.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
