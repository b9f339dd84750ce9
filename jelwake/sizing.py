"""Core sizing from Y-parameters.

The core is cut at its gates: the Y-parameters of the two-port gp/gn, with the drain inductor, the
source capacitors, the tail sinks and the drain loads in place, give the differential admittance that
the gate inductor sees. Its real part is the negative conductance, its imaginary part the capacitance
that sets the frequency.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np
import skrf

from jelwake import ngspice

ROOT = ngspice.ROOT
F0 = 10e9
Q_IND = 12.0
L_GATE = 4.4e-9
L_DRAIN = 2.0e-9
CORE_BIAS = {"vg": 1.0, "itail": 1.0e-3}
LOADS = """xbufg dp dn bgp bgn vbn vdd vss buf
xbufd dp dn bdp bdn vbn vdd vss buf
xdet dp dn vrect vref vbn vdd vdd vss det
cbg1 bgp vss 20f
cbg2 bgn vss 20f
cbd1 bdp vss 20f
cbd2 bdn vss 20f
"""


def resize(netlist, width=None, source_cap=None):
    """The core netlist with another pair width or source capacitance (for the sweep)."""
    text = netlist
    if width is not None:
        fingers = max(1, round(width / 5e-6))
        text = re.sub(r"^(XM[12] .*? sg13_lv_nmos) w=\S+ l=(\S+) ng=\d+",
                      lambda m: f"{m.group(1)} w={width:.4g} l={m.group(2)} ng={fingers}",
                      text, flags=re.M)
    if source_cap is not None:
        side = math.sqrt(source_cap / 1.5e-3)
        text = re.sub(r"^(XC[12] \S+ \S+ cap_cmim) w=\S+ l=\S+",
                      lambda m: f"{m.group(1)} w={side:.4g} l={side:.4g}", text, flags=re.M)
    return text


def deck(corner, core, code, loads, fstart, fstop, points):
    bits = [f"{{vdd*{(code >> k) & 1}}}" for k in range(4)]
    return f"""core y-parameters
{ngspice.header(corner)}
{(ROOT / 'spice/ind.spice').read_text()}
{core}
{loads}
vdd vdd 0 {{vdd}}
vss vss 0 0
vbias gb 0 {CORE_BIAS['vg']}
vp gp gb dc 0 ac 1
vn gn gb dc 0 ac 0
xcore gp gn dp dn sp sn c0 c1 c2 c3 vdd vss core
vc0 c0 0 {bits[0]}
vc1 c1 0 {bits[1]}
vc2 c2 0 {bits[2]}
vc3 c3 0 {bits[3]}
isp sp vss {CORE_BIAS['itail']}
isn sn vss {CORE_BIAS['itail']}
xld dp dn vdd ind l={L_DRAIN}
ivbn vdd vbn 100u
xvbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.26u ng=1
.control
ac lin {points} {fstart} {fstop}
let y11 = -i(vp)
let y21 = -i(vn)
wrdata port1.txt y11 y21
alter vp ac = 0
alter vn ac = 1
ac lin {points} {fstart} {fstop}
let y12 = -i(vp)
let y22 = -i(vn)
wrdata port2.txt y12 y22
.endc
.end
"""


def network(folder):
    one = np.loadtxt(folder / "port1.txt", ndmin=2)
    two = np.loadtxt(folder / "port2.txt", ndmin=2)
    if one.shape != two.shape or one.shape[1] != 6:
        raise ngspice.SimulationError(f"{folder}: unexpected AC output")
    y = np.empty((len(one), 2, 2), complex)
    y[:, 0, 0] = one[:, 1] + 1j * one[:, 2]
    y[:, 1, 0] = one[:, 4] + 1j * one[:, 5]
    y[:, 0, 1] = two[:, 1] + 1j * two[:, 2]
    y[:, 1, 1] = two[:, 4] + 1j * two[:, 5]
    frequency = skrf.Frequency.from_f(one[:, 0], unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, z0=50), name="core")


def differential(ntw):
    """Differential-mode admittance: v = vgp - vgn, i = (igp - ign) / 2."""
    y = ntw.y
    return (y[:, 0, 0] + y[:, 1, 1] - y[:, 0, 1] - y[:, 1, 0]) / 4


def figures(ntw, l_gate=L_GATE, q=Q_IND):
    """Negative conductance, tank loss and excess ratio where the gate inductor resonates."""
    f = ntw.frequency.f
    omega = 2 * np.pi * f
    y_core = differential(ntw)
    r_series = 2 * np.pi * F0 * l_gate / q
    y_tank = 1 / (r_series + 1j * omega * l_gate)
    total = y_core + y_tank
    crossings = np.where(np.diff(np.sign(total.imag)) > 0)[0]
    if len(crossings) == 0:
        raise ngspice.SimulationError("the gate inductor does not resonate in the swept band")
    i = crossings[0]
    share = -total.imag[i] / (total.imag[i + 1] - total.imag[i])
    pick = lambda values: values[i] + share * (values[i + 1] - values[i])
    g_neg = -pick(y_core.real)
    g_tank = pick(y_tank.real)
    return {
        "f_ghz": pick(f) / 1e9,
        "gneg_ms": g_neg * 1e3,
        "gtank_ms": g_tank * 1e3,
        "excess": g_neg / g_tank,
        "cgate_ff": pick(y_core.imag / omega) * 1e15,
    }


def measure(corner, core, code=8, loads=LOADS, folder=None, fstart=6e9, fstop=14e9, points=161):
    folder = pathlib.Path(folder or ROOT / "build/sizing" / corner)
    ngspice.run(deck(corner, core, code, loads, fstart, fstop, points), folder, "yparam")
    return figures(network(folder))


def cells(*names):
    text = []
    for name in names:
        path = ROOT / "build/xschem" / f"{name}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run make netlists")
        text.append(path.read_text())
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--sweep", action="store_true", help="pair width and source capacitance")
    args = parser.parse_args(argv)
    core = cells("core")
    loads = cells("buf", "det") + LOADS
    if args.sweep:
        print("width_um source_ff gneg_ms cgate_ff excess f_ghz")
        for width in (40e-6, 60e-6, 100e-6, 140e-6):
            for source_cap in (100e-15, 200e-15, 400e-15, 600e-15):
                folder = ROOT / "build/sizing/sweep"
                ngspice.run(deck(args.corner, resize(core, width, source_cap), args.code, loads,
                                 F0, F0, 1), folder, "yparam")
                y = differential(network(folder))[0]
                cgate = y.imag / (2 * np.pi * F0)
                excess = -y.real / (2 * np.pi * F0 * cgate / Q_IND)
                print(f"{width * 1e6:8.0f} {source_cap * 1e15:9.0f} {-y.real * 1e3:7.3f} "
                      f"{cgate * 1e15:8.2f} {excess:6.2f} {1 / (2 * np.pi * math.sqrt(L_GATE * cgate)) / 1e9:5.2f}")
        return 0
    result = measure(args.corner, core, args.code, loads)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
