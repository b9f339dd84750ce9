import numpy as np
import pytest

from jelwake.measure import MeasureError
from jelwake.sequences import main, violations

NS = 1e-9
PS = 1e-12
VDD = 1.2
DIV = 0.8 * NS
TIME = np.arange(0, 24 * NS, 2 * PS)


def level(start, stop, high=VDD, edge=20 * PS):
    rise = np.clip((TIME - start) / edge + 0.5, 0, 1)
    fall = np.clip((TIME - stop) / edge + 0.5, 0, 1)
    return high * (rise - fall)


def edge_time(k):
    return 0.1 * NS + k * DIV


def sequence(release_edge=8, release_off_edge=None, ready_tail=0.0, late_pulse=False, reenable=None,
             en_off=15.0 * NS):
    """en high from 1.0 to 15.0 ns; clkdiv rises at 0.1 + k * 0.8 ns."""
    clkdiv = VDD / 2 * (1 + np.tanh(40 * np.sin(2 * np.pi * (TIME - 0.1 * NS) / DIV)))
    en = level(1.0 * NS, en_off)
    # en sampled low first at edge 19 (15.3 ns): release low after edge 21
    off_edge = 21 if release_off_edge is None else release_off_edge
    t_release = edge_time(release_edge) + 60 * PS
    t_release_off = edge_time(off_edge) + 60 * PS
    release = level(t_release, t_release_off)
    t_open = t_release + 0.4 * NS
    t_close = t_release_off + 0.4 * NS
    gate = level(t_open, t_close, 0.4) - 0.2
    ready = level(t_open + 0.3 * NS, en_off + 0.1 * NS + ready_tail)
    clock = np.full(TIME.size, -0.3)
    running = (TIME >= t_open + 25 * PS) & (TIME < t_close - 25 * PS)
    clock[running] = 0.3 * np.sin(2 * np.pi * (TIME[running] - t_open - 25 * PS) / (100 * PS))
    if reenable == "after_release":
        # en high again at 17.0 ns, after release fell (16.96 ns) and before the gate closes (17.36 ns)
        en = en + level(17.0 * NS, 30 * NS)
        ready = ready + level(17.05 * NS, 17.3 * NS)
    elif reenable == "before_release":
        # en high again at 16.5 ns, while release is still high: ready until release falls
        en = en + level(16.5 * NS, 30 * NS)
        ready = ready + level(16.55 * NS, 16.96 * NS)
    if late_pulse:
        extra = (TIME >= t_close + 1 * NS) & (TIME < t_close + 1 * NS + 50 * PS)
        clock[extra] = 0.3 * np.sin(2 * np.pi * (TIME[extra] - t_close - 1 * NS) / (100 * PS))
    return TIME, en, clkdiv, release, ready, gate, clock


def test_clean_sequence():
    assert violations(*sequence(), VDD) == []


def test_release_before_the_synchroniser():
    # en rises at 1.0 ns, first sampled high at edge 2 (1.7 ns): release may rise at edge 5 at the earliest
    found = violations(*sequence(release_edge=4), VDD)
    assert [text for _, text in found] == ["release rose without en through the synchroniser"]
    assert violations(*sequence(release_edge=5), VDD) == []


def test_release_late_after_disable():
    found = violations(*sequence(release_off_edge=22), VDD)
    assert [text for _, text in found] == ["release still high two edges after en was sampled low"]


def test_en_falling_just_before_an_edge():
    # en falls 50 ps before edge 19 (15.3 ns): the flop may take it high there, so edge 20 is the
    # first sure low and release may stay high until edge 22
    assert violations(*sequence(release_off_edge=22, en_off=15.25 * NS), VDD) == []
    found = violations(*sequence(release_off_edge=23, en_off=15.25 * NS), VDD)
    assert [text for _, text in found] == ["release still high two edges after en was sampled low"]


def test_ready_after_en_falls():
    found = violations(*sequence(ready_tail=1 * NS), VDD)
    assert [text for _, text in found] == ["ready high with en low"]


def test_ready_on_the_last_burst_gate():
    found = violations(*sequence(reenable="after_release"), VDD)
    assert sorted(text for _, text in found) == ["ready fell with en high",
                                                 "ready rose before the gate opened on the latest release"]
    found = violations(*sequence(reenable="before_release"), VDD)
    assert [text for _, text in found] == ["ready fell with en high"]


def test_output_edge_with_the_gate_closed():
    found = violations(*sequence(late_pulse=True), VDD)
    assert [text for _, text in found] == ["output edge with the gate closed"] * 2


def test_too_few_clock_edges_fail():
    time, en, clkdiv, release, ready, gate, clock = sequence()
    with pytest.raises(MeasureError):
        violations(time, en, np.zeros(time.size), release, ready, gate, clock, VDD)


def test_garbled_raw_fails(tmp_path, capsys):
    path = tmp_path / "seq.raw"
    path.write_text("Title: nothing\nPlotname: Transient Analysis\n")
    assert main(["--raw", str(path), "--vdd", "1.2"]) == 1
    assert "jelwake.sequences" in capsys.readouterr().err


def test_no_supply_fails(raw_file, monkeypatch, capsys):
    time, en, clkdiv, release, ready, gate, clock = sequence()
    path = raw_file("seq.raw", {"time": time, "v(en)": en, "v(clkdiv)": clkdiv, "v(release)": release,
                                "v(ready)": ready, "v(gate_open)": gate, "v(ckp)": clock / 2,
                                "v(ckn)": -clock / 2})
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["--raw", str(path)]) == 1
    assert "supply unknown" in capsys.readouterr().err
    assert main(["--raw", str(path), "--vdd", "1.2"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "sequence_violations = 0"
