import json

import pytest

from jelwake import datasheet

WAKE = {"wakeup_ns": 5.5, "core_vpp": 2.0, "clock_vpp": 0.6, "power_mw": 14.3, "runts": 1,
        "vgs_max_v": 0.9, "vgd_max_v": 1.3, "vds_max_v": 1.2, "ready_swing_pct": 100.5}
TRIM = {"f_code0_ghz": 10.4, "f_code8_ghz": 9.9, "f_code15_ghz": 9.5, "best_code": 7, "error_pct": 0.03}
MODEL = {"tstart_model_ns": 1.7, "tstart_ns": 1.69, "startup_error_pct": 1.5, "growth_tau_ns": 0.19,
         "final_gate_model_v": 1.04, "final_gate_v": 1.02, "f_code0_ghz": 10.5, "f_code8_ghz": 10.0,
         "f_code15_ghz": 9.6, "step_max_pct": 0.8, "q_loaded": 17.6, "p_osc_uw": 349, "noise_factor": 6.6,
         "pn_1mhz_dbc": -109.0}


def put(run, name, where, log, values):
    folder = run / "spec" / name / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def fill(run):
    for corner in datasheet.CORNERS:
        put(run, "wake", corner, "post.log", {**WAKE, "tstart_ns": 2.8, "wakeup_ns": 5.0 + datasheet.CORNERS.index(corner)})
        put(run, "bias", corner, "post.log", {"settle_ns": 1.4})
        put(run, "pdown", corner, "post.log", {"idd_ua": 0.5 if corner != "ff_hot" else 1.31})
        put(run, "trim", corner, "command.log", TRIM)
        put(run, "model", corner, "command.log", MODEL)
    for sample in range(1, datasheet.SAMPLES + 1):
        put(run, "wake", f"tt_sample_{sample}", "post.log", {**WAKE, "wakeup_ns": 5.0 + sample / 10})


def test_tables_from_a_run(tmp_path):
    fill(tmp_path)
    text = datasheet.write(tmp_path, tmp_path, "run A", "run B")
    assert "run A" in text and "run B" in text
    lines = {line.split("  ")[0]: line.split()[-5:] for line in text.splitlines() if "  " in line}
    assert lines["wake-up, en to ready (ns)"] == ["5.00", "6.00", "7.00", "8.00", "9.00"]
    assert lines["power-down current (uA)"] == ["0.50", "0.50", "0.50", "0.50", "1.31"]
    assert "wake-up (ns)" in text and "5.10" in text and "6.00" in text
    assert "-109.0" in text


def test_figures_read_and_missing(tmp_path):
    (tmp_path / "log").write_text("a = 1.5\nb = -2e-3\nnot a figure\nc = x\n")
    assert datasheet.figures(tmp_path / "log") == {"a": 1.5, "b": -2e-3}
    (tmp_path / "empty").write_text("model: failed\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(tmp_path / "empty")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(tmp_path / "absent")
    fill(tmp_path)
    put(tmp_path, "model", "ss_hot", "command.log", {"tstart_ns": 2.0})
    with pytest.raises(datasheet.DatasheetError, match="tstart_model_ns"):
        datasheet.write(tmp_path, tmp_path, "run A", "run B")


def test_summary_from_a_report(tmp_path):
    (tmp_path / "jelwake.limits.toml").write_text(
        '[[spec]]\nname = "wakeup"\nfigure = "wake.wakeup_ns"\nmax = 8\nunit = "ns"\n'
        '[[spec]]\nname = "pn"\nfigure = "model.pn_1mhz_dbc"\nmax = -100\nunit = "dBc/Hz"\nstretch = true\n')
    (tmp_path / "jelwake.toml").write_text(
        '[[spec]]\nname = "hold"\nfigure = "wake.hold_ps"\nmin = 25\nunit = "ps"\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    items = [{"name": "wakeup", "status": "fail", "text": "10.9 ns (at most 8) at ss_cold; 5 values", "pending": "x"},
             {"name": "hold", "status": "pass", "text": "30 ps (at least 25) at tt"}]
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    (run / "spec/values.csv").write_text("row,where,value,unit,netlist\npn,tt,-109.0,dBc/Hz,schematic\n"
                                         "pn,ss_hot,-98.5,dBc/Hz,schematic\n")
    text = datasheet.summary(run, tmp_path / "jelwake.toml")
    lines = {line.split()[0]: line for line in text.splitlines() if line and not line.startswith("=")}
    assert "10.9 ns (at most 8) at ss_cold" in lines["wakeup"] and lines["wakeup"].endswith("open")
    assert lines["hold"].endswith("met")
    # the worst of an at-most row is its largest value, here a miss
    assert "-98.5" in lines["pn"] and lines["pn"].endswith("stretch, missed")
    (run / "report.json").write_text("{}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summary(run, tmp_path / "jelwake.toml")
