import numpy as np
import pytest

from jelwake.measure import MeasureError, retiming_margin

PS = 1e-12
NS = 1e-9
TIME = np.arange(0, 2 * NS, 0.5 * PS)
CLOCK = np.sin(2 * np.pi * 10e9 * TIME)


def pulse(rise, fall, edge=5 * PS):
    return np.tanh((TIME - rise) / edge) - np.tanh((TIME - fall) / edge) - 1


def test_known_answer_on_rising_edges():
    setup, hold = retiming_margin(TIME, pulse(1.030 * NS, 5 * NS), CLOCK, "rise")
    assert setup == pytest.approx(70 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(30 * PS, abs=0.5 * PS)


def test_falling_edges_give_the_other_half_period():
    setup, hold = retiming_margin(TIME, pulse(1.030 * NS, 5 * NS), CLOCK, "fall")
    assert setup == pytest.approx(20 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(80 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("first, second", [(1.030, 1.580), (1.080, 1.530)])
def test_worst_of_two_edges_in_either_order(first, second):
    setup, hold = retiming_margin(TIME, pulse(first * NS, second * NS), CLOCK, "rise")
    assert setup == pytest.approx(20 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(30 * PS, abs=0.5 * PS)


def test_window_leaves_out_earlier_edges():
    data = pulse(0.380 * NS, 1.530 * NS)
    setup, hold = retiming_margin(TIME, data, CLOCK, "rise", start=1.0 * NS)
    assert setup == pytest.approx(70 * PS, abs=0.5 * PS)
    assert hold == pytest.approx(30 * PS, abs=0.5 * PS)


def test_no_data_edge_fails():
    with pytest.raises(MeasureError):
        retiming_margin(TIME, np.full(TIME.size, -1.0), CLOCK, "rise")


def test_data_edge_before_the_first_clock_edge_fails():
    clock = np.where(TIME > 1.0 * NS, CLOCK, -1.0)
    with pytest.raises(MeasureError):
        retiming_margin(TIME, pulse(0.5 * NS, 5 * NS), clock, "rise")


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "edge"])
def test_garbled_input_fails(case):
    time, data, clock, edge = TIME, pulse(1.030 * NS, 5 * NS), CLOCK, "rise"
    if case == "short":
        data = data[:-1]
    elif case == "nan":
        clock = clock.copy()
        clock[100] = np.nan
    elif case == "backwards":
        time = time[::-1]
    else:
        edge = "both"
    with pytest.raises(MeasureError):
        retiming_margin(time, data, clock, edge)
