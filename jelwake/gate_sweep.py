#!/usr/bin/env python3
"""Release edge swept against the 10 GHz clock, rising and falling; counts runts of the gated clock."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

from jelwake import ngspice
from jelwake.measure import MeasureError, count_runts, crossings, cycles, half_cycles, settled_period, settled_swing
from jelwake.raw import RawError, read_raw, vector

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/gate_sweep.sp"
CELLS = ("gate",)
NS = 1e-9
PS = 1e-12


def deck_text(netlists, corner, delay, rising):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    for name, value in (("release_delay", f"{delay * 1e12:g}p"), ("release_rise", str(int(rising)))):
        body, found = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body, flags=re.M)
        if found != 1:
            raise SystemExit(f"{DECK}: no single '.param {name}=' line")
    body = body.replace(".include spice/load.spice", f".include {ROOT / 'spice/load.spice'}")
    try:
        cells = ngspice.cells(CELLS, netlists)
    except ngspice.SimulationError as error:
        raise SystemExit(str(error)) from error
    return "\n".join([title, ngspice.header(corner), cells, body])


def settled_window(t_release, rising, start, stop):
    """Stretch of the running clock that sets the settled swing and period.

    A rise is settled 1.2 ns after release; a fall takes the last nanosecond before release.
    """
    if rising:
        window = (t_release + 1.2 * NS, stop)
    else:
        window = (t_release - 1.0 * NS, t_release)
    if window[0] < start or window[1] > stop or window[1] - window[0] < 0.5 * NS:
        raise MeasureError(f"release at {t_release / NS:.3f} ns leaves no settled window in "
                           f"{start / NS:.3f} to {stop / NS:.3f} ns")
    return window


def measure(raw_path, supply, rising):
    """Runts, the narrowest half-cycle and the lowest half-cycle peak of one run."""
    raw = read_raw(raw_path)
    time = vector(raw, "time")
    clock = vector(raw, "ckp") - vector(raw, "ckn")
    edges = crossings(time, vector(raw, "release"), supply / 2, "rise" if rising else "fall")
    edges = edges[edges > 1 * NS]
    if edges.size != 1:
        raise MeasureError(f"{raw_path}: {edges.size} release edges")
    t_release = float(edges[0])

    window = settled_window(t_release, rising, float(time[0]), float(time[-1]))
    halves = half_cycles(time, clock)
    swing = settled_swing(cycles(halves), *window, "the gated clock")
    if swing < 0.1:
        raise MeasureError(f"{raw_path}: settled swing {swing:.4f} V is under 0.1 V")
    period = settled_period(time, clock, *window)

    start = t_release if rising else window[0]
    runts = count_runts(time, clock, start, period, swing / 2)
    keep = halves.start >= start
    width = float(np.min(halves.stop[keep] - halves.start[keep])) if np.any(keep) else float("nan")
    peak = float(np.min(halves.peak[keep])) if np.any(keep) else float("nan")
    first = float("nan")
    if rising:
        full = np.flatnonzero(keep & (halves.peak >= 0.4 * swing) & (halves.stop - halves.start >= 0.4 * period))
        if full.size:
            first = float(halves.start[full[0]] - t_release)
    return {"runts": runts, "swing": swing, "period": period, "width": width / period,
            "peak": peak / (swing / 2), "first": first}


def one(args):
    netlists, corner, delay, rising, folder = args
    name = f"{'rise' if rising else 'fall'}_{round(delay / PS):03d}"
    where = pathlib.Path(folder) / corner / name
    try:
        ngspice.run(deck_text(netlists, corner, delay, rising), where, name=name)
        figures = measure(where / "gate_sweep.raw", ngspice.corner(corner)["vdd"], rising)
    except (ngspice.SimulationError, MeasureError, RawError) as error:
        return name, None, str(error)
    return name, figures, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", default=str(ROOT / "build/xschem"))
    parser.add_argument("--out", default=str(ROOT / "build/gate_sweep"))
    parser.add_argument("--span", type=float, default=120, help="ps")
    parser.add_argument("--step", type=float, default=2, help="ps")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    delays = np.arange(0, options.span + options.step / 2, options.step) * PS
    runs = [(options.netlists, options.corner, delay, rising, options.out)
            for rising in (True, False) for delay in delays]
    failed = 0
    results = []
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for name, figures, error in pool.map(one, runs):
            if error:
                failed += 1
                print(f"{name}: failed: {error}", file=sys.stderr)
                continue
            results.append(figures)
            print(f"{name}: runts {figures['runts']}, narrowest {figures['width']:.3f} T, "
                  f"lowest {figures['peak']:.3f} of the settled peak, swing {figures['swing']:.4f} V",
                  flush=True)

    if results:
        print(f"sweep_runs = {len(results)}")
        print(f"sweep_runts = {sum(r['runts'] for r in results)}")
        print(f"worst_width_period = {min(r['width'] for r in results):.4f}")
        print(f"worst_peak_fraction = {min(r['peak'] for r in results):.4f}")
        print(f"min_swing_vpp = {min(r['swing'] for r in results):.4f}")
        first = [r["first"] for r in results if np.isfinite(r["first"])]
        if first:
            print(f"release_to_first_pulse_ns = {max(first) / NS:.4f}")
    print(f"sweep_failures = {failed}")
    return 1 if failed or not results or any(r["runts"] for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
