from pathlib import Path

import pytest

from jelwake import ctrl_spice

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "ctrl_spice_cells.spice"
SMALL = (CASES / "ctrl_spice_small.v").read_text()


def convert(text):
    return ctrl_spice.convert(text, ctrl_spice.read_kit_cells(CELLS))


def test_pins_follow_the_kit_order():
    assert convert(SMALL).splitlines() == [
        ".subckt small clk a_1 a_0 release q y vdd vss",
        "X_1_ join a_1 a_0 vdd vss sg13g2_nand2_1",
        "X_2_ q clk join n_0_ vdd vss sg13g2_dfrbpq_1",
        "X_3_ n_0_ vdd vss sg13g2_tiehi",
        "X_4_ release q vdd vdd vss sg13g2_nand2_1",
        "X_5_ y q vdd vss sg13g2_buf_1",
        ".ends small",
    ]


def test_continuation_lines_in_the_kit_file():
    assert ctrl_spice.read_kit_cells(CELLS)["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


@pytest.mark.parametrize("change, message", [
    (("sg13g2_buf_1 _5_", "sg13g2_buf_9 _5_"), "sg13g2_buf_9 is not in the kit"),
    ((".X(y)", ".Z(y)"), "has no pin Z"),
    ((".X(y)", ".X()"), "pin X is unconnected"),
    (("    .A(q),\n    .X(y)", "    .A(q)"), "pin X of sg13g2_buf_1 is unconnected"),
    (("assign join = \\sum[1] ;", "assign y = q;"), "are one net"),
    (("assign join = \\sum[1] ;", "assign y = 1'h0;"), "tied to a constant"),
    ((".B(1'h1)", ".B(1'hx)"), "not a single 0 or 1"),
    ((".B(a[0])", ".B(a)"), "is a bus"),
    ((".B(a[0])", ".B(b)"), "not declared"),
    (("endmodule", ""), "ends early"),
    (("  wire _0_;", "  wire _0_ @;"), "cannot read"),
])
def test_bad_netlists_fail(change, message):
    old, new = change
    assert old in SMALL
    with pytest.raises(ctrl_spice.NetlistError, match=message):
        convert(SMALL.replace(old, new))


def test_command_line(tmp_path):
    output = tmp_path / "small.spice"
    assert ctrl_spice.main([str(CASES / "ctrl_spice_small.v"), str(output), "--cells", str(CELLS)]) == 0
    assert ".subckt small clk a_1 a_0 release q y vdd vss" in output.read_text()


def test_command_line_fails_and_writes_nothing(tmp_path, capsys):
    netlist = tmp_path / "bad.v"
    netlist.write_text(SMALL[: len(SMALL) // 2])
    output = tmp_path / "bad.spice"
    assert ctrl_spice.main([str(netlist), str(output), "--cells", str(CELLS)]) == 1
    assert not output.exists()
    assert "ctrl_spice:" in capsys.readouterr().err
    assert ctrl_spice.main([str(tmp_path / "missing.v"), str(output), "--cells", str(CELLS)]) == 1
