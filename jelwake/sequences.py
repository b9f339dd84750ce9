"""Enable sequences on the whole circuit: release, ready and output edges only where the state
table has them."""

import argparse
import os
import sys

import numpy as np

from jelwake.measure import MeasureError, crossings, value_at
from jelwake.post import supply_voltage
from jelwake.raw import RawError, read_raw, vector

NS = 1e-9
READY_FALL = 0.3 * NS
# en that moves this soon before a clkdiv edge may be taken either way: the first flop's setup and
# the clock's buffering in the controller
APERTURE = 0.15 * NS


def violations(time, en, clkdiv, release, ready, gate, clock, supply):
    """Each event that the state table does not allow, as (time, text)."""
    middle = supply / 2
    found = []
    edges = crossings(time, clkdiv, middle, "rise")
    if edges.size < 4:
        raise MeasureError(f"{edges.size} clkdiv edges, too few to check a sequence")
    # en possibly taken high at each edge: high just before it, or moving within the aperture
    moves = crossings(time, en, middle)
    en_at = np.array([value_at(time, en, edge - 1e-12) > middle
                      or np.any((moves > edge - APERTURE) & (moves <= edge)) for edge in edges])

    # release rises at edge k only from en sampled high at edges k-3 and k-2 (synchroniser and count)
    for rise in crossings(time, release, middle, "rise"):
        k = int(np.searchsorted(edges, rise)) - 1
        if k < 3 or rise - edges[k] > 0.5 * (edges[k] - edges[k - 1]) or not (en_at[k - 3] and en_at[k - 2]):
            found.append((rise, "release rose without en through the synchroniser"))

    # release is low by the third edge after en was surely sampled low
    for k in np.flatnonzero(~en_at[:-3]):
        after = edges[k + 2] + 0.5 * (edges[k + 3] - edges[k + 2])
        if value_at(time, release, after) > middle:
            found.append((after, "release still high two edges after en was sampled low"))

    # ready only while en is high, and falling within READY_FALL of en
    high = ready > middle
    en_low = en < middle
    since_fall = np.full(time.size, np.inf)
    for fall in crossings(time, en, middle, "fall"):
        since_fall = np.where(time >= fall, np.minimum(since_fall, time - fall), since_fall)
    bad = high & en_low & (since_fall > READY_FALL)
    if np.any(bad):
        found.append((float(time[np.argmax(bad)]), "ready high with en low"))
    for fall in crossings(time, ready, middle, "fall"):
        if value_at(time, en, fall) > middle:
            found.append((fall, "ready fell with en high"))
    # ready rises with the gate open, and only once the gate has opened on the latest release
    opened = crossings(time, gate, 0.0, "rise")
    closed = crossings(time, gate, 0.0, "fall")
    released = crossings(time, release, middle, "rise")
    for rise in crossings(time, ready, middle, "rise"):
        if value_at(time, gate, rise) <= 0:
            found.append((rise, "ready rose with the gate closed"))
        latest = released[released <= rise]
        if (latest.size == 0 or value_at(time, release, rise) <= middle
                or not np.any((opened > latest[-1]) & (opened <= rise))):
            found.append((rise, "ready rose before the gate opened on the latest release"))

    # output edges only while the gate is open, or in the pulse in flight as it closes
    falls = crossings(time, clock, 0.0, "fall")
    for edge in crossings(time, clock, 0.0):
        starts = opened[opened <= edge]
        if starts.size == 0:
            found.append((edge, "output edge before the gate ever opened"))
            continue
        ends = closed[closed >= starts[-1]]
        if ends.size and edge > ends[0]:
            last = falls[falls >= ends[0]]
            if value_at(time, clock, ends[0]) < 0 or last.size == 0 or edge > last[0]:
                found.append((edge, "output edge with the gate closed"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jelwake.sequences")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/enable_seq.raw)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if args.raw is None and not folder:
            raise MeasureError("SIGNOFF_DIR is not set and --raw is not given")
        raw = read_raw(args.raw or os.path.join(folder, "enable_seq.raw"))
        supply = supply_voltage(args.vdd, raw, "enable_seq")
        time = vector(raw, "time")
        found = violations(time, vector(raw, "en"), vector(raw, "clkdiv"), vector(raw, "release"),
                           vector(raw, "ready"), vector(raw, "gate_open"),
                           vector(raw, "ckp") - vector(raw, "ckn"), supply)
    except (RawError, MeasureError) as error:
        print(f"jelwake.sequences: {error}", file=sys.stderr)
        return 1
    for when, text in found:
        print(f"{when / NS:.3f} ns: {text}")
    print(f"sequence_violations = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
