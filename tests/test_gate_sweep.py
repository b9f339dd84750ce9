import numpy as np
import pytest

from jelwake.gate_sweep import launch_edge, measure
from jelwake.measure import MeasureError
from jelwake.raw import RawError

NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = 100 * PS
AMPLITUDE = 0.25
T_RELEASE = (1.0 * NS, 3.6 * NS)
T_BURST = (2.2 * NS, 4.8 * NS)


def step(time, at, edge=20 * PS):
    return np.clip((time - at) / edge + 0.5, 0, 1)


def vectors(narrow_at=None, held=-AMPLITUDE, data_edges=(1.6843 * NS, 4.2521 * NS)):
    """A gated clock at the load, held at held outside the burst, and the gate's internal nodes."""
    time = np.arange(0, 6 * NS, 0.5 * PS)
    burst = (time >= T_BURST[0]) & (time < T_BURST[1])
    clock = np.full(time.size, held)
    clock[burst] = -AMPLITUDE * np.cos(2 * np.pi * (time[burst] - T_BURST[0]) / PERIOD)
    if narrow_at is not None:
        cut = (time > narrow_at) & (time < narrow_at + 0.3 * PERIOD)
        clock[cut] = -0.05
    sample = np.sin(2 * np.pi * time / PERIOD)
    data = step(time, data_edges[0], 5 * PS) - step(time, data_edges[1], 5 * PS) - 0.5
    first = T_BURST[0] + PERIOD / 4
    return {
        "time": time,
        "v(ckp)": 0.9 + clock / 2,
        "v(ckn)": 0.9 - clock / 2,
        "v(release)": VDD * (step(time, T_RELEASE[0]) - step(time, T_RELEASE[1])),
        "v(ready)": VDD * step(time, first + 0.15 * NS),
        "i(vdd)": np.full(time.size, -3e-3),
        "v(xgate.a2p)": 1.0 + data / 4,
        "v(xgate.a2n)": 1.0 - data / 4,
        "v(xgate.ckac_p)": 0.6 + sample / 4,
        "v(xgate.ckac_n)": 0.6 - sample / 4,
        "v(q8p)": 0.8 + 0.4 * np.sin(2 * np.pi * time / (8 * PERIOD)),
        "v(q8n)": 0.8 - 0.4 * np.sin(2 * np.pi * time / (8 * PERIOD)),
    }


def test_clean_run(raw_file):
    figures = measure(raw_file("run.raw", vectors()), VDD)
    assert figures["runts"] == 0
    assert figures["swing"] == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert figures["period"] == pytest.approx(PERIOD, rel=0.01)
    assert figures["first_height"] == pytest.approx(1, abs=0.02)
    assert figures["first_width"] == pytest.approx(0.5, abs=0.02)
    assert figures["ready_after"] == pytest.approx(0.15 * NS, abs=2 * PS)
    assert figures["outside"] == pytest.approx(-AMPLITUDE, abs=0.01)
    assert figures["gated"] == pytest.approx(-AMPLITUDE, abs=0.01)
    assert figures["current"] == pytest.approx(3e-3, rel=1e-6)


def test_margin_takes_the_rising_ck_edges(raw_file):
    figures = measure(raw_file("run.raw", vectors()), VDD)
    assert figures["setup"] == pytest.approx(15.7 * PS, abs=0.5 * PS)
    assert figures["hold"] == pytest.approx(52.1 * PS, abs=0.5 * PS)


def test_narrow_first_pulse_is_a_runt(raw_file):
    figures = measure(raw_file("run.raw", vectors(narrow_at=T_BURST[0] + 0.3 * PERIOD)), VDD)
    assert figures["runts"] >= 1
    assert figures["first_width"] < 0.4


def test_held_level_above_the_gated_level_shows(raw_file):
    data = vectors()
    time = data["time"]
    bump = (time > 5.2 * NS) & (time < 5.4 * NS)
    clock = data["v(ckp)"] - data["v(ckn)"]
    clock[bump] = -0.01
    data["v(ckp)"] = 0.9 + clock / 2
    data["v(ckn)"] = 0.9 - clock / 2
    figures = measure(raw_file("run.raw", data), VDD)
    assert figures["outside"] == pytest.approx(-0.01, abs=1e-3)


def test_launch_edge_is_the_next_rising_q8(raw_file):
    path = raw_file("run.raw", vectors())
    assert launch_edge(path, 1.0 * NS) == pytest.approx(1.6 * NS, abs=1 * PS)
    assert launch_edge(path, 1.7 * NS) == pytest.approx(2.4 * NS, abs=1 * PS)


def test_release_that_never_falls_fails(raw_file):
    data = vectors()
    data["v(release)"] = VDD * step(data["time"], T_RELEASE[0])
    with pytest.raises(MeasureError):
        measure(raw_file("run.raw", data), VDD)


def test_ready_that_never_rises_fails(raw_file):
    data = vectors()
    data["v(ready)"][:] = 0
    with pytest.raises(MeasureError):
        measure(raw_file("run.raw", data), VDD)


def test_missing_vector_fails(raw_file):
    data = vectors()
    del data["v(xgate.a2p)"]
    with pytest.raises(RawError):
        measure(raw_file("run.raw", data), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises((RawError, OSError)):
        measure(tmp_path / "none.raw", VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: nothing\nNo. Variables: x\n")
    with pytest.raises(RawError):
        measure(path, VDD)
