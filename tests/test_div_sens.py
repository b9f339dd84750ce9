import numpy as np
import pytest

from jelwake.div_sens import amplitude, divides, edges_after_pon, free_running, main, stage1_start
from jelwake.measure import MeasureError

DRIVE = 10e9
STEP = 1e-12


def halved(time, lock_time, before=1.7):
    """Differential first-stage output at half the drive after lock_time, at drive/before ahead of it."""
    phase = np.where(time < lock_time, DRIVE / before * time,
                     DRIVE / before * lock_time + DRIVE / 2 * (time - lock_time))
    return 0.3 * np.sin(2 * np.pi * phase)


def test_divides_after_lock():
    time = np.arange(0, 5e-9, STEP)
    drive = np.sin(2 * np.pi * DRIVE * time)
    output = halved(time, 2e-9)
    assert divides(time, output, drive, 2, 3e-9)
    assert not divides(time, output, drive, 2, 1.5e-9)


@pytest.mark.parametrize("ratio", [1.8, 2.3])
def test_wrong_ratio_does_not_divide(ratio):
    time = np.arange(0, 5e-9, STEP)
    drive = np.sin(2 * np.pi * DRIVE * time)
    output = 0.3 * np.sin(2 * np.pi * DRIVE / ratio * time)
    assert not divides(time, output, drive, 2, 3e-9)


def test_divides_garbled_input_fails():
    time = np.arange(0, 5e-9, STEP)
    drive = np.sin(2 * np.pi * DRIVE * time)
    output = halved(time, 1e-9)
    with pytest.raises(MeasureError):
        divides(time, output[:-3], drive, 2, 3e-9)
    output[10] = np.nan
    with pytest.raises(MeasureError):
        divides(time, output, drive, 2, 3e-9)
    with pytest.raises(MeasureError):
        divides(np.array([]), np.array([]), np.array([]), 2, 3e-9)


def test_amplitude_known_answer():
    time = np.arange(0, 3e-9, STEP)
    # 80 mV a side is 160 mV peak differential
    assert amplitude(time, 0.16 * np.sin(2 * np.pi * DRIVE * time), 1e-9) == pytest.approx(0.08, rel=0.01)


def test_amplitude_flat_fails():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(MeasureError):
        amplitude(time, np.zeros_like(time), 1e-9)


def test_free_running_known_answer():
    time = np.arange(0, 4e-9, STEP)
    output = 0.2 * np.sin(2 * np.pi * 4.6e9 * time + 0.3)
    assert free_running(time, output, 1e-9) == pytest.approx(4.6e9, rel=0.005)


def test_free_running_small_wiggle_fails():
    # balanced stage with a few millivolts of ripple does not count as free-running
    time = np.arange(0, 4e-9, STEP)
    with pytest.raises(MeasureError):
        free_running(time, 0.01 * np.sin(2 * np.pi * 4.6e9 * time), 1e-9)


def pon_and_clock(time, pon_at, rises, width=0.4e-9, supply=1.2):
    pon = np.where(time >= pon_at, supply, 0.0)
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + width)] = supply
    return pon, clock


def test_edges_after_pon_known_answer():
    time = np.arange(0, 4e-9, STEP)
    pon, clock = pon_and_clock(time, 0.3e-9, [1.1e-9, 1.9e-9, 2.7e-9])
    first, second = edges_after_pon(time, pon, clock, 1.2)
    assert first == pytest.approx(0.8e-9, abs=2e-12)
    assert second == pytest.approx(1.6e-9, abs=2e-12)


def test_edges_after_pon_swapped_edge():
    # the inverted clock rises where the clock falls, 0.4 ns later
    time = np.arange(0, 4e-9, STEP)
    pon, clock = pon_and_clock(time, 0.3e-9, [1.1e-9, 1.9e-9, 2.7e-9])
    first, _ = edges_after_pon(time, pon, 1.2 - clock, 1.2)
    assert first == pytest.approx(1.2e-9, abs=2e-12)


def test_edges_after_pon_missing_fails():
    time = np.arange(0, 4e-9, STEP)
    pon, clock = pon_and_clock(time, 0.3e-9, [1.1e-9])
    with pytest.raises(MeasureError):
        edges_after_pon(time, pon, clock, 1.2)
    with pytest.raises(MeasureError):
        edges_after_pon(time, np.zeros_like(time), clock, 1.2)
    with pytest.raises(MeasureError):
        edges_after_pon(time, pon[:-1], clock, 1.2)


def dividing_vectors(current=2.5e-3, lock_time=1e-9, clock_ratio=8):
    time = np.arange(0, 5e-9, STEP)
    drive = 0.3 * np.sin(2 * np.pi * DRIVE * time)
    q2 = halved(time, lock_time)
    clock = 0.6 * (1 + np.tanh(20 * np.sin(2 * np.pi * DRIVE / clock_ratio * time)))
    return {
        "time": time,
        "v(dp)": 1.2 + drive / 2,
        "v(dn)": 1.2 - drive / 2,
        "v(q2p)": 0.9 + q2 / 2,
        "v(q2n)": 0.9 - q2 / 2,
        "v(clkdiv)": clock,
        # the supply rises by 1 mA over the run: the last 1.5 ns average 0.85 mA above its start
        "idiv": current + 1e-3 * time / time[-1],
    }


def run_post(raw_file, monkeypatch, capsys, vectors):
    path = raw_file("div_sens.raw", vectors)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    code = main(["--post", "--raw", str(path)])
    out, err = capsys.readouterr()
    return code, out, err


def test_dividing_current_known_answer(raw_file, monkeypatch, capsys):
    code, out, _ = run_post(raw_file, monkeypatch, capsys, dividing_vectors())
    assert code == 0
    name, _, value = out.strip().partition(" = ")
    assert name == "idd_ma"
    assert float(value) == pytest.approx(3.35, rel=1e-3)


@pytest.mark.parametrize("shape", [{"lock_time": 4.5e-9}, {"clock_ratio": 4}])
def test_dividing_current_needs_division(raw_file, monkeypatch, capsys, shape):
    code, out, err = run_post(raw_file, monkeypatch, capsys, dividing_vectors(**shape))
    assert code == 1
    assert not out
    assert "divide" in err


def test_dividing_current_missing_vector_fails(raw_file, monkeypatch, capsys):
    vectors = dividing_vectors()
    del vectors["idiv"]
    code, out, err = run_post(raw_file, monkeypatch, capsys, vectors)
    assert code == 1
    assert "idiv" in err


def test_dividing_current_missing_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main(["--post", "--raw", str(tmp_path / "none.raw")]) == 1
    assert capsys.readouterr().err


def test_stage1_start_free_running_and_resting():
    time = np.arange(0, 4e-9, STEP)
    running = stage1_start(time, 0.3 * np.sin(2 * np.pi * 4.5e9 * time))
    assert running["stage1_free_running"] == 1
    assert running["f_stage1_ghz"] == pytest.approx(4.5, rel=0.01)
    assert stage1_start(time, np.full(time.size, 1e-3)) == {"stage1_free_running": 0}


def test_dividing_current_without_supply_fails(raw_file, monkeypatch, capsys):
    path = raw_file("div_sens.raw", dividing_vectors())
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["--post", "--raw", str(path)]) == 1
    assert "supply" in capsys.readouterr().err
