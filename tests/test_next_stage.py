import numpy as np
import pytest

from jelwake.measure import MeasureError
from jelwake.next_stage import main, next_stage

NS = 1e-9
PS = 1e-12
PERIOD = 100 * PS
TIME = np.arange(0, 10 * NS, 1 * PS)
OPEN = 3 * NS
CLOSE = 7 * NS


def clock(bump=0.0, first_scale=1.0):
    """Gated at -0.3 V, a turn-on bump of the given height at 1 ns, full pulses from OPEN to CLOSE."""
    values = np.full(TIME.size, -0.3)
    values += bump * np.exp(-(((TIME - 1 * NS) / (50 * PS)) ** 2))
    running = (TIME >= OPEN) & (TIME < CLOSE - PERIOD / 4)
    phase = np.sin(2 * np.pi * (TIME[running] - OPEN) / PERIOD)
    values[running] = 0.3 * phase
    first = running & (TIME < OPEN + PERIOD)
    values[first] = np.where(values[first] > 0, values[first] * first_scale, values[first])
    return values


def test_clean_clock_at_each_sign():
    for offset in (0.05, -0.05):
        found = next_stage(TIME, clock(), offset, OPEN, CLOSE, PERIOD)
        assert found["early_edges"] == 0 and found["late_edges"] == 0
    # at +50 mV a 0.3 V sine is high for (pi - 2 asin(1/6)) / pi of the half period
    assert next_stage(TIME, clock(), 0.05, OPEN, CLOSE, PERIOD)["first_pulse"] == pytest.approx(0.893, abs=0.01)
    assert next_stage(TIME, clock(), -0.05, OPEN, CLOSE, PERIOD)["last_pulse"] == pytest.approx(1.107, abs=0.01)


def test_turn_on_bump_seen_by_one_sign_only():
    # the bump reaches -0.3 + 0.28 = -0.02 V: above a -50 mV offset, below +50 mV
    assert next_stage(TIME, clock(bump=0.28), -0.05, OPEN, CLOSE, PERIOD)["early_edges"] == 2
    assert next_stage(TIME, clock(bump=0.28), 0.05, OPEN, CLOSE, PERIOD)["early_edges"] == 0


def test_low_first_pulse():
    # a 60 mV first pulse is above +50 mV only where sin > 5/6
    found = next_stage(TIME, clock(first_scale=0.2), 0.05, OPEN, CLOSE, PERIOD)
    assert found["first_pulse"] == pytest.approx(0.373, abs=0.01)
    assert found["last_pulse"] == pytest.approx(0.893, abs=0.01)


def test_no_pulse_fails():
    with pytest.raises(MeasureError):
        next_stage(TIME, np.full(TIME.size, -0.3), 0.05, OPEN, CLOSE, PERIOD)
    with pytest.raises(MeasureError):
        next_stage(TIME, clock(), 0.05, CLOSE, OPEN, PERIOD)


def test_garbled_raw_fails(tmp_path, capsys):
    path = tmp_path / "wake.raw"
    path.write_text("Title: nothing\n")
    assert main([str(path), "--vdd", "1.2"]) == 1
    assert "jelwake.next_stage" in capsys.readouterr().err
