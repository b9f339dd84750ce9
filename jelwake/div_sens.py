"""Divider on a growing drain swing and free-running, at each corner, outside sign-off (make div-sens)."""

import argparse
import concurrent.futures
import re
import sys

import numpy as np

from jelwake import ngspice
from jelwake.measure import MeasureError, crossings, divide_time, half_cycles, window_mean
from jelwake.raw import RawError, read_raw, vector

DECK = ngspice.ROOT / "benches/div_sens.sp"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NS = 1e-9


def deck_text(corner, values):
    body = DECK.read_text()
    for name, value in values.items():
        body, found = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body, flags=re.M)
        if found != 1:
            raise SystemExit(f"{DECK}: no single '.param {name}=' line")
    title, rest = body.split("\n", 1)
    return f"{title}\n{ngspice.header(corner)}\n{ngspice.cells(('cml_latch', 'c2c'))}\n{rest}"


def simulate(corner, name, values):
    folder = ngspice.ROOT / "build/div_sens" / f"{corner}_{name}"
    ngspice.run(deck_text(corner, values), folder, "div_sens")
    raw = read_raw(folder / "div_sens.raw")
    return (vector(raw, "time"), vector(raw, "clkdiv"), vector(raw, "dp") - vector(raw, "dn"),
            vector(raw, "idiv"))


def amplitude_at(time, drive, when):
    """Input amplitude a side at a given time, from the half-cycle peaks of dp - dn."""
    halves = half_cycles(time, drive)
    if halves.peak.size < 2:
        raise MeasureError("no oscillation at the divider input")
    return float(np.interp(when, halves.peak_time, halves.peak)) / 2


def growing(corner, supply, fin, start):
    name = f"grow_{float(fin) / 1e9:g}"
    time, clock, drive, current = simulate(corner, name, {"fin": fin, "tgrow": start})
    t_divide = divide_time(time, clock, drive, supply)
    halves = half_cycles(time, drive)
    above = halves.peak_time[halves.peak >= 2 * 0.09]
    if above.size == 0:
        raise MeasureError("the input never reaches 0.09 V a side")
    return {
        "first_edge_ns": crossings(time, clock, supply / 2, "rise")[0] / NS,
        "t_divide_ns": t_divide / NS,
        "min_input_mv": 1000 * amplitude_at(time, drive, t_divide),
        "margin_ns": (above[0] - t_divide) / NS,
        "idd_ma": 1000 * window_mean(time, current, time[-1] - 2 * NS, time[-1]),
    }


def free_running(corner, supply):
    time, clock, _, _ = simulate(corner, "free", {"drive": "0"})
    edges = crossings(time, clock, supply / 2, "rise")
    edges = edges[edges > time[-1] / 2]
    if edges.size < 3:
        raise MeasureError("clkdiv does not free-run with no input")
    return {"f_free_ghz": (edges.size - 1) / (edges[-1] - edges[0]) / 1e9,
            "first_edge_free_ns": crossings(time, clock, supply / 2, "rise")[0] / NS}


def corner_figures(corner, fin, start):
    supply = ngspice.corner(corner)["vdd"]
    figures = {}
    for job in (lambda: growing(corner, supply, fin, start), lambda: free_running(corner, supply)):
        try:
            figures.update(job())
        except (MeasureError, RawError, ngspice.SimulationError) as error:
            figures.setdefault("errors", []).append(str(error))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--frequency", default="10e9")
    parser.add_argument("--grow-start", default="3n", help="time at which the input passes 0.1 mV")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(lambda corner: corner_figures(corner, args.frequency, args.grow_start), corners))
    failed = 0
    for corner, figures in zip(corners, results):
        errors = figures.pop("errors", [])
        text = " ".join(f"{name}={value:.3f}" for name, value in figures.items())
        print(f"{corner} fin={float(args.frequency) / 1e9:g}GHz {text}")
        for error in errors:
            print(f"{corner} error: {error}")
        failed += bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
