import numpy as np
import pytest

from jelwake.gate_sweep import measure, settled_window
from jelwake.measure import MeasureError
from jelwake.raw import RawError

NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = 100 * PS
SWING = 0.6


def release_edge(time, at, rising):
    ramp = np.clip((time - at) / (20 * PS) + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def gated(time, start, stop, short=None):
    """ckp - ckn: held at -SWING / 2, a square clock from start to stop, one pulse narrowed if asked."""
    clock = np.full(time.size, -SWING / 2)
    running = (time >= start) & (time < stop)
    phase = ((time - start) % PERIOD) < PERIOD / 2
    clock[running & phase] = SWING / 2
    if short is not None:
        cut = (time >= short + 0.2 * PERIOD) & (time < short + PERIOD / 2)
        clock[cut] = -SWING / 2
    return clock


def write_run(raw_file, rising, start, stop, short=None, name="run.raw"):
    time = np.arange(0, 5.4 * NS, 0.5 * PS)
    t_release = 1.5 * NS if rising else 2.5 * NS
    clock = gated(time, start, stop, short)
    return raw_file(name, {
        "time": time,
        "v(ckp)": VDD - SWING / 2 + clock / 2,
        "v(ckn)": VDD - SWING / 2 - clock / 2,
        "v(release)": release_edge(time, t_release, rising),
    })


def test_window_rise_and_fall():
    assert settled_window(1.5 * NS, True, 0, 5.4 * NS) == pytest.approx((2.7 * NS, 5.4 * NS))
    assert settled_window(2.5 * NS, False, 0, 5.4 * NS) == pytest.approx((1.5 * NS, 2.5 * NS))


def test_window_too_early_fall_fails():
    with pytest.raises(MeasureError):
        settled_window(0.6 * NS, False, 0, 5.4 * NS)


def test_window_too_late_rise_fails():
    with pytest.raises(MeasureError):
        settled_window(5.0 * NS, True, 0, 5.4 * NS)


def test_clean_rise(raw_file):
    path = write_run(raw_file, True, 1.8 * NS, 5.4 * NS)
    figures = measure(path, VDD, True)
    assert figures["runts"] == 0
    assert figures["swing"] == pytest.approx(SWING, rel=0.01)
    assert figures["period"] == pytest.approx(PERIOD, rel=0.01)
    assert figures["first"] == pytest.approx(0.3 * NS, abs=5 * PS)


def test_clean_fall(raw_file):
    path = write_run(raw_file, False, 0.5 * NS, 2.7 * NS)
    figures = measure(path, VDD, False)
    assert figures["runts"] == 0
    assert figures["swing"] == pytest.approx(SWING, rel=0.01)


def test_narrow_pulse_counts(raw_file):
    path = write_run(raw_file, True, 1.8 * NS, 5.4 * NS, short=1.8 * NS)
    figures = measure(path, VDD, True)
    assert figures["runts"] == 1
    assert figures["width"] == pytest.approx(0.2, abs=0.02)


def test_wrong_edge_fails(raw_file):
    path = write_run(raw_file, True, 1.8 * NS, 5.4 * NS)
    with pytest.raises(MeasureError):
        measure(path, VDD, False)


def test_missing_file_fails(tmp_path):
    with pytest.raises((RawError, OSError)):
        measure(tmp_path / "none.raw", VDD, True)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: nothing\nNo. Variables: x\n")
    with pytest.raises(RawError):
        measure(path, VDD, True)
