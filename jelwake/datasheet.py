"""Result tables of the datasheet, written from the figures that a signoff run printed."""

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SAMPLES = 10
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M)


class DatasheetError(RuntimeError):
    pass


def figures(path):
    """The 'name = number' lines of a bench's log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        raise DatasheetError(f"{path}: no 'name = number' line")
    return found


def bench(run, name, where, log):
    return figures(pathlib.Path(run) / "spec" / name / where / log)


def pick(found, name, path):
    if name not in found:
        raise DatasheetError(f"{path}: no figure {name}")
    return found[name]


def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule, ""])


def per_corner(found, what, spec):
    """One row a (label, figure, format) of spec, one column a corner."""
    return [[label] + [form.format(pick(found[c], name, f"{what} {c}")) for c in CORNERS]
            for label, name, form in spec]


def corner_rows(run, pdown_run):
    wake = {corner: bench(run, "wake", corner, "post.log") for corner in CORNERS}
    down = {}
    for corner in CORNERS:
        folder = run if corner == "ff_hot" else pdown_run
        down[corner] = bench(folder, "pdown", corner, "post.log")["idd_ua"]
    bias = {corner: bench(run, "bias", corner, "post.log") for corner in CORNERS}
    spec = [
        ("wake-up, en to ready (ns)", "wakeup_ns", "{:.2f}"),
        ("drain swing, settled (V pp)", "core_vpp", "{:.2f}"),
        ("clock at the load (V pp)", "clock_vpp", "{:.2f}"),
        ("enabled power (mW)", "power_mw", "{:.2f}"),
        ("runts after release", "runts", "{:.0f}"),
        ("largest core Vgs (V)", "vgs_max_v", "{:.2f}"),
        ("largest core Vgd (V)", "vgd_max_v", "{:.2f}"),
        ("largest core Vds (V)", "vds_max_v", "{:.2f}"),
    ]
    rows = per_corner(wake, "wake", spec) + per_corner(bias, "bias", [("bias settled (ns)", "settle_ns", "{:.2f}")])
    rows.append(["power-down current (uA)"] + [f"{down[c]:.2f}" for c in CORNERS])
    return table(["figure"] + list(CORNERS), rows)


def mismatch_rows(run):
    samples = [bench(run, "wake", f"tt_sample_{k}", "post.log") for k in range(1, SAMPLES + 1)]
    rows = []
    for label, name, form in (("wake-up (ns)", "wakeup_ns", "{:.2f}"), ("drain swing (V pp)", "core_vpp", "{:.2f}"),
                              ("swing at ready (% of final)", "ready_swing_pct", "{:.0f}"),
                              ("runts", "runts", "{:.0f}")):
        values = [pick(sample, name, "wake sample") for sample in samples]
        rows.append([label, form.format(min(values)), form.format(max(values))])
    return table(["figure, 10 samples at tt", "least", "greatest"], rows)


def trim_rows(run):
    trim = {corner: bench(run, "trim", corner, "command.log") for corner in CORNERS}
    spec = [
        ("code 0 (GHz)", "f_code0_ghz", "{:.3f}"),
        ("code 8, default (GHz)", "f_code8_ghz", "{:.3f}"),
        ("code 15 (GHz)", "f_code15_ghz", "{:.3f}"),
        ("best code", "best_code", "{:.0f}"),
        ("error at the best code (%)", "error_pct", "{:.2f}"),
    ]
    return table(["figure"] + list(CORNERS), per_corner(trim, "trim", spec))


def model_rows(run):
    found = {corner: bench(run, "model", corner, "command.log") for corner in CORNERS}
    spec = [
        ("start-up, model (ns)", "tstart_model_ns", "{:.2f}"),
        ("start-up, transistors (ns)", "tstart_ns", "{:.2f}"),
        ("start-up error (%)", "startup_error_pct", "{:.1f}"),
        ("growth time constant (ns)", "growth_tau_ns", "{:.3f}"),
        ("final gate amplitude, model (V)", "final_gate_model_v", "{:.2f}"),
        ("final gate amplitude, transistors (V)", "final_gate_v", "{:.2f}"),
        ("code 0, model (GHz)", "f_code0_ghz", "{:.2f}"),
        ("code 8, model (GHz)", "f_code8_ghz", "{:.2f}"),
        ("code 15, model (GHz)", "f_code15_ghz", "{:.2f}"),
        ("largest code step (%)", "step_max_pct", "{:.2f}"),
        ("loaded Q", "q_loaded", "{:.1f}"),
        ("power in the gate tank (uW)", "p_osc_uw", "{:.0f}"),
        ("noise factor", "noise_factor", "{:.1f}"),
        ("phase noise at 1 MHz, estimate (dBc/Hz)", "pn_1mhz_dbc", "{:.1f}"),
    ]
    wake = {corner: bench(run, "wake", corner, "post.log") for corner in CORNERS}
    rows = per_corner(found, "model", spec)
    rows[3:3] = per_corner(wake, "wake", [("en to 90% swing, wake bench (ns)", "tstart_ns", "{:.2f}")])
    return table(["figure"] + list(CORNERS), rows)


def kind(figure):
    bench_name = figure.split(".")[0]
    return {"model": "model", "logic": "controller, Icarus", "flow": "controller, OpenROAD"}.get(
        bench_name, "extracted core, schematic cells")


def spec_rows(config):
    """Every [[spec]] row of the configuration and the limits file that it includes, by name."""
    config = pathlib.Path(config)
    rows = {}
    for path in (config.parent / "jelwake.limits.toml", config):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from error
        rows.update({row["name"]: row for row in data.get("spec", [])})
    return rows


def summary(run, config):
    """Every row with its figure and status as the run judged it, stretch rows from its values."""
    rows = spec_rows(config)
    path = pathlib.Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec items ({error})") from error
    lines = []
    for item in items:
        if item["name"] not in rows:
            raise DatasheetError(f"{path}: row {item['name']} is in no configuration")
        status = {"pass": "met"}.get(item["status"], "open" if item.get("pending") else "missed")
        lines.append([item["name"], item["text"].split(";")[0], kind(rows[item["name"]]["figure"]), status])
    try:
        with open(pathlib.Path(run) / "spec/values.csv", newline="") as handle:
            values = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{run}/spec/values.csv: {error.strerror}") from error
    for name, row in rows.items():
        if not row.get("stretch"):
            continue
        found = [float(value["value"]) for value in values if value["row"] == name and value["value"]]
        if not found:
            lines.append([name, "not measured", kind(row["figure"]), "stretch"])
            continue
        worst = max(found) if "max" in row else min(found)
        bound = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        met = worst <= row["max"] if "max" in row else worst >= row["min"]
        lines.append([name, f"{worst:g} {row.get('unit', '')} ({bound}), worst of {len(found)}",
                      kind(row["figure"]), "stretch, met" if met else "stretch, missed"])
    return table(["row", "worst figure", "kind", "status"], lines)


def write(run, pdown_run, label, pdown_label):
    return "\n".join([
        f".. Generated by python3 -m jelwake.datasheet from {label}; not edited by hand.",
        "",
        f"Whole circuit at each corner: {label}, the core its extracted layout and every other cell a",
        "schematic, default code, one run a corner. The power-down current is from that run at ff_hot",
        f"and from {pdown_label} at the other corners.",
        "",
        corner_rows(run, pdown_run),
        "Mismatch: the same run's 10 samples at tt, each started from its own imbalance.",
        "",
        mismatch_rows(run),
        "Trim: the same run's trim search, transistors with the extracted core, 6 ns a code.",
        "",
        trim_rows(run),
        "Model: the same run's model bench, its parameters from block runs at each corner. Its start-up",
        "runs from 100 uV to half the final gate amplitude, on the model and on a transistor run of the",
        "biased core; the wake bench's time from en to 90% of the final swing is given beside it.",
        "",
        model_rows(run),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run's folder, such as build/signoff/jelwake")
    parser.add_argument("pdown_run", help="a run folder with the power-down bench at the other corners")
    parser.add_argument("out")
    parser.add_argument("--label", required=True, help="the run, as the text names it")
    parser.add_argument("--pdown-label", required=True)
    parser.add_argument("--config", default="signoff/jelwake.toml")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        text = write(args.run, args.pdown_run, args.label, args.pdown_label)
        rows = summary(args.run, args.config)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    (out.parent / "summary.rst").write_text(
        f".. Generated by python3 -m jelwake.datasheet from {args.label}; not edited by hand.\n\n"
        f"Every row of {args.label} as that run judged it; open rows stand in signoff/pending.\n\n"
        + rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
