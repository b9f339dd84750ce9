import argparse
import os
import sys

import numpy as np

from jelwake.measure import MeasureError, crossings, cycles, first_crossing, half_cycles, window_mean
from jelwake.raw import RawError, read_raw, vector
from jelwake.post import supply_voltage

NS = 1e-9
GROWTH_LIMIT_PCT = 2.0


def swing_at(cycle, when):
    """Peak-to-peak drive at a given instant, between the centres of the cycles around it."""
    if not cycle.time[0] <= when <= cycle.time[-1]:
        raise MeasureError(f"no drive cycle around {when / NS:.3f} ns")
    return float(np.interp(when, cycle.time, cycle.swing))


def threshold(raw, supply):
    time = vector(raw, "time")
    drive = vector(raw, "dp") - vector(raw, "dn")
    middle = supply / 2

    cycle = cycles(half_cycles(time, drive))
    if cycle.swing.size < 3:
        raise MeasureError("no oscillation at the detector input")

    # the comparator decides at a rising clkdiv edge; amp_ok follows within that period
    t_amp_ok = first_crossing(time, vector(raw, "amp_ok"), middle, "rise", what="amp_ok")
    edges = crossings(time, vector(raw, "clkdiv"), middle, "rise")
    before = edges[edges <= t_amp_ok]
    if before.size < 2:
        raise MeasureError("fewer than two rising clkdiv edges before amp_ok")
    t_edge, t_previous = float(before[-1]), float(before[-2])
    if t_amp_ok - t_edge > t_edge - t_previous:
        raise MeasureError(f"amp_ok rises {(t_amp_ok - t_edge) / NS:.3f} ns after the last clkdiv edge, "
                           "more than a period")
    if t_edge < cycle.time[0]:
        raise MeasureError("amp_ok rises before the drive starts")

    # the threshold lies between the swings at the two edges
    vpp = swing_at(cycle, t_edge)
    growth = 100 * (vpp - swing_at(cycle, t_previous)) / vpp
    if not 0 < growth < GROWTH_LIMIT_PCT:
        raise MeasureError(f"swing grows {growth:.2f}% over the deciding clkdiv period, "
                           f"not between 0 and {GROWTH_LIMIT_PCT}%")

    return {
        "threshold_vpp": vpp,
        "growth_pct": growth,
        "idd_ua": window_mean(time, vector(raw, "idet"), t_previous - 4 * (t_edge - t_previous), t_previous) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jelwake.det_threshold",
                                     description="detector threshold from the det_threshold bench's raw file")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/det_threshold.raw)")
    parser.add_argument("--vdd", help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        if args.raw:
            path = args.raw
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], "det_threshold.raw")
        else:
            raise MeasureError("SIGNOFF_DIR is not set and --raw is not given")
        raw = read_raw(path)
        figures = threshold(raw, supply_voltage(args.vdd, raw, "det_threshold"))
    except (RawError, MeasureError) as error:
        print(f"jelwake.det_threshold: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"jelwake.det_threshold: {name} not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
