from collections import namedtuple

import numpy as np


class MeasureError(ValueError):
    pass


HalfCycles = namedtuple("HalfCycles", "start stop peak peak_time")
Cycles = namedtuple("Cycles", "start stop swing time")


def crossings(time, values, level, edge="both"):
    """Interpolated times where values pass level; a sample equal to level counts as above."""
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge}")
    before = values[index]
    after = values[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def first_crossing(time, values, level, edge, after=None, what="signal"):
    found = crossings(time, values, level, edge)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        where = "" if after is None else f" after {after * 1e9:.3f} ns"
        raise MeasureError(f"no {'rising' if edge == 'rise' else 'falling'} edge of {what}{where}")
    return float(found[0])


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], so uneven simulator steps carry their true weight."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)"
        )
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


def half_cycles(time, values):
    """Each stretch between consecutive zero crossings, with its peak magnitude and when it occurs."""
    above = values >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    edges = crossings(time, values, 0.0)
    count = max(index.size - 1, 0)
    peak = np.empty(count)
    peak_time = np.empty(count)
    magnitude = np.abs(values)
    for k in range(count):
        first = index[k] + 1
        last = index[k + 1]
        top = first + int(np.argmax(magnitude[first:last + 1]))
        peak[k], peak_time[k] = _vertex(time, magnitude, top, first, last)
    return HalfCycles(edges[:-1], edges[1:], peak, peak_time)


def _vertex(time, magnitude, top, first, last):
    # parabola through the top sample and its neighbours, which trims the sampling error at the peak
    if top == first or top == last:
        return magnitude[top], time[top]
    left = time[top - 1] - time[top]
    right = time[top + 1] - time[top]
    if left >= 0 or right <= 0:
        return magnitude[top], time[top]
    slope_left = (magnitude[top] - magnitude[top - 1]) / -left
    slope_right = (magnitude[top + 1] - magnitude[top]) / right
    curvature = (slope_right - slope_left) / (right - left)
    if curvature >= 0:
        return magnitude[top], time[top]
    linear = slope_left - curvature * left
    offset = min(max(-linear / (2 * curvature), left), right)
    return magnitude[top] + linear * offset + curvature * offset**2, time[top] + offset


def cycles(halves):
    """Peak-to-peak of every pair of adjacent half-cycles, placed between their two peaks."""
    return Cycles(
        halves.start[:-1],
        halves.stop[1:],
        halves.peak[:-1] + halves.peak[1:],
        (halves.peak_time[:-1] + halves.peak_time[1:]) / 2,
    )


def settled_swing(cycle, start, stop, what="swing"):
    inside = (cycle.start >= start) & (cycle.stop <= stop)
    if not np.any(inside):
        raise MeasureError(f"no full cycle of {what} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.median(cycle.swing[inside]))


def swing_before(cycle, when):
    done = np.flatnonzero(cycle.stop <= when)
    if done.size == 0:
        raise MeasureError(f"no full cycle before {when * 1e9:.3f} ns")
    return float(cycle.swing[done[-1]])


def time_swing_stays(cycle, level, stop):
    """First time after which the swing stays at or above level up to stop."""
    keep = cycle.stop <= stop
    time = cycle.time[keep]
    swing = cycle.swing[keep]
    if time.size == 0:
        raise MeasureError("no full cycle before the end of the window")
    below = np.flatnonzero(swing < level)
    if below.size == 0:
        return float(time[0])
    last = below[-1]
    if last == time.size - 1:
        raise MeasureError(f"swing is still under {level:.4g} V at {stop * 1e9:.3f} ns")
    return _between(time[last], time[last + 1], swing[last], swing[last + 1], level)


def time_swing_reaches(cycle, level, after):
    """First time after the given instant at which the swing reaches level."""
    candidates = np.flatnonzero((cycle.swing >= level) & (cycle.time > after))
    if candidates.size == 0:
        raise MeasureError(f"swing never reaches {level:.4g} V")
    first = candidates[0]
    if first == 0 or cycle.time[first - 1] <= after:
        return float(cycle.time[first])
    return _between(cycle.time[first - 1], cycle.time[first], cycle.swing[first - 1], cycle.swing[first], level)


def _between(time_low, time_high, value_low, value_high, level):
    return float(time_low + (level - value_low) * (time_high - time_low) / (value_high - value_low))


def settled_period(time, values, start, stop, least=3):
    rising = crossings(time, values, 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < least + 1:
        raise MeasureError(f"{rising.size} rising edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.median(np.diff(rising)))


def count_runts(time, values, start, period, amplitude):
    """Runts of a gated clock from start to the end of the run.

    A half-cycle between two crossings is a runt when narrower than 0.4 period or lower than
    0.8 amplitude. Outside the running clock each dip of |values| below amplitude less 0.2 of the
    swing is one more runt.
    """
    if period <= 0 or amplitude <= 0:
        raise MeasureError("runt count needs a positive period and amplitude")
    above = values >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    edges = crossings(time, values, 0.0)
    later = edges >= start
    index = index[later]
    edges = edges[later]

    runts = 0
    magnitude = np.abs(values)
    for k in range(edges.size - 1):
        narrow = edges[k + 1] - edges[k] < 0.4 * period
        peak = magnitude[index[k] + 1:index[k + 1] + 1].max()
        if narrow or peak < 0.8 * amplitude:
            runts += 1

    rest = amplitude - 0.2 * 2 * amplitude
    recover = rest + 0.05 * amplitude
    first = int(np.searchsorted(time, start))
    if edges.size == 0:
        return runts + len(_dips(magnitude[first:], rest, recover))

    # before the first edge: the dip that leads into it is that edge
    before = magnitude[first:index[0] + 1]
    for dip_start, dip_stop in _dips(before, rest, recover):
        if dip_stop < before.size - 1 or dip_start == 0:
            runts += 1

    # after the last edge: the rise out of it is that edge
    after = magnitude[index[-1] + 1:]
    for dip_start, dip_stop in _dips(after, rest, recover):
        if dip_start > 0 or dip_stop == after.size - 1:
            runts += 1
    return runts


def _dips(magnitude, rest, recover):
    # a dip ends only once the level is back above recover, so noise at rest does not split it
    dips = []
    opened = None
    for position, level in enumerate(magnitude):
        if opened is None and level < rest:
            opened = position
        elif opened is not None and level > recover:
            dips.append((opened, position - 1))
            opened = None
    if opened is not None:
        dips.append((opened, magnitude.size - 1))
    return dips


def running_mean(time, values, width):
    """Time-weighted mean of values over [t - width/2, t + width/2], clipped to the run, at every sample."""
    if width <= 0:
        raise MeasureError("the averaging window must be positive")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    start = np.maximum(time - width / 2, time[0])
    stop = np.minimum(time + width / 2, time[-1])
    span = stop - start
    mean = np.array(values, dtype=float)
    inside = span > 0
    mean[inside] = (np.interp(stop, time, area)[inside] - np.interp(start, time, area)[inside]) / span[inside]
    return mean


def last_outside(time, values, final, band):
    """Last time values sit outside final +- band, interpolated onto the band edge; None if never."""
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == values.size - 1:
        return float(time[-1])
    edge = final + band if values[last] > final else final - band
    return _between(time[last], time[last + 1], values[last], values[last + 1], edge)


def frequency(time, values, window):
    start, stop = window
    rising = crossings(time, values, 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 9:
        raise MeasureError(f"{max(rising.size - 1, 0)} cycles in the window, at least 8 needed")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def trim_choice(codes_to_freq, target=10e9):
    if not codes_to_freq:
        raise MeasureError("no trim code measured")
    for code, value in codes_to_freq.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"code {code} has frequency {value}")
    codes = sorted(codes_to_freq)
    best = min(codes, key=lambda code: abs(codes_to_freq[code] - target))
    error = 100 * abs(codes_to_freq[best] - target) / target
    steps = [
        100 * abs(codes_to_freq[code] - codes_to_freq[code + 1]) / codes_to_freq[code + 1]
        for code in codes
        if code + 1 in codes_to_freq
    ]
    if not steps:
        raise MeasureError("no two adjacent trim codes measured")
    return best, error, max(steps)


def retiming_margin(time, data, clock, edge="fall", start=None, stop=None):
    """Setup and hold of a flip-flop whose data and clock are differential (zero crossings).

    Every data crossing between start and stop is set against the sampling edges of the clock around
    it: setup runs from the data crossing to the next sampling edge, hold from the sampling edge
    before it to the data crossing. The smallest of each is returned, in seconds.
    """
    time = np.asarray(time, dtype=float)
    data = np.asarray(data, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if not (time.shape == data.shape == clock.shape) or time.ndim != 1 or time.size < 2:
        raise MeasureError("time, data and clock must be equal one-dimensional vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(data)) and np.all(np.isfinite(clock))):
        raise MeasureError("time, data or clock is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"sampling edge must be rise or fall, not {edge!r}")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop

    changes = crossings(time, data, 0.0)
    changes = changes[(changes >= start) & (changes <= stop)]
    if changes.size == 0:
        raise MeasureError(f"no data edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    samples = crossings(time, clock, 0.0, edge)
    setup = []
    hold = []
    for change in changes:
        before = samples[samples <= change]
        after = samples[samples > change]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"data edge at {change * 1e9:.3f} ns has no sampling edge on both sides")
        setup.append(after[0] - change)
        hold.append(change - before[-1])
    return float(min(setup)), float(min(hold))
