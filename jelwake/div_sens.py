"""Divider bench at each corner, outside sign-off (make div-sens)."""

import argparse
import concurrent.futures
import os
import re
import sys

import numpy as np

from jelwake import ngspice
from jelwake.measure import MeasureError, crossings, divide_time, half_cycles, window_mean
from jelwake.post import supply_voltage
from jelwake.raw import RawError, read_raw, vector

DECK = ngspice.ROOT / "benches/div_sens.sp"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FREQUENCIES = (9.3e9, 10e9, 10.5e9)
NS = 1e-9
FREE_STOP = 6 * NS
DRIVEN_STOP = 5 * NS
# division is judged on the last 1.5 ns; drive a side at the drains, searched geometrically
WINDOW = 1.5 * NS
DRIVE_LOW = 0.02
DRIVE_HIGH = 0.35
STEPS = 4


def deck_text(corner, values, stop):
    body = DECK.read_text()
    for name, value in values.items():
        body, found = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body, flags=re.M)
        if found != 1:
            raise SystemExit(f"{DECK}: no single '.param {name}=' line")
    body, found = re.subn(r"^tran 1p \S+ ", f"tran 1p {stop / NS:g}n ", body, flags=re.M)
    if found != 1:
        raise SystemExit(f"{DECK}: no single 'tran 1p' line")
    title, rest = body.split("\n", 1)
    return f"{title}\n{ngspice.header(corner)}\n{ngspice.cells(('bias', 'cml_latch', 'cml_latch_fast', 'c2c'))}\n{rest}"


def simulate(corner, name, values, stop):
    folder = ngspice.ROOT / "build/div_sens" / f"{corner}_{name}"
    ngspice.run(deck_text(corner, values, stop), folder, "div_sens")
    raw = read_raw(folder / "div_sens.raw")
    return {name: vector(raw, name) for name in ("time", "pon", "clkdiv", "q2p", "q2n", "dp", "dn",
                                                 "ckgate", "idiv")}


def divides(time, output, drive, ratio, since):
    """True when every period of output (a differential signal) after since is ratio drive periods."""
    try:
        locked = divide_time(time, np.asarray(output) + 0.5, drive, 1.0, ratio=ratio, least=4)
    except MeasureError as error:
        if "does not settle" in str(error):
            return False
        raise
    return locked <= since


def amplitude(time, values, start):
    """Mean half-cycle peak of a differential signal after start, halved: the amplitude a side."""
    halves = half_cycles(time, values)
    peaks = halves.peak[halves.peak_time > start]
    if peaks.size < 4:
        raise MeasureError("no drive at the divider input")
    return float(np.mean(peaks)) / 2


def free_running(time, output, start, least=0.05):
    """Frequency of a differential output after start, from its rising zero crossings."""
    halves = half_cycles(time, output)
    if np.count_nonzero((halves.peak_time > start) & (halves.peak > 2 * least)) < 4:
        raise MeasureError("the first stage does not free-run")
    edges = crossings(time, output, 0.0, "rise")
    edges = edges[edges > start]
    return (edges.size - 1) / (edges[-1] - edges[0])


def edges_after_pon(time, pon, clock, supply):
    """Delays from pon rising to the first and second rising edges of clock, both at supply/2."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.shape(pon) != time.shape or np.shape(clock) != time.shape:
        raise MeasureError("edges after pon need time, pon and clock vectors of one length")
    if not (np.all(np.isfinite(pon)) and np.all(np.isfinite(clock))):
        raise MeasureError("edges after pon need finite vectors")
    start = crossings(time, np.asarray(pon), supply / 2, "rise")
    if start.size == 0:
        raise MeasureError("pon never rises")
    edges = crossings(time, np.asarray(clock), supply / 2, "rise")
    edges = edges[edges > start[0]]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising clkdiv edges after pon, 2 needed")
    return float(edges[0] - start[0]), float(edges[1] - start[0])


def start_figures(corner):
    supply = ngspice.corner(corner)["vdd"]
    run = simulate(corner, "free", {"amp": 0}, FREE_STOP)
    time = run["time"]
    first, second = edges_after_pon(time, run["pon"], run["clkdiv"], supply)
    edges = crossings(time, run["clkdiv"], supply / 2, "rise")
    late = edges[edges > time[-1] - 3 * NS]
    if late.size < 2:
        raise MeasureError("clkdiv stops with no drive")
    figures = {
        "first_edge_ns": first / NS,
        "second_edge_ns": second / NS,
        "f_clkdiv_ghz": (late.size - 1) / (late[-1] - late[0]) / 1e9,
        "idd_free_ma": 1000 * window_mean(time, run["idiv"], time[-1] - NS, time[-1]),
    }
    figures.update(stage1_start(time, run["q2p"] - run["q2n"]))
    return figures


def stage1_start(time, output):
    """The first stage's free-running frequency, or that it rests until the drive moves it."""
    try:
        return {"stage1_free_running": 1, "f_stage1_ghz": free_running(time, output, time[-1] - 2 * NS) / 1e9}
    except MeasureError as error:
        if "does not free-run" not in str(error):
            raise
        return {"stage1_free_running": 0}


def locks(corner, frequency, drive):
    run = simulate(corner, f"{frequency / 1e9:g}_{1000 * drive:.0f}", {"fin": frequency, "amp": drive},
                   DRIVEN_STOP)
    time = run["time"]
    since = time[-1] - WINDOW
    stage = divides(time, run["q2p"] - run["q2n"], run["dp"] - run["dn"], 2, since)
    return stage, {
        "gate_mv": 1000 * amplitude(time, run["ckgate"], since),
        "drain_mv": 1000 * amplitude(time, run["dp"] - run["dn"], since),
        "idd_ma": 1000 * window_mean(time, run["idiv"], since, time[-1]),
    }


def smallest_drive(corner, frequency):
    """Geometric bisection by count between DRIVE_LOW and DRIVE_HIGH a side at the drains."""
    locked, figures = locks(corner, frequency, DRIVE_HIGH)
    if not locked:
        return None
    low, high = DRIVE_LOW, DRIVE_HIGH
    for _ in range(STEPS):
        middle = np.sqrt(low * high)
        locked, found = locks(corner, frequency, middle)
        if locked:
            high, figures = middle, found
        else:
            low = middle
    return figures


def corner_figures(corner):
    figures, errors = {}, []
    try:
        figures.update(start_figures(corner))
    except (MeasureError, RawError, ngspice.SimulationError) as error:
        errors.append(str(error))
    for frequency in FREQUENCIES:
        label = f"{frequency / 1e9:g}"
        try:
            found = smallest_drive(corner, frequency)
        except (MeasureError, RawError, ngspice.SimulationError) as error:
            errors.append(f"{label} GHz: {error}")
            continue
        if found is None:
            errors.append(f"{label} GHz: no division by 2 at {1000 * DRIVE_HIGH:.0f} mV a side")
            continue
        figures[f"gate_{label}_mv"] = found["gate_mv"]
        figures[f"drain_{label}_mv"] = found["drain_mv"]
        if frequency == 10e9:
            figures["idd_dividing_ma"] = found["idd_ma"]
    return figures, errors


def dividing_current(raw, supply):
    """Divider supply current over the last window, once q2 divides the drive by 2 and clkdiv by 8."""
    time = vector(raw, "time")
    drive = vector(raw, "dp") - vector(raw, "dn")
    since = time[-1] - WINDOW
    if not divides(time, vector(raw, "q2p") - vector(raw, "q2n"), drive, 2, since):
        raise MeasureError("the first stage does not divide the drive by 2 in the last window")
    try:
        settled = divide_time(time, vector(raw, "clkdiv"), drive, supply)
    except MeasureError as error:
        raise MeasureError(f"clkdiv does not divide the drive by 8: {error}") from None
    if settled > since:
        raise MeasureError("clkdiv does not divide the drive by 8 in the last window")
    return {"idd_ma": 1000 * window_mean(time, vector(raw, "idiv"), since, time[-1])}


def post(path):
    """Figures of one signoff run of the deck at its default drive."""
    try:
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise MeasureError("SIGNOFF_DIR is not set and --raw is not given")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "div_sens.raw")
        raw = read_raw(path)
        figures = dividing_current(raw, supply_voltage(None, raw, "divider"))
    except ValueError as error:
        print(f"jelwake.div_sens: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--post", action="store_true",
                        help="only the figures of a signoff run, from --raw or $SIGNOFF_DIR/div_sens.raw")
    parser.add_argument("--raw")
    args = parser.parse_args(argv)
    if args.post:
        return post(args.raw)
    corners = args.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(corner_figures, corners))
    failed = 0
    for corner, (figures, errors) in zip(corners, results):
        print(f"{corner} " + " ".join(f"{name}={value:.3f}" for name, value in figures.items()))
        for error in errors:
            print(f"{corner} error: {error}")
        failed += bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
