#!/usr/bin/env python3
"""Gate driven by the divider's phases, release launched a swept delay after a rising /8 edge."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

from jelwake import ngspice
from jelwake.measure import (
    MeasureError,
    count_runts,
    crossings,
    cycles,
    half_cycles,
    retiming_margin,
    settled_period,
    settled_swing,
    window_mean,
)
from jelwake.raw import RawError, read_raw, vector

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/gate_sweep.sp"
CELLS = ("gate", "cml_latch", "cml_latch_fast")
NS = 1e-9
PS = 1e-12
T_ON = 0.3 * NS
# release no earlier than this after en, where the wake bench has it; the clock gates' bias has settled
LAUNCH_AFTER = 4.2 * NS
BURST_PERIODS = 4
LAST_FLOP = ("xgate.a2p", "xgate.a2n", "xgate.ckac_p", "xgate.ckac_n")


def deck_text(netlists, corner, params):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    for name, value in params.items():
        body, found = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", body, flags=re.M)
        if found != 1:
            raise SystemExit(f"{DECK}: no single '.param {name}=' line")
    try:
        cells = ngspice.cells(CELLS, netlists)
    except ngspice.SimulationError as error:
        raise SystemExit(str(error)) from error
    return "\n".join([title, ngspice.header(corner), cells, body])


def differential(raw, positive, negative):
    return vector(raw, positive) - vector(raw, negative)


def launch_edge(raw_path, after):
    """First rising edge of the /8 output after the given time."""
    raw = read_raw(raw_path)
    time = vector(raw, "time")
    rising = crossings(time, differential(raw, "q8p", "q8n"), 0.0, "rise")
    rising = rising[rising > after]
    if rising.size == 0:
        raise MeasureError(f"{raw_path}: no rising /8 edge after {after / NS:.3f} ns")
    return float(rising[0])


def measure(raw_path, supply):
    """Figures of one run: first pulse, runts, retiming margin, ready, the held level and current."""
    raw = read_raw(raw_path)
    time = vector(raw, "time")
    clock = differential(raw, "ckp", "ckn")
    edges = crossings(time, vector(raw, "release"), supply / 2)
    if edges.size != 2 or vector(raw, "release")[0] > supply / 2:
        raise MeasureError(f"{raw_path}: {edges.size} release edges, one rise and one fall expected")
    t_rise, t_fall = (float(edge) for edge in edges)

    # the burst: from the first rising crossing after release to the last falling one
    rising = crossings(time, clock, 0.0, "rise")
    falling = crossings(time, clock, 0.0, "fall")
    rising = rising[rising > t_rise]
    falling = falling[falling > t_rise]
    if rising.size < 8 or falling.size < 8:
        raise MeasureError(f"{raw_path}: no running clock after release")
    t_first, t_last = float(rising[0]), float(falling[-1])
    if t_last < t_fall:
        raise MeasureError(f"{raw_path}: the clock stops before release falls")

    window = (t_first + 0.5 * NS, t_fall)
    divided = crossings(time, differential(raw, "q8p", "q8n"), 0.0, "rise")
    divided = np.diff(divided[(divided > t_rise - 1.0 * NS) & (divided < t_last)])
    halves = half_cycles(time, clock)
    swing = settled_swing(cycles(halves), *window, "the gated clock")
    if swing < 0.1:
        raise MeasureError(f"{raw_path}: settled swing {swing:.4f} V is under 0.1 V")
    period = settled_period(time, clock, *window)
    if divided.size < 2 or np.any(np.abs(divided / (8 * period) - 1) > 0.03):
        raise MeasureError(f"{raw_path}: the divider's phases do not divide the clock by 8")
    runts = count_runts(time, clock, t_rise, period, swing / 2)

    # first pulse after release
    first = np.flatnonzero(np.isclose(halves.start, t_first, rtol=0, atol=1e-15))
    if first.size != 1:
        raise MeasureError(f"{raw_path}: first pulse not found")
    k = int(first[0])
    first_height = float(halves.peak[k] / (swing / 2))
    first_width = float((halves.stop[k] - halves.start[k]) / period)

    # ready against the start of the first full pulse
    full = np.flatnonzero((halves.start >= t_first) & (halves.peak >= 0.8 * swing / 2)
                          & (halves.stop - halves.start >= 0.4 * period))
    if full.size == 0:
        raise MeasureError(f"{raw_path}: no full pulse")
    t_full = float(halves.start[full[0]])
    ready_rise = crossings(time, vector(raw, "ready"), supply / 2, "rise")
    ready_rise = ready_rise[ready_rise > t_rise]
    if ready_rise.size == 0:
        raise MeasureError(f"{raw_path}: ready never rises")
    ready_after = float(ready_rise[0] - t_full)

    # held level outside the burst, against the level while gated
    # the burst's own first and last half-cycles settle between the running trough and the gated level
    before = time < t_first - period
    after = time > t_last + 1.5 * period
    gated_stretch = (time > t_rise + 0.3 * NS) & (time < t_first - period)
    if not np.any(gated_stretch):
        raise MeasureError(f"{raw_path}: no gated stretch between release and the first pulse")
    gated = float(clock[gated_stretch].max())
    outside = float(max(clock[before].max(), clock[after].max()))

    setup, hold = retiming_margin(time, differential(raw, *LAST_FLOP[:2]), differential(raw, *LAST_FLOP[2:]),
                                  "rise", t_rise, t_last)
    current = window_mean(time, -vector(raw, "i(vdd)"), *window)
    return {"runts": runts, "swing": swing, "period": period, "first_height": first_height,
            "first_width": first_width, "ready_after": ready_after, "release_to_pulse": t_full - t_rise,
            "outside": outside, "gated": gated, "setup": setup, "hold": hold, "current": current}


def prerun(netlists, corner, frequency, folder):
    period = 1 / frequency
    where = pathlib.Path(folder) / corner / f"{frequency / 1e9:g}g_pre"
    stop = T_ON + LAUNCH_AFTER + 10 * period
    params = {"fosc": f"{frequency:g}", "t_rel_on": "1", "t_rel_off": "2", "t_stop": f"{stop:g}"}
    ngspice.run(deck_text(netlists, corner, params), where, name="gate_sweep")
    return launch_edge(where / "gate_sweep.raw", T_ON + LAUNCH_AFTER)


def one(args):
    netlists, corner, frequency, delay, launch, folder = args
    name = f"{frequency / 1e9:g}g_{round(delay / PS):03d}"
    where = pathlib.Path(folder) / corner / name
    t_on = launch + delay
    t_off = t_on + BURST_PERIODS * 8 / frequency
    params = {"fosc": f"{frequency:g}", "t_rel_on": f"{t_on:g}", "t_rel_off": f"{t_off:g}"}
    try:
        ngspice.run(deck_text(netlists, corner, params), where, name="gate_sweep")
        figures = measure(where / "gate_sweep.raw", ngspice.corner(corner)["vdd"])
    except (ngspice.SimulationError, MeasureError, RawError) as error:
        return corner, name, None, str(error)
    return corner, name, figures, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--frequencies", default="10", help="GHz, comma separated")
    parser.add_argument("--delays", default="150,450", help="ps after the /8 edge, comma separated")
    parser.add_argument("--netlists", default=str(ROOT / "build/xschem"))
    parser.add_argument("--out", default=str(ROOT / "build/gate_sweep"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    cases = [(corner, float(f) * 1e9) for corner in options.corners.split(",")
             for f in options.frequencies.split(",")]
    delays = [float(d) * PS for d in options.delays.split(",")]
    failed = 0
    runs = []
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        jobs = {pool.submit(prerun, options.netlists, corner, frequency, options.out): (corner, frequency)
                for corner, frequency in cases}
        for job in concurrent.futures.as_completed(jobs):
            corner, frequency = jobs[job]
            try:
                launch = job.result()
            except (ngspice.SimulationError, MeasureError, RawError) as error:
                failed += 1
                print(f"{corner} {frequency / 1e9:g} GHz: prerun failed: {error}", file=sys.stderr)
                continue
            runs += [(options.netlists, corner, frequency, delay, launch, options.out) for delay in delays]

        results = []
        for corner, name, figures, error in pool.map(one, runs):
            if error:
                failed += 1
                print(f"{corner} {name}: failed: {error}", file=sys.stderr)
                continue
            results.append(figures)
            print(f"{corner} {name}: setup {figures['setup'] / PS:.1f} ps, hold {figures['hold'] / PS:.1f} ps, "
                  f"first pulse {figures['first_height']:.3f} high {figures['first_width']:.3f} T wide, "
                  f"runts {figures['runts']}, ready {figures['ready_after'] / PS:+.1f} ps after the first full "
                  f"pulse, held {figures['outside']:+.3f} V (gated {figures['gated']:+.3f} V), "
                  f"swing {figures['swing']:.3f} V, {figures['current'] * 1e3:.2f} mA", flush=True)

    if results:
        print(f"sweep_runs = {len(results)}")
        print(f"sweep_runts = {sum(r['runts'] for r in results)}")
        print(f"retiming_setup_ps = {min(r['setup'] for r in results) / PS:.1f}")
        print(f"retiming_hold_ps = {min(r['hold'] for r in results) / PS:.1f}")
        print(f"first_pulse_height = {min(r['first_height'] for r in results):.4f}")
        print(f"first_pulse_width_period = {min(r['first_width'] for r in results):.4f}")
        print(f"ready_after_first_pulse_ps = {min(r['ready_after'] for r in results) / PS:.1f}")
        print(f"held_above_gated_mv = {max(r['outside'] - r['gated'] for r in results) * 1e3:.1f}")
        print(f"gate_current_ma = {max(r['current'] for r in results) * 1e3:.3f}")
    print(f"sweep_failures = {failed}")
    return 1 if failed or not results or any(r["runts"] for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
