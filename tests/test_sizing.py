import numpy as np
import pytest
import skrf

from jelwake import sizing


def network(g_core, c_core, slope=0.0, f0=10e9):
    """A core whose gate port is a shunt g + jwC on each side, with g moving linearly in frequency."""
    f = np.linspace(6e9, 14e9, 321)
    omega = 2 * np.pi * f
    # differential admittance (y11 - y21) / 2 with y21 = 0: each side carries twice the differential value
    side = 2 * ((g_core + slope * (f - f0)) + 1j * omega * c_core)
    y = np.zeros((len(f), 2, 2), complex)
    y[:, 0, 0] = side
    y[:, 1, 1] = side
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=skrf.network.y2s(y, z0=50))


def test_figures_known_answer():
    l_gate = sizing.L_GATE
    c = 1 / ((2 * np.pi * 10e9) ** 2 * l_gate)
    result = sizing.figures(network(-1.5e-3, c), l_gate)
    g_tank = 1 / (sizing.Q_IND * 2 * np.pi * 10e9 * l_gate)
    # the series loss of the inductor lowers the crossing by sqrt(1 + 1 / Q^2)
    assert result["f_ghz"] == pytest.approx(10 / np.sqrt(1 + 1 / sizing.Q_IND ** 2), rel=1e-3)
    assert result["gneg_ms"] == pytest.approx(1.5, rel=1e-3)
    assert result["gtank_ms"] == pytest.approx(g_tank * 1e3, rel=0.01)
    assert result["excess"] == pytest.approx(1.5e-3 / g_tank, rel=0.01)


@pytest.mark.parametrize("g_neg", [1.0e-3, 2.0e-3])
def test_pole_of_a_flat_conductance(g_neg):
    l_gate = sizing.L_GATE
    c = 1 / ((2 * np.pi * 10e9) ** 2 * l_gate)
    result = sizing.pole(network(-g_neg, c), l_gate)
    # (r + sL)(-g + sC) + 1 = 0, solved directly
    r = 2 * np.pi * sizing.F0 * l_gate / sizing.Q_IND
    roots = np.roots([l_gate * c, r * c - g_neg * l_gate, 1 - r * g_neg])
    s = roots[np.argmax(roots.imag)]
    assert result["growth_per_ns"] == pytest.approx(s.real * 1e-9, rel=1e-3)
    assert result["f_pole_ghz"] == pytest.approx(s.imag / (2 * np.pi * 1e9), rel=1e-3)
    # and about (g - g_tank) / 2C, which doubles when the excess doubles
    g_tank = 1 / (sizing.Q_IND * 2 * np.pi * 10e9 * l_gate)
    assert result["growth_per_ns"] == pytest.approx((g_neg - g_tank) / (2 * c) * 1e-9, rel=0.03)


def test_pole_moves_down_when_the_conductance_falls_with_frequency():
    l_gate = sizing.L_GATE
    c = 1 / ((2 * np.pi * 10e9) ** 2 * l_gate)
    flat = sizing.pole(network(-1.5e-3, c), l_gate)
    sloped = sizing.pole(network(-1.5e-3, c, slope=-1.0e-3 / 1e9), l_gate)
    assert sloped["f_pole_ghz"] < flat["f_pole_ghz"] - 0.1
    assert sloped["growth_per_ns"] < flat["growth_per_ns"]


def test_no_resonance_fails():
    with pytest.raises(Exception):
        sizing.figures(network(-1.5e-3, 1e-12))


def test_netlist_takes_given_cells_and_the_rest_from_schematics(tmp_path):
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    (schematics / "core.spice").write_text(".subckt core a b\nr1 a b 1\n.ends\n")
    (schematics / "bias.spice").write_text(".subckt bias a\nr1 a 0 1\n.ends\n")
    extracted = tmp_path / "core.spice"
    extracted.write_text("* extracted\n.SUBCKT core a b\nCw0 a b 1f\n.ends\n")
    text = sizing.netlist_text(["core", "bias"], extracted, schematics)
    assert text.lower().count(".subckt core") == 1
    assert "Cw0 a b 1f" in text
    assert ".subckt bias a" in text
    assert "r1 a b 1" not in text


def test_netlist_without_any_wanted_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt load a\n.ends\n")
    with pytest.raises(Exception):
        sizing.netlist_text(["core"], other, tmp_path)
    with pytest.raises(Exception):
        sizing.netlist_text(["core"], tmp_path / "missing.spice", tmp_path)


@pytest.mark.parametrize("line, expected", [
    ("xlg gp gn gc ind l=2.4n", 2.4e-9),
    ("xlg gp gn gc ind l=3600p k=0.5", 3.6e-9),
])
def test_gate_inductance_from_the_top_level(tmp_path, line, expected):
    top = tmp_path / "top.spice"
    top.write_text(f"xld dp dn vdd ind l=2n\n{line}\n")
    assert sizing.gate_inductance(top) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("text", [
    "xld dp dn vdd ind l=2n\n",
    "xlg gp gn gc ind\n",
    "xlg gp gn gc ind l=2n\nxlg gp gn gc ind l=3n\n",
    "xlg gp gn gc ind l=two\n",
])
def test_gate_inductance_garbled_fails(tmp_path, text):
    top = tmp_path / "top.spice"
    top.write_text(text)
    with pytest.raises(sizing.ngspice.SimulationError):
        sizing.gate_inductance(top)


def test_pole_of_a_conductance_that_rolls_off():
    # g(s) = -g0 / (1 + s tau): the closed tank's zeros are the roots of
    # (-g0 + s C (1 + s tau)) (r + s L) + (1 + s tau) = 0
    l_gate = sizing.L_GATE
    c = 1 / ((2 * np.pi * 10e9) ** 2 * l_gate)
    g0, tau = 4e-3, 1 / (2 * np.pi * 8e9)
    f = np.linspace(6e9, 14e9, 161)
    s = 2j * np.pi * f
    side = 2 * (-g0 / (1 + s * tau) + s * c)
    y = np.zeros((len(f), 2, 2), complex)
    y[:, 0, 0] = side
    y[:, 1, 1] = side
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=skrf.network.y2s(y, z0=50))
    r = 2 * np.pi * sizing.F0 * l_gate / sizing.Q_IND
    roots = np.roots(np.polyadd(np.polymul([c * tau, c, -g0], [l_gate, r]), [tau, 1]))
    root = roots[np.argmax(roots.imag)]
    result = sizing.pole(ntw, l_gate)
    assert result["growth_per_ns"] == pytest.approx(root.real * 1e-9, rel=1e-3)
    assert result["f_pole_ghz"] == pytest.approx(root.imag / (2 * np.pi * 1e9), rel=1e-3)
