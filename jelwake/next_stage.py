"""Edges that a next stage with an input offset makes from the gated clock: its output toggles
where ckp - ckn passes the offset."""

import argparse
import sys

import numpy as np

from jelwake.measure import MeasureError, crossings, first_crossing, settled_period
from jelwake.post import supply_voltage
from jelwake.raw import RawError, read_raw, vector

NS = 1e-9


def next_stage(time, clock, offset, opened, closed, period):
    """Edges of a stage that switches at clock = offset: those before the gate opened, those
    later than one period after it closed, and the first and last high pulses as a fraction of
    half a period."""
    if not (period > 0 and opened < closed):
        raise MeasureError("next stage needs a positive period and the gate opening before it closes")
    rises = crossings(time, clock, offset, "rise")
    falls = crossings(time, clock, offset, "fall")
    early = int(np.count_nonzero(rises < opened) + np.count_nonzero(falls < opened))
    late = int(np.count_nonzero(rises > closed + period) + np.count_nonzero(falls > closed + period))
    pulses = [(rise, falls[falls > rise][0]) for rise in rises[rises >= opened] if np.any(falls > rise)]
    if not pulses:
        raise MeasureError(f"no high pulse at an offset of {offset * 1e3:.0f} mV after the gate opened")
    first = (pulses[0][1] - pulses[0][0]) / (period / 2)
    last = (pulses[-1][1] - pulses[-1][0]) / (period / 2)
    return {"early_edges": early, "late_edges": late, "first_pulse": first, "last_pulse": last}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jelwake.next_stage")
    parser.add_argument("raw", help="raw file of the wake bench")
    parser.add_argument("--offset", type=float, default=0.05, help="input offset in V, taken with each sign")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        raw = read_raw(args.raw)
        supply = supply_voltage(args.vdd, raw, "next_stage")
        time = vector(raw, "time")
        clock = vector(raw, "ckp") - vector(raw, "ckn")
        gate = vector(raw, "gate_open")
        release = first_crossing(time, vector(raw, "release"), supply / 2, "rise", what="release")
        opened = first_crossing(time, gate, 0.0, "rise", after=release, what="the gating latch")
        off = first_crossing(time, vector(raw, "en"), supply / 2, "fall", after=opened, what="en")
        closed = first_crossing(time, gate, 0.0, "fall", after=off, what="the gating latch")
        period = settled_period(time, clock, opened + 1 * NS, off - 0.1 * NS)
        found = {sign * abs(args.offset): next_stage(time, clock, sign * abs(args.offset), opened, closed, period)
                 for sign in (1, -1)}
    except (RawError, MeasureError) as error:
        print(f"jelwake.next_stage: {error}", file=sys.stderr)
        return 1
    for offset, figures in found.items():
        print(f"offset {offset * 1e3:+.0f} mV: " + ", ".join(
            f"{name} {value:.3g}" if isinstance(value, float) else f"{name} {value}"
            for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
