import numpy as np
import pytest

from conftest import printed_figures
from jelwake.det_threshold import main

NS = 1e-9
PS = 1e-12
VDD = 1.2
CLOCK = 0.8 * NS
FIRST_EDGE = 0.6 * NS
START = 2 * NS
RATE = 0.02 / NS


def threshold_vectors(level=0.9, delay=0.15 * NS, rate=RATE, inverted=False):
    """Drive growing by rate, amp_ok rising delay after the first rising clkdiv edge at level."""
    time = np.arange(round(24 * NS / PS) + 1) * PS
    vpp = np.where(time > START, 0.6 + rate * (time - START), 0.0)
    drive = vpp / 2 * np.sin(2 * np.pi * 10e9 * time)
    phase = np.sin(2 * np.pi * (time - FIRST_EDGE) / CLOCK) * (-1 if inverted else 1)
    edges = FIRST_EDGE + CLOCK * np.arange(40) + (CLOCK / 2 if inverted else 0)
    deciding = edges[np.flatnonzero(0.6 + rate * (edges - START) >= level)[0]]
    return {
        "time": time,
        "v(dp)": VDD + drive / 2,
        "v(dn)": VDD - drive / 2,
        "v(clkdiv)": VDD / 2 * (1 + np.tanh(8 * phase)),
        "v(amp_ok)": VDD * np.clip((time - deciding - delay) / (20 * PS) + 0.5, 0, 1),
        "i(idet)": np.full(time.size, 240e-6),
    }, 0.6 + rate * (deciding - START)


def run(raw_file, tmp_path, monkeypatch, capsys, vectors, *options):
    raw_file("det_threshold.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = main(list(options))
    out, err = capsys.readouterr()
    figures = printed_figures(out)
    return code, figures, err


def test_known_threshold(raw_file, tmp_path, monkeypatch, capsys):
    vectors, expected = threshold_vectors()
    code, figures, _ = run(raw_file, tmp_path, monkeypatch, capsys, vectors)
    assert code == 0
    assert figures["threshold_vpp"] == pytest.approx(expected, rel=1e-3)
    assert figures["growth_pct"] == pytest.approx(100 * RATE * CLOCK / expected, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(240, rel=1e-3)


def test_decision_taken_at_rising_edge(raw_file, tmp_path, monkeypatch, capsys):
    # half a period apart, the two answers differ by 0.9%
    vectors, expected = threshold_vectors(inverted=True)
    code, figures, _ = run(raw_file, tmp_path, monkeypatch, capsys, vectors)
    assert code == 0
    assert figures["threshold_vpp"] == pytest.approx(expected, rel=1e-3)


def test_lower_threshold_known(raw_file, tmp_path, monkeypatch, capsys):
    vectors, expected = threshold_vectors(level=0.75, rate=0.015 / NS)
    code, figures, _ = run(raw_file, tmp_path, monkeypatch, capsys, vectors)
    assert code == 0
    assert figures["threshold_vpp"] == pytest.approx(expected, rel=1e-3)
    assert expected < 0.77


def test_fast_growth_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors, _ = threshold_vectors(rate=0.04 / NS)
    code, figures, err = run(raw_file, tmp_path, monkeypatch, capsys, vectors)
    assert code == 1 and not figures
    assert "grows" in err


def test_amp_ok_long_after_an_edge_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors, _ = threshold_vectors()
    vectors["v(clkdiv)"] = np.where(vectors["time"] < 10 * NS, vectors["v(clkdiv)"], 0.0)
    code, figures, err = run(raw_file, tmp_path, monkeypatch, capsys, vectors)
    assert code == 1 and not figures
    assert "after the last clkdiv edge" in err


def test_amp_ok_never_rising_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors, _ = threshold_vectors()
    vectors["v(amp_ok)"] = np.zeros(vectors["time"].size)
    code, figures, err = run(raw_file, tmp_path, monkeypatch, capsys, vectors)
    assert code == 1 and not figures
    assert "amp_ok" in err


def test_amp_ok_before_the_drive_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors, _ = threshold_vectors(level=0.0)
    code, figures, err = run(raw_file, tmp_path, monkeypatch, capsys, vectors)
    assert code == 1 and not figures


@pytest.mark.parametrize("name", ["v(dp)", "v(clkdiv)", "v(amp_ok)", "i(idet)"])
def test_missing_vector_fails(raw_file, tmp_path, monkeypatch, capsys, name):
    vectors, _ = threshold_vectors()
    del vectors[name]
    code, figures, err = run(raw_file, tmp_path, monkeypatch, capsys, vectors)
    assert code == 1 and not figures
    assert err


def test_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_raw_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "det_threshold.raw").write_bytes(b"Title: x\nNo. Variables: three\n\x00\x01")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([]) == 1
    assert capsys.readouterr().err


def test_truncated_raw_file_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors, _ = threshold_vectors()
    path = raw_file("det_threshold.raw", vectors)
    path.write_bytes(path.read_bytes()[:-1000])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([]) == 1
    assert capsys.readouterr().err


def test_unknown_supply_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors, _ = threshold_vectors()
    raw_file("det_threshold.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main([]) == 1
    assert "supply" in capsys.readouterr().err
