"""Waveform plot of a wake bench run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from jelwake.raw import read_raw


def vector(data, name):
    for key in (name, f"v({name})", f"i({name})"):
        if key in data:
            return data[key]
    raise KeyError(f"no vector {name} in the raw file")


def plot(raw_path, png_path):
    data = read_raw(raw_path)
    time = vector(data, "time") * 1e9
    panels = [
        ("core dp - dn (V)", vector(data, "dp") - vector(data, "dn")),
        ("ckp - ckn at the load (V)", vector(data, "ckp") - vector(data, "ckn")),
        ("clkdiv (V)", vector(data, "clkdiv")),
    ]
    figure, axes = plt.subplots(len(panels) + 1, 1, sharex=True, figsize=(8, 7))
    for axis, (label, values) in zip(axes, panels):
        axis.plot(time, values, linewidth=0.4)
        axis.set_ylabel(label, fontsize=8)
    for name in ("en", "amp_ok", "ready"):
        axes[-1].plot(time, vector(data, name), label=name, linewidth=0.8)
    axes[-1].set_ylabel("logic (V)", fontsize=8)
    axes[-1].legend(fontsize=8, loc="center right")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m jelwake.plot WAKE.raw OUT.png")
    plot(sys.argv[1], sys.argv[2])
