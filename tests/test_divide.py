import numpy as np
import pytest

from jelwake.measure import MeasureError, divide_time

SUPPLY = 1.2
DRIVE = 10e9


def square(time, edges):
    """CMOS clock rising at each given edge, high for half of the following period."""
    level = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        level[(time >= start) & (time < (start + stop) / 2)] = SUPPLY
    return level


def run(lock_time, ratio_after=8, ratio_before=5.3, stop=20e-9):
    time = np.arange(0, stop, 1e-12)
    drive = np.sin(2 * np.pi * DRIVE * time)
    edges = [0.15e-9]
    while edges[-1] < stop:
        ratio = ratio_before if edges[-1] < lock_time else ratio_after
        edges.append(edges[-1] + ratio / DRIVE)
    return time, square(time, np.array(edges)), drive, np.array(edges)


def test_known_lock_time():
    time, clock, drive, edges = run(4e-9)
    expected = edges[edges >= 4e-9][0]
    assert divide_time(time, clock, drive, SUPPLY) == pytest.approx(expected, abs=2e-12)


def test_divides_from_start():
    time, clock, drive, edges = run(0.0)
    assert divide_time(time, clock, drive, SUPPLY) == pytest.approx(edges[0], abs=2e-12)


@pytest.mark.parametrize("ratio", [7, 9])
def test_wrong_ratio_never_settles(ratio):
    time, clock, drive, _ = run(4e-9, ratio_after=ratio)
    with pytest.raises(MeasureError):
        divide_time(time, clock, drive, SUPPLY)


def test_wrong_edge_is_late():
    # the inverted clock's rising edges are its falling ones; a stretched low phase after the lock
    # shows as a bad period only when the right edge is timed
    time, clock, drive, edges = run(4e-9)
    inverted = SUPPLY - clock
    right = divide_time(time, clock, drive, SUPPLY)
    shifted = divide_time(time, inverted, drive, SUPPLY)
    assert shifted > right
    assert shifted - right == pytest.approx(4 / DRIVE, abs=2e-12)


def test_empty_input_fails():
    with pytest.raises(MeasureError):
        divide_time(np.array([]), np.array([]), np.array([]), SUPPLY)


def test_garbled_input_fails():
    time, clock, drive, _ = run(4e-9)
    with pytest.raises(MeasureError):
        divide_time(time, clock[:-5], drive, SUPPLY)
    clock[100] = np.nan
    with pytest.raises(MeasureError):
        divide_time(time, clock, drive, SUPPLY)


def test_flat_drive_fails():
    time, clock, _, _ = run(0.0)
    with pytest.raises(MeasureError):
        divide_time(time, clock, np.zeros_like(time), SUPPLY)
