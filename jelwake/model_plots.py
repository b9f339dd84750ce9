"""Datasheet plots of the model bench: frequency against code, start-up envelope and phase noise."""

import argparse
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODE_LINE = re.compile(r"^code\s+(\d+): ([0-9.]+) GHz", re.M)


class PlotError(RuntimeError):
    pass


def curves(run, corner):
    path = pathlib.Path(run) / "spec/model" / corner / "curves.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: {error}") from error


def trim_codes(run, corner):
    """{code: GHz} from the lines that the trim bench writes for each simulated code."""
    path = pathlib.Path(run) / "spec/trim" / corner / "command.log"
    try:
        found = {int(code): float(value) for code, value in CODE_LINE.findall(path.read_text())}
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    if not found:
        raise PlotError(f"{path}: no 'code N: F GHz' line")
    return found


def codes_plot(run, label, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        model = curves(run, corner)["codes_ghz"]
        line, = axis.plot(range(len(model)), model, linewidth=1, label=f"{corner} model")
        simulated = trim_codes(run, corner)
        axis.plot(list(simulated), list(simulated.values()), "o", color=line.get_color(), markersize=4)
    axis.axhline(10, color="grey", linewidth=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"model (lines) and trim bench (dots), {label}", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def envelope_plot(run, label, path, corner="tt"):
    data = curves(run, corner)
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    axis.semilogy(data["transistor_peaks"]["time_ns"], data["transistor_peaks"]["gate_v"], ".",
                  markersize=2, label="transistors, gate peaks")
    axis.semilogy(data["model_envelope"]["time_ns"], data["model_envelope"]["gate_v"], linewidth=1,
                  label="model envelope")
    axis.set_ylim(1e-5, 2)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("gate amplitude, differential (V)")
    axis.set_title(f"start-up at {corner}, {label}", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def noise_plot(run, label, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        data = curves(run, corner)["phase_noise"]
        axis.semilogx(data["offset_hz"], data["dbc_hz"], linewidth=1, label=corner)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"estimate from .noise by Leeson's formula, 1/f^2 region, {label}", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run's folder, such as build/signoff/jelwake")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run, for the titles")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        codes_plot(args.run, args.label, out / "trim_codes.png")
        envelope_plot(args.run, args.label, out / "model_envelope_tt.png")
        noise_plot(args.run, args.label, out / "phase_noise.png")
    except (PlotError, KeyError) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
