import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jelwake.measure import (
    MeasureError,
    count_runts,
    crossings,
    frequency,
    trim_choice,
    window_mean,
)
from conftest import printed_figures
from jelwake.post import main

NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = 100 * PS
T_EN = 0.5 * NS
ROOT = Path(__file__).resolve().parents[1]

# the synthetic core settles at 0.8 V peak to peak, under the default threshold
SMALL_THRESHOLD = ("--threshold", "0.35")


def step(time, at, high=VDD, edge=20 * PS):
    return high * np.clip((time - at) / edge + 0.5, 0, 1)


def gated_clock(time, start, widths, peaks, amplitude):
    """Held at -amplitude, half-sine pulses of alternating sign from start, then held again."""
    clock = np.full(time.size, -amplitude)
    quarter = PERIOD / 4
    lead = (time >= start - quarter) & (time < start)
    clock[lead] = -amplitude * np.sin(np.pi / 2 * (start - time[lead]) / quarter)
    edge = start
    sign = 1
    for width, peak in zip(widths, peaks):
        inside = (time >= edge) & (time < edge + width)
        clock[inside] = sign * peak * np.sin(np.pi * (time[inside] - edge) / width)
        edge += width
        sign = -sign
    trail = (time >= edge) & (time < edge + quarter)
    clock[trail] = -amplitude * np.sin(np.pi / 2 * (time[trail] - edge) / quarter)
    return clock


def wake_vectors(
    envelope="settling",
    tau=0.3 * NS,
    amplitude=0.4,
    ready=3.0 * NS,
    release=2.6 * NS,
    opening=10 * PS,
    amp_ok=0.5 * NS,
    equal_after=None,
    idd_sign=1,
):
    t_ready = T_EN + ready
    t_off = t_ready + 3 * NS
    time = np.arange(round((t_off + 3 * NS) / PS) + 1) * PS
    since = np.maximum(time - T_EN, 0)

    # core from the enable edge
    if envelope == "settling":
        swing = amplitude * (1 - np.exp(-since / tau))
    else:
        swing = np.where(time > T_EN, np.minimum(amplitude, 1e-4 * np.exp(since / tau)), 0)
    swing *= np.exp(-np.maximum(time - t_off, 0) / (0.3 * NS))
    core = swing * np.sin(2 * np.pi * (time - T_EN) / PERIOD)

    # gated clock from release to just after en falls
    start = T_EN + release + opening + 50 * PS
    halves = int((t_off + 0.2 * NS - start) / (PERIOD / 2)) | 1
    clock = gated_clock(time, start, [PERIOD / 2] * halves, [0.3] * halves, 0.3)
    if equal_after is not None:
        clock *= np.clip(1 - (time - equal_after) / (100 * PS), 0, 1)
    t_open = start - 50 * PS
    t_close = start + halves * PERIOD / 2 - 30 * PS

    # last flop: ck rises at T_EN + (k + 1/2) PERIOD; release lands 30 ps before a rise, the
    # disable 10 ps before one
    rt_clock = -np.sin(2 * np.pi * (time - T_EN) / PERIOD)
    rt_data = step(time, T_EN + release + 20 * PS, 2.0) - step(time, t_off + 40 * PS, 2.0) - 1.0

    en = step(time, T_EN) - step(time, t_off)
    return {
        "time": time,
        "v(en)": en,
        "v(ready)": step(time, t_ready),
        "v(release)": step(time, T_EN + release),
        "v(pon)": step(time, T_EN + 0.05 * NS) - step(time, t_off + 1.5 * NS),
        "v(gate_open)": step(time, t_open, 0.4) - step(time, t_close, 0.4) - 0.2,
        "v(rt_data)": rt_data,
        "v(rt_clock)": rt_clock,
        "v(dp)": 0.8 + core / 2,
        "v(dn)": 0.8 - core / 2,
        "v(gp)": 1.0 + core,
        "v(gn)": 1.0 - core,
        "v(sp)": np.full(time.size, 0.3),
        "v(sn)": np.full(time.size, 0.3),
        "v(ckp)": 0.9 + clock / 2,
        "v(ckn)": 0.9 - clock / 2,
        "v(clkdiv)": VDD / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * 1.25e9 * (time - T_EN - 0.1 * NS)))),
        "v(amp_ok)": step(time, T_EN + amp_ok),
        "v(kick_plate)": step(time, T_EN + 0.3 * NS),
        "v(vbn)": 0.65 * (1 - np.exp(-since / (0.2 * NS))),
        "v(vdd)": np.full(time.size, VDD),
        "i(idd)": idd_sign * (10e-3 * en / VDD + 1e-9),
    }


def run_post(bench, folder, monkeypatch, capsys, *options):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = main([bench, *options])
    out, err = capsys.readouterr()
    figures = printed_figures(out)
    if code:
        assert not figures
        assert err
    return code, figures, err


def wake(raw_file, tmp_path, monkeypatch, capsys, *options, **shape):
    raw_file("wake.raw", wake_vectors(**shape))
    if "--threshold" not in options:
        options = (*SMALL_THRESHOLD, *options)
    return run_post("wake", tmp_path, monkeypatch, capsys, *options)


# wake

def test_wake_known_answers(raw_file, tmp_path, monkeypatch, capsys):
    code, figures, _ = wake(raw_file, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["wakeup_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["tstart_ns"] == pytest.approx(0.3 * math.log(10), rel=0.02)
    assert figures["core_vpp"] == pytest.approx(0.8, rel=0.005)
    assert figures["ready_swing_pct"] == pytest.approx(100, abs=0.5)
    assert figures["clock_vpp"] == pytest.approx(0.6, rel=0.005)
    assert figures["power_mw"] == pytest.approx(12, rel=1e-3)
    assert figures["runts"] == 0
    assert figures["t_bias_ns"] == pytest.approx(0.2 * math.log(20), rel=0.01)
    assert figures["t_threshold_ns"] == pytest.approx(-0.3 * math.log(1 - 0.35 / 0.8), rel=0.03)
    assert figures["t_amp_ok_ns"] == pytest.approx(0.5, abs=1e-3)
    # gp - gn peaks a quarter period after the plate rises, at 0.8 (1 - exp(-0.325 / 0.3)) V
    assert figures["kick_mv"] == pytest.approx(529.2, rel=0.005)
    assert figures["t_release_ns"] == pytest.approx(2.6, abs=1e-3)
    assert figures["edges_to_release"] == 3
    expected = 0.5 + 0.3 * math.log(1 - 0.35 / 0.8)
    assert figures["amp_ok_after_threshold_ns"] == pytest.approx(expected, abs=0.01)
    assert figures["t_open_ns"] == pytest.approx(2.61, abs=2e-3)
    assert figures["t_divide_ns"] < 0.9
    assert figures["t_first_edge_ns"] == pytest.approx(0.1, abs=2e-3)
    assert figures["divide_before_count_ns"] == pytest.approx(0.9 - figures["t_divide_ns"], abs=2e-3)
    assert figures["release_to_open_ns"] == pytest.approx(0.01, abs=2e-3)
    assert figures["ladder_excess_ns"] == pytest.approx(0.01 - 0.8, abs=2e-3)
    assert figures["divide_before_threshold_ns"] == pytest.approx(
        figures["t_threshold_ns"] - figures["t_divide_ns"], abs=1e-6)
    assert figures["ready_after_pulse_ns"] == pytest.approx(3.0 - 2.66, abs=2e-3)
    assert figures["outside_rise_v"] == pytest.approx(0.0, abs=2e-3)
    assert figures["holdoff_margin_ns"] == pytest.approx(0.49, abs=0.01)
    assert figures["retime_setup_ps"] == pytest.approx(10, abs=0.5)
    assert figures["retime_hold_ps"] == pytest.approx(70, abs=0.5)
    assert figures["vgs_max_v"] == pytest.approx(1.1, abs=0.01)
    assert figures["vgd_max_v"] == pytest.approx(0.4, abs=0.01)
    assert figures["vds_max_v"] == pytest.approx(0.7, abs=0.01)


def test_output_rise_outside_the_burst(raw_file, tmp_path, monkeypatch, capsys):
    vectors = wake_vectors()
    time = vectors["time"]
    # ckp - ckn creeps up by 0.1 V for 0.2 ns late in the power-down
    bump = 0.1 * np.clip(1 - np.abs(time - time[-1] + 0.5 * NS) / (0.1 * NS), 0, 1)
    vectors["v(ckp)"] = vectors["v(ckp)"] + bump / 2
    vectors["v(ckn)"] = vectors["v(ckn)"] - bump / 2
    raw_file("wake.raw", vectors)
    code, figures, _ = run_post("wake", tmp_path, monkeypatch, capsys, *SMALL_THRESHOLD)
    assert code == 0
    assert figures["outside_rise_v"] == pytest.approx(0.1, abs=3e-3)


def test_count_takes_amp_ok_at_the_next_clkdiv_edge(raw_file, tmp_path, monkeypatch, capsys):
    # clkdiv rises 0.1 ns after en and every 0.8 ns, so amp_ok at 1.5 ns is taken at 1.7 ns
    code, figures, _ = wake(raw_file, tmp_path, monkeypatch, capsys, amp_ok=1.5 * NS)
    assert code == 0
    assert figures["divide_before_count_ns"] == pytest.approx(1.7 - figures["t_divide_ns"], abs=2e-3)


def test_slow_ladder_excess(raw_file, tmp_path, monkeypatch, capsys):
    # release 1.21 ns before the gate opens: a clkdiv period and 0.41 ns
    code, figures, _ = wake(raw_file, tmp_path, monkeypatch, capsys, release=1.4 * NS, opening=1.21 * NS)
    assert code == 0
    assert figures["release_to_open_ns"] == pytest.approx(1.21, abs=2e-3)
    assert figures["ladder_excess_ns"] == pytest.approx(0.41, abs=2e-3)


def test_amp_ok_before_threshold_is_negative(raw_file, tmp_path, monkeypatch, capsys):
    code, figures, _ = wake(raw_file, tmp_path, monkeypatch, capsys, "--threshold", "0.7")
    assert code == 0
    assert figures["amp_ok_after_threshold_ns"] == pytest.approx(0.5 + 0.3 * math.log(1 - 0.7 / 0.8), abs=0.01)
    assert figures["amp_ok_after_threshold_ns"] < 0


def test_growing_start_clipped(raw_file, tmp_path, monkeypatch, capsys):
    code, figures, _ = wake(raw_file, tmp_path, monkeypatch, capsys, envelope="growing", tau=0.2 * NS)
    assert code == 0
    assert figures["tstart_ns"] == pytest.approx(0.2 * math.log(0.36 / 1e-4), rel=0.02)
    assert figures["core_vpp"] == pytest.approx(0.8, rel=0.005)


def test_ready_before_ninety_percent(raw_file, tmp_path, monkeypatch, capsys):
    code, figures, _ = wake(
        raw_file, tmp_path, monkeypatch, capsys, ready=0.525 * NS, release=0.4 * NS, amp_ok=0.2 * NS
    )
    assert code == 0
    tstart = 0.3 * math.log(10)
    assert figures["tstart_ns"] == pytest.approx(tstart, rel=0.02)
    assert figures["wakeup_ns"] == figures["tstart_ns"]

    # the last full cycle before ready has its centre 0.75 period earlier
    expected = 100 * (1 - math.exp(-(0.525 * NS - 0.75 * PERIOD) / (0.3 * NS)))
    assert figures["ready_swing_pct"] == pytest.approx(expected, abs=1.5)


def test_threshold_option(raw_file, tmp_path, monkeypatch, capsys):
    code, figures, _ = wake(raw_file, tmp_path, monkeypatch, capsys, "--threshold", "0.7")
    assert code == 0
    assert figures["t_threshold_ns"] == pytest.approx(-0.3 * math.log(1 - 0.7 / 0.8), rel=0.02)


def test_default_threshold(raw_file, tmp_path, monkeypatch, capsys):
    raw_file("wake.raw", wake_vectors(amplitude=0.6))
    code, figures, _ = run_post("wake", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["t_threshold_ns"] == pytest.approx(-0.3 * math.log(1 - 0.89 / 1.2), rel=0.02)


def test_equal_levels_after_gate_closes(raw_file, tmp_path, monkeypatch, capsys):
    t_off = T_EN + 6 * NS
    code, figures, _ = wake(raw_file, tmp_path, monkeypatch, capsys, equal_after=t_off + 1 * NS)
    assert code == 0
    assert figures["runts"] == 1


def test_swapped_enable_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors = wake_vectors()
    vectors["v(en)"] = VDD - vectors["v(en)"]
    raw_file("wake.raw", vectors)
    code, _, err = run_post("wake", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "edge of" in err


def test_small_swing_fails(raw_file, tmp_path, monkeypatch, capsys):
    code, _, err = wake(raw_file, tmp_path, monkeypatch, capsys, amplitude=0.025)
    assert code == 1
    assert "under 0.1 V" in err


def test_run_ending_soon_after_pon_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors = wake_vectors()
    keep = vectors["time"] <= vectors["time"][-1] - 1.2 * NS
    raw_file("wake.raw", {name: values[keep] for name, values in vectors.items()})
    code, _, err = run_post("wake", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "after pon falls" in err


def test_no_ready_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors = wake_vectors()
    vectors["v(ready)"][:] = 0
    raw_file("wake.raw", vectors)
    code, _, err = run_post("wake", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "ready" in err


@pytest.mark.parametrize("name", ["amp_ok", "gate_open", "kick_plate"])
def test_missing_vector_fails(raw_file, tmp_path, monkeypatch, capsys, name):
    vectors = wake_vectors()
    del vectors[f"v({name})"]
    raw_file("wake.raw", vectors)
    code, _, err = run_post("wake", tmp_path, monkeypatch, capsys, *SMALL_THRESHOLD)
    assert code == 1
    assert name in err


def test_negative_supply_current_fails(raw_file, tmp_path, monkeypatch, capsys):
    code, _, err = wake(raw_file, tmp_path, monkeypatch, capsys, idd_sign=-1)
    assert code == 1
    assert "not positive" in err


def test_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    code, _, err = run_post("wake", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "not found" in err


def test_truncated_raw_file_fails(raw_file, tmp_path, monkeypatch, capsys):
    path = raw_file("wake.raw", wake_vectors())
    path.write_bytes(path.read_bytes()[:-1000])
    code, _, err = run_post("wake", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "truncated" in err


def test_garbled_raw_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "wake.raw").write_bytes(b"Title: x\nthis is no raw file\n")
    code, _, _ = run_post("wake", tmp_path, monkeypatch, capsys)
    assert code == 1


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["wake"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_module_runs_from_the_project_root(raw_file, tmp_path):
    raw_file("wake.raw", wake_vectors())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run(
        [sys.executable, "-m", "jelwake.post", "wake", *SMALL_THRESHOLD], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("wakeup_ns = ")
    assert "runts = 0" in lines
    assert all("e" not in line.split(" = ")[1] for line in lines)


# runts

def clock_run(widths, peaks):
    time = np.arange(0, 8 * NS, PS)
    return time, gated_clock(time, 2 * NS, widths, peaks, 0.3)


def test_clean_clock_has_no_runt():
    time, clock = clock_run([PERIOD / 2] * 41, [0.3] * 41)
    assert count_runts(time, clock, 1.9 * NS, PERIOD, 0.3) == 0


def test_narrow_and_low_pulses_are_runts():
    widths = [PERIOD / 2] * 41
    peaks = [0.3] * 41
    widths[5] = 0.25 * PERIOD
    peaks[12] = 0.15
    time, clock = clock_run(widths, peaks)
    assert count_runts(time, clock, 1.9 * NS, PERIOD, 0.3) == 2


def test_wide_full_pulses_are_not_runts():
    widths = [PERIOD / 2] * 41
    widths[5] = 0.42 * PERIOD
    time, clock = clock_run(widths, [0.26] * 41)
    assert count_runts(time, clock, 1.9 * NS, PERIOD, 0.3) == 0


def test_dip_while_held_is_a_runt():
    time, clock = clock_run([PERIOD / 2] * 41, [0.3] * 41)
    dip = (time > 1.95 * NS) & (time < 1.97 * NS)
    clock[dip] = -0.1
    assert count_runts(time, clock, 1.9 * NS, PERIOD, 0.3) == 1
    assert count_runts(time, clock, 1.98 * NS, PERIOD, 0.3) == 0


def test_equal_levels_in_power_down_are_a_runt():
    time, clock = clock_run([PERIOD / 2] * 41, [0.3] * 41)
    clock *= np.clip(1 - (time - 6 * NS) / (100 * PS), 0, 1)
    assert count_runts(time, clock, 1.9 * NS, PERIOD, 0.3) == 1


def test_edges_and_window_mean():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(time, values, 0.5, "rise"), [0.5, 2.5])
    np.testing.assert_allclose(crossings(time, values, 0.5, "fall"), [1.5, 3.5])

    # uneven steps: a sample average would give 0.7 here
    time = np.concatenate((np.linspace(0, 1, 101), [2.0]))
    assert window_mean(time, time, 0.0, 2.0) == pytest.approx(1.0)
    assert window_mean(time, time, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        window_mean(time, time, 1.0, 3.0)


# power-down

def pdown_vectors(settle=1010 * NS, rails=(0.001, VDD - 0.03)):
    time = np.concatenate((np.arange(0, 100 * NS, 10 * PS), np.arange(100 * NS, settle + 1 * PS, 100 * PS)))
    en = step(time, 10 * NS) - step(time, 30 * NS) + step(time, 40 * NS) - step(time, 60 * NS)
    after = np.maximum(time - 60 * NS, 0)
    idd = np.where(time < 60 * NS, 5e-3 * en / VDD, 1e-6 + 50e-6 * np.exp(-after / (20 * NS)))
    vectors = {"time": time, "v(en)": en, "i(idd)": idd}
    vectors["v(cmos_ready)"] = VDD * (step(time, 50 * NS) - step(time, 60 * NS))
    for index, level in enumerate(rails):
        vectors[f"v(cmos_{index})"] = np.full(time.size, level)
    return vectors


def exponential_mean(start, stop):
    tau = 20 * NS
    return 1e-6 + 50e-6 * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


def test_pdown_known_answers(raw_file, tmp_path, monkeypatch, capsys):
    raw_file("pdown.raw", pdown_vectors())
    code, figures, _ = run_post("pdown", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["idd_20ns_ua"] == pytest.approx(1e6 * exponential_mean(19 * NS, 21 * NS), rel=1e-3)
    assert figures["idd_100ns_ua"] == pytest.approx(1e6 * exponential_mean(99 * NS, 101 * NS), rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["rail_error_pct"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("rails", [(VDD - 0.03, 0.006), (0.006, VDD - 0.03)])
def test_pdown_worst_rail_in_either_order(raw_file, tmp_path, monkeypatch, capsys, rails):
    raw_file("pdown.raw", pdown_vectors(rails=rails))
    _, figures, _ = run_post("pdown", tmp_path, monkeypatch, capsys)
    assert figures["rail_error_pct"] == pytest.approx(2.5, rel=1e-3)


def test_pdown_short_run_fails(raw_file, tmp_path, monkeypatch, capsys):
    raw_file("pdown.raw", pdown_vectors(settle=165 * NS))
    code, _, err = run_post("pdown", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "110 ns" in err


def test_pdown_without_a_burst_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors = pdown_vectors()
    vectors["v(cmos_ready)"] = np.zeros(vectors["time"].size)
    raw_file("pdown.raw", vectors)
    code, _, err = run_post("pdown", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "ready did not rise" in err


def test_pdown_without_falling_enable_fails(raw_file, tmp_path, monkeypatch, capsys):
    vectors = pdown_vectors()
    vectors["v(en)"] = step(vectors["time"], 10 * NS)
    raw_file("pdown.raw", vectors)
    code, _, err = run_post("pdown", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "falling" in err


# bias

def bias_vectors(taus, end=4.5 * NS):
    time = np.arange(round(end / PS) + 1) * PS
    since = np.maximum(time - T_EN, 0)
    vectors = {"time": time, "v(en)": step(time, T_EN)}
    finals = [0.65, 0.9, 0.5]
    for index, tau in enumerate(taus):
        vectors[f"v(out_{index})"] = finals[index] * (1 - np.exp(-since / tau))
    vectors["v(out_pon)"] = VDD * np.exp(-since / (0.1 * NS))
    return vectors


@pytest.mark.parametrize("taus", [(0.3 * NS, 0.2 * NS), (0.2 * NS, 0.3 * NS)])
def test_bias_slowest_output_in_either_order(raw_file, tmp_path, monkeypatch, capsys, taus):
    raw_file("bias.raw", bias_vectors(taus))
    code, figures, _ = run_post("bias", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(0.3 * math.log(20), rel=0.02)


def test_bias_near_zero_output_uses_supply_band(raw_file, tmp_path, monkeypatch, capsys):
    raw_file("bias.raw", bias_vectors((0.05 * NS,)))
    code, figures, _ = run_post("bias", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(0.1 * math.log(20), rel=0.03)


def test_bias_ripple_of_the_oscillator_is_averaged(raw_file, tmp_path, monkeypatch, capsys):
    vectors = bias_vectors((0.3 * NS,))
    time = vectors["time"]
    ripple = 0.08 * np.sin(2 * np.pi * 20e9 * time) * (time > T_EN)
    vectors["v(out_0)"] = vectors["v(out_0)"] + ripple
    raw_file("bias.raw", vectors)
    code, figures, _ = run_post("bias", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(0.3 * math.log(20), rel=0.02)


def test_bias_not_settled_fails(raw_file, tmp_path, monkeypatch, capsys):
    raw_file("bias.raw", bias_vectors((0.6 * NS, 0.2 * NS), end=3.5 * NS))
    code, _, err = run_post("bias", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "not settled" in err


def test_bias_without_supply_fails(raw_file, tmp_path, monkeypatch, capsys):
    raw_file("bias.raw", bias_vectors((0.3 * NS,)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["bias"]) == 1
    assert "supply" in capsys.readouterr().err


# trim

def test_frequency():
    time = np.arange(0, 2 * NS, PS)
    values = np.sin(2 * np.pi * 9.7e9 * time + 0.3)
    assert frequency(time, values, (0.1 * NS, 1.9 * NS)) == pytest.approx(9.7e9, rel=1e-4)
    with pytest.raises(MeasureError, match="8 needed"):
        frequency(time, values, (0.1 * NS, 0.8 * NS))


@pytest.mark.parametrize(
    "table, best, error, step",
    [
        ({0: 9.5e9, 1: 9.8e9, 2: 10.04e9, 3: 10.4e9}, 2, 0.4, 0.36 / 10.4 * 100),
        ({0: 9.6e9, 1: 9.97e9, 2: 10.2e9, 3: 10.5e9}, 1, 0.3, 0.37 / 9.97 * 100),
    ],
)
def test_trim_choice(table, best, error, step):
    code, error_pct, step_pct = trim_choice(table)
    assert code == best
    assert error_pct == pytest.approx(error, rel=1e-9)
    assert step_pct == pytest.approx(step, rel=1e-9)


def test_trim_choice_needs_adjacent_codes():
    with pytest.raises(MeasureError):
        trim_choice({0: 9.9e9, 2: 10.1e9})
    with pytest.raises(MeasureError):
        trim_choice({})
