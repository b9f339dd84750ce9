import numpy as np
import pytest

from jelwake import branches
from jelwake.branches import BranchError, figures, main, metered_top, rf_power, whole_cycles
from jelwake.measure import MeasureError
from jelwake.raw import RawError, read_raw

NS = 1e-9
VDD = 1.2
FREQUENCY = 10e9
BLOCK_MA = {"core": 3.5, "bias": 1.1, "gate": 3.7, "divider": 2.6, "c2c": 0.4, "detector": 0.3,
            "comparator": 0.2, "controller": 0.05}
TANK_MA = {"drain_r1": (1.75, 6.0), "drain_r2": (1.75, 4.0), "gate_r1": (0.0, 3.0), "gate_r2": (0.0, 2.0)}
RESISTANCE = {"drain": 5.236, "gate": 5.367}
LOAD_R = 1e3
LOAD_C = 30e-15
CLOCK = 0.15


def burst(extra_ma=0.0, drop=None):
    time = np.arange(0, 5 * NS, 0.5e-12)
    phase = 2 * np.pi * FREQUENCY * time
    en = VDD * np.clip((time - 0.2 * NS) / 30e-12, 0, 1) * np.clip((4.5 * NS - time) / 30e-12 + 1, 0, 1)
    vectors = {"time": time, "v(vdd)": np.full(time.size, VDD), "v(en)": en,
               "v(dp)": 0.9 + 0.5 * np.sin(phase), "v(dn)": 0.9 - 0.5 * np.sin(phase)}

    # block currents with ripple at twice the clock and at the divided clock, summing to the supply current
    total = np.full(time.size, extra_ma * 1e-3)
    for index, (block, milliamps) in enumerate(BLOCK_MA.items()):
        current = milliamps * 1e-3 * (1 + 0.2 * np.sin(2 * phase + index) + 0.5 * np.sin(phase / 8 + index))
        total += current
        if block != drop:
            vectors[f"i(i_{block})"] = current
    vectors["i(idd)"] = total

    for name, (dc_ma, peak_ma) in TANK_MA.items():
        vectors[f"i(i_{name})"] = (dc_ma + peak_ma * np.sin(phase + 0.4)) * 1e-3
        vectors[f"i(r_{name})"] = np.full(time.size, RESISTANCE[name.split("_")[0]])

    # load inputs: a capacitance and a resistance to the common mode
    swing = CLOCK * np.sin(phase + 1.1)
    slope = CLOCK * 2 * np.pi * FREQUENCY * np.cos(phase + 1.1)
    vectors["v(ckp)"] = 0.9 + swing
    vectors["v(ckn)"] = 0.9 - swing
    vectors["i(i_ckp)"] = swing / LOAD_R + LOAD_C * slope
    vectors["i(i_ckn)"] = -swing / LOAD_R - LOAD_C * slope
    return vectors


def test_rf_power_of_a_sine():
    time = np.arange(0, 4 * NS, 0.5e-12)
    ac = 2e-3 * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    resistance = np.full(time.size, 5.2)
    start, stop, period = whole_cycles(time, ac, 0.53 * NS, 3.71 * NS)
    assert period == pytest.approx(1 / FREQUENCY, rel=1e-6)
    assert rf_power(time, 3e-3 + ac, resistance, start, stop) == pytest.approx(5.2 * 2e-3 ** 2 / 2, rel=1e-4)
    assert rf_power(time, np.full(time.size, 3e-3), resistance, start, stop) == pytest.approx(0, abs=1e-15)


def test_rf_power_needs_a_positive_constant_resistance():
    time = np.linspace(0, 1 * NS, 1001)
    current = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(MeasureError, match="not positive"):
        rf_power(time, current, np.full(time.size, -1.0), 0, 1 * NS)
    with pytest.raises(MeasureError, match="constant"):
        rf_power(time, current, np.linspace(1, 2, time.size), 0, 1 * NS)


def test_whole_cycles_needs_cycles():
    time = np.linspace(0, 1 * NS, 1001)
    with pytest.raises(MeasureError, match="whole cycles"):
        whole_cycles(time, np.sin(2 * np.pi * 1e9 * time), 0, 1 * NS)


def test_known_burst(raw_file):
    result = figures(read_raw(raw_file("branches.raw", burst())))
    total = VDD * sum(BLOCK_MA.values())
    assert result["p_total_mw"] == pytest.approx(total, rel=1e-3)
    assert result["p_core_mw"] == pytest.approx(VDD * 3.5, rel=1e-3)
    assert result["p_controller_mw"] == pytest.approx(VDD * 0.05, rel=1e-3)
    assert abs(result["branch_error_pct"]) < 1e-6

    # dc share removed: only the peaks count, half of their square
    drain = RESISTANCE["drain"] * (6.0e-3 ** 2 + 4.0e-3 ** 2) / 2
    gate = RESISTANCE["gate"] * (3.0e-3 ** 2 + 2.0e-3 ** 2) / 2
    assert result["p_rf_drain_mw"] == pytest.approx(drain * 1e3, rel=1e-3)
    assert result["p_rf_gate_mw"] == pytest.approx(gate * 1e3, rel=1e-3)
    assert result["efficiency_tank_pct"] == pytest.approx(100 * (drain + gate) / (total * 1e-3), rel=1e-3)

    # the capacitive share averages out; each input takes CLOCK^2 / 2R
    load = CLOCK ** 2 / LOAD_R
    assert result["p_clock_load_uw"] == pytest.approx(load * 1e6, rel=1e-3)
    assert result["efficiency_clock_pct"] == pytest.approx(100 * load / (total * 1e-3), rel=1e-3)
    assert result["frequency_ghz"] == pytest.approx(10, rel=1e-6)
    assert 2.5 <= result["window_start_ns"] < result["window_stop_ns"] <= 4.5


def test_branches_short_of_the_supply(raw_file):
    with pytest.raises(MeasureError, match="apart"):
        figures(read_raw(raw_file("branches.raw", burst(extra_ma=0.2))))


def test_missing_branch(raw_file):
    with pytest.raises(RawError, match="i_detector"):
        figures(read_raw(raw_file("branches.raw", burst(drop="detector"))))


def test_missing_or_garbled_raw(tmp_path, raw_file, capsys):
    assert main(["--raw", str(tmp_path / "none.raw")]) == 1
    assert "not found" in capsys.readouterr().err
    path = raw_file("branches.raw", burst())
    path.write_bytes(path.read_bytes()[:-100])
    assert main(["--raw", str(path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_printed_figures(raw_file, capsys):
    assert main(["--raw", str(raw_file("branches.raw", burst()))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["p_gate_mw"]) == pytest.approx(VDD * 3.7, rel=1e-3)


def test_metered_top_of_the_product():
    text, paths, tanks = metered_top(branches.TOP.read_text())
    assert sorted(paths) == sorted(branches.ORDER)
    assert paths["controller"] == "v.xdut.vam_controller"
    assert paths["bias"] == "v.xdut.xanalog.vam_bias"
    assert tanks == {"drain": "xdut.xanalog.xld", "gate": "xdut.xanalog.xlg"}
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert ["xld", "dp", "dn", "vdd_core", "ind", "l=2n"] in lines
    assert ["vam_core", "vdd", "vdd_core", "0"] in lines

    # vdd itself reaches only the ammeters and the level that passes it down
    takers = sorted(fields[0] for fields in lines if "vdd" in fields[1:] and not fields[0].startswith("."))
    assert takers == sorted(["xanalog"] + [f"vam_{block}" for block in branches.ORDER])


def test_metered_top_refuses_an_unknown_taker():
    text = branches.TOP.read_text()
    with pytest.raises(BranchError, match="xspare"):
        metered_top(text.replace(".ends jelwake_analog", "xspare a b vdd vss det\n.ends jelwake_analog"))
    with pytest.raises(BranchError, match="xdet"):
        metered_top(text.replace("xdet dp dn vrect vref vbn pon vdd vss det", ""))
    with pytest.raises(BranchError, match="rleak"):
        metered_top(text.replace(".ends jelwake_analog", "rleak vdd vss 1meg\n.ends jelwake_analog"))


def test_deck_meters_the_load(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("")
    _, paths, tanks = metered_top(branches.TOP.read_text())
    text = branches.deck("* tt", ".include cells.spice", top, branches.WAKE.read_text(), paths, tanks)
    assert "xload ckp_load ckn_load vdd_load 0 load" in text
    assert "vam_ckp ckp ckp_load 0" in text
    assert f".include {top}" in text
    assert "\ntran 2p 16n\n" in text
    assert "let i_core = v.xdut.xanalog.vam_core#branch" in text
    assert "@r.xdut.xanalog.xlg.r2[resistance]" in text


def test_whole_cycles_in_a_multiple():
    time = np.arange(0, 2.05 * NS, 0.5e-12)
    values = np.sin(2 * np.pi * FREQUENCY * time + 0.2)
    start, stop, _ = whole_cycles(time, values, 0, 2.05 * NS, 8)
    assert (stop - start) * FREQUENCY == pytest.approx(16, abs=1e-6)
    assert stop > 1.9 * NS
    with pytest.raises(MeasureError, match="8 needed"):
        whole_cycles(time, values, 0, 0.75 * NS, 8)
