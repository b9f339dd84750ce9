"""Trim search: frequency at the codes that a binary search toward 10 GHz visits and at both ends."""

import argparse
import concurrent.futures
import os
import pathlib
import sys
import time as clock

from jelwake import ngspice
from jelwake.measure import MeasureError, cycles, frequency, half_cycles, settled_swing, trim_choice
from jelwake.raw import RawError, read_raw, vector

ROOT = ngspice.ROOT
CELLS = ("core", "bias", "gate", "cml_latch", "cml_latch_fast", "c2c", "det", "cmp", "kick")
TARGET = 10e9
CODES = 16
DEFAULT_CODE = 8
STOP = 6e-9
WINDOW = 2e-9
LEAST_SWING = 0.1
NS = 1e-9

# the analog top level as the bench connects it
INSTANCE = "xosc bias_en bias_en release trim0 trim1 trim2 trim3 ckp ckn ready clkdiv amp_ok pon vdd vss jelwake_analog"

DECK = """jelwake trim code {code}
.include {header}
.include {netlist}
.include {top}
.include {load}

* supplies: the next stage has its own
vdd vdd 0 {{vdd}}
vss vss 0 0
vload vdd_load 0 {{vdd}}

* bias_en high from the start through a 30 ps edge, release held low
ven en_src 0 pwl(0 0 30p {{vdd}})
ren en_src bias_en 200
rrelease release vss 1k

* static trim pins through 1 kohm
{pins}

{instance}
xload ckp ckn vdd_load vss load

* start from a few mV between the gates
.ic v(xosc.gp)=5m v(xosc.gn)=0

.options method=gear reltol=1e-4
.tran 2p {stop}
.control
run
let dp = v(xosc.dp)
let dn = v(xosc.dn)
write trim.raw dp dn
.endc
.end
"""


class TrimError(RuntimeError):
    pass


def pins(code):
    lines = []
    for bit in range(4):
        if (code >> bit) & 1:
            lines += [f"vtrim{bit} trim{bit}_src 0 {{vdd}}", f"rtrim{bit} trim{bit}_src trim{bit} 1k"]
        else:
            lines.append(f"rtrim{bit} trim{bit} vss 1k")
    return "\n".join(lines)


def deck(code, header, netlist, stop=STOP):
    return DECK.format(code=code, header=header, netlist=netlist, top=ROOT / "spice/jelwake.spice",
                       load=ROOT / "spice/load.spice", pins=pins(code), instance=INSTANCE,
                       stop=f"{stop / NS:g}n")


def check_monotonic(found):
    """Frequency must fall as the code rises, among the codes simulated so far."""
    codes = sorted(found)
    for lower, higher in zip(codes, codes[1:]):
        if found[higher] >= found[lower]:
            raise TrimError(f"frequency is not monotonic in code: code {lower} {found[lower] / 1e9:.4f} GHz, "
                            f"code {higher} {found[higher] / 1e9:.4f} GHz")


def likely_neighbour(found, low, high, target):
    """The outer neighbour that the last bracket will want, from a straight line through its ends.

    It runs beside the last code of the bracket, which saves a round when the guess is right.
    """
    if low not in found or high not in found:
        return []
    middle = (found[low] + found[high]) / 2
    best = min((low, high, low + 1), key=lambda code: abs(found.get(code, middle) - target))
    return {low: [low - 1], high: [high + 1]}.get(best, [])


def guesses(found, low, high, target, jobs):
    """Codes inside the bracket where a straight line through its ends meets the target."""
    where = low + (found[low] - target) / (found[low] - found[high]) * (high - low)
    first = min(max(int(where), low + 1), high - 1)
    codes = [first] if jobs < 2 else [first, first + 1]
    return [code for code in codes if low < code < high]


def search(measure, target=TARGET, jobs=2):
    """Codes chosen round by round; measure(codes) returns {code: frequency} for a list of codes.

    The default code and both ends of the range come first, since the range needs the ends in any
    case. Returns (best code, error in %, largest step in %, {code: frequency}).
    """
    found = {}

    def add(codes):
        codes = [code for code in codes if 0 <= code < CODES and code not in found]
        if codes:
            found.update(measure(codes))
            check_monotonic(found)

    add([DEFAULT_CODE, 0, CODES - 1])

    # bracket: low is the highest code at or above target, high the lowest below it
    while True:
        low = max((code for code, value in found.items() if value >= target), default=-1)
        high = min((code for code, value in found.items() if value < target), default=CODES)
        between = list(range(low + 1, high))
        if not between:
            break
        if len(between) == 1 and jobs > 1:
            add(between + likely_neighbour(found, low, high, target))
        elif len(between) <= jobs:
            add(between)
        else:
            add(guesses(found, low, high, target, jobs))

    best = min(found, key=lambda code: abs(found[code] - target))
    add([best - 1, best + 1])
    best, error, step = trim_choice(found, target)
    return best, error, step, found


def range_pct(found, target=TARGET):
    """How far code 0 lies above the target and the last code below it, in %."""
    missing = [code for code in (0, CODES - 1) if code not in found]
    if missing:
        raise TrimError(f"code {missing[0]} was not simulated")
    return 100 * (found[0] / target - 1), 100 * (1 - found[CODES - 1] / target)


def measure_run(folder):
    """Frequency and settled swing of dp - dn over the last part of the run."""
    raw = read_raw(pathlib.Path(folder) / "trim.raw")
    time = vector(raw, "time")
    swing = vector(raw, "dp") - vector(raw, "dn")
    window = (float(time[-1]) - WINDOW, float(time[-1]))
    peak_to_peak = settled_swing(cycles(half_cycles(time, swing)), *window, "dp - dn")
    if peak_to_peak < LEAST_SWING:
        raise MeasureError(f"{folder}: swing {peak_to_peak:.4f} V is under {LEAST_SWING} V, no oscillation")
    return frequency(time, swing, window), peak_to_peak


class Simulator:
    """Runs one deck per code in its own folder, up to jobs at once."""

    def __init__(self, folder, header, netlist, jobs=2):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.jobs = jobs

    def one(self, code):
        where = self.folder / f"code{code:02d}"
        start = clock.monotonic()
        # jelwake.spice includes its parts relative to the project root
        ngspice.run(deck(code, self.header, self.netlist), where, "trim")
        value, swing = measure_run(where)
        print(f"code {code:2d}: {value / 1e9:.4f} GHz, swing {swing:.3f} V, "
              f"{clock.monotonic() - start:.0f} s", file=sys.stderr, flush=True)
        return code, value

    def __call__(self, codes):
        with concurrent.futures.ThreadPoolExecutor(min(self.jobs, len(codes))) as pool:
            return dict(pool.map(self.one, codes))


def standalone_inputs(corner, folder, netlists):
    """Header and netlist files for a run outside signoff."""
    try:
        cells = ngspice.cells(CELLS, netlists)
    except ngspice.SimulationError as error:
        raise TrimError(str(error)) from error
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(ngspice.header(corner))
    netlist.write_text(cells)
    return header, netlist


def signoff_inputs():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set: run under signoff or give --corner")
    header, netlist, folder = (pathlib.Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise TrimError(f"{path} is missing")
    return header, netlist, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", default=str(ROOT / "build/trim"), help="work folder with --corner")
    parser.add_argument("--netlists", default=str(ROOT / "build/xschem"),
                        help="leaf cell netlists with --corner")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    start = clock.monotonic()
    try:
        for path in (ROOT / "spice/jelwake.spice", ROOT / "spice/load.spice"):
            if not path.is_file():
                raise TrimError(f"{path} is missing")
        if options.corner:
            ngspice.corner(options.corner)
            folder = pathlib.Path(options.out).resolve() / options.corner
            header, netlist = standalone_inputs(options.corner, folder, options.netlists)
        else:
            header, netlist, folder = signoff_inputs()
        simulate = Simulator(folder, header, netlist, options.jobs)
        best, error, step, found = search(simulate, jobs=options.jobs)
        above, below = range_pct(found)
    except (TrimError, ngspice.SimulationError, MeasureError, RawError, OSError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.4f}")
    print(f"best_code = {best}")
    print(f"step_pct = {step:.4f}")
    print(f"f_code8_ghz = {found[DEFAULT_CODE] / 1e9:.5f}")
    print(f"f_code0_ghz = {found[0] / 1e9:.5f}")
    print(f"f_code15_ghz = {found[CODES - 1] / 1e9:.5f}")
    print(f"range_above_pct = {above:.4f}")
    print(f"range_below_pct = {below:.4f}")
    print(f"{len(found)} codes in {clock.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
