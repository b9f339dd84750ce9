"""Core sizing from Y-parameters.

The core is cut at its gates: the Y-parameters of the two-port gp/gn, taken on the whole analog top
level with only the gate inductor removed, give the differential admittance that the gate inductor
sees, with the real bias, drain inductor, trim bank and loads in place. Its real part is the
negative conductance, its imaginary part the capacitance that sets the frequency.
"""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np
import scipy.linalg
import skrf

from jelwake import ngspice

ROOT = ngspice.ROOT
F0 = 10e9
Q_IND = 12.0
CELLS = ["core", "bias", "gate", "cml_latch", "cml_latch_fast", "c2c", "det", "cmp", "kick"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def gate_inductance(path=ROOT / "spice/jelwake.spice"):
    """The l of the gate inductor xlg in the top level, in henry."""
    found = re.findall(r"^xlg\s.*?\bl=([0-9.eE+-]+)([fpnum]?)h?\b", pathlib.Path(path).read_text(),
                       flags=re.M | re.I)
    if len(found) != 1:
        raise ngspice.SimulationError(f"{path}: no single xlg line with l=")
    number, unit = found[0]
    value = float(number) * SCALE.get(unit.lower(), 1.0)
    if not 0 < value < 1e-6:
        raise ngspice.SimulationError(f"{path}: gate inductance {value} H")
    return value


L_GATE = gate_inductance()


def resize(netlist, width=None, source_cap=None):
    """The cells with another pair width or source capacitance in the core (for the sweep)."""
    first = netlist.index(".subckt core ")
    last = netlist.index(".ends", first)
    text = netlist[first:last]
    if width is not None:
        fingers = max(1, round(width / 5e-6))
        text = re.sub(r"^(XM[12] .*? sg13_lv_nmos) w=\S+ l=(\S+) ng=\d+",
                      lambda m: f"{m.group(1)} w={width:.4g} l={m.group(2)} ng={fingers}",
                      text, flags=re.M)
    if source_cap is not None:
        side = math.sqrt(source_cap / 1.5e-3)
        text = re.sub(r"^(XC[12] \S+ \S+ cap_cmim) w=\S+ l=\S+",
                      lambda m: f"{m.group(1)} w={side:.4g} l={side:.4g}", text, flags=re.M)
    return netlist[:first] + text + netlist[last:]


def netlist_text(names, given=None, folder=ngspice.ROOT / "build/xschem"):
    """The cells for a run: those that the given netlist defines (the extracted core under signoff),
    the rest from the schematics."""
    if given is None:
        return ngspice.cells(names, folder)
    text = pathlib.Path(given).read_text()
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)}
    if not defined & set(names):
        raise ngspice.SimulationError(f"{given} defines none of {', '.join(names)}")
    rest = [name for name in names if name not in defined]
    return text + "\n" + ngspice.cells(rest, folder)


def open_top():
    """The analog top level with its gate inductor taken out: gp and gn become the analysis port."""
    text = (ROOT / "spice/jelwake.spice").read_text()
    first = text.index(".subckt jelwake_analog")
    last = text.index(".ends jelwake_analog") + len(".ends jelwake_analog")
    body = text[first:last].replace("jelwake_analog", "jelwake_open")
    body, count = re.subn(r"^xlg .*\n", "", body, flags=re.M)
    if count != 1:
        raise ngspice.SimulationError("the gate inductor xlg is not found once in spice/jelwake.spice")
    return body


def open_lines(code, port_ground="1"):
    """The open top level with its supplies, pins and load at a trim code, and the port's ac ground."""
    bits = [f"{{vdd*{(code >> k) & 1}}}" for k in range(4)]
    return f"""{open_top()}
vdd vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
vben bias_en 0 {{vdd}}
rrelease release 0 1k
vc0 c0 0 {bits[0]}
vc1 c1 0 {bits[1]}
vc2 c2 0 {bits[2]}
vc3 c3 0 {bits[3]}
xosc bias_en bias_en release c0 c1 c2 c3 ckp ckn ready clkdiv amp_ok pon vdd 0 jelwake_open
xload ckp ckn vdd_load 0 load
* ac ground at the centre tap for the port sources; the dc level is the bias cell's own
cport xosc.gc 0 {port_ground}
"""


def deck(corner, cells_text, code, fstart, fstop, points):
    return f"""core y-parameters with every block as its load
{ngspice.header(corner)}
.include spice/ind.spice
.include spice/div8.spice
.include spice/load.spice
{cells_text}
{open_lines(code)}
vp xosc.gp xosc.gc dc 0 ac 1
vn xosc.gn xosc.gc dc 0 ac 0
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


def rational(z, values, tolerance=1e-9, most=12):
    """AAA rational approximation: support points, their values and weights of the barycentric form
    r(z) = sum(w f / (z - z_k)) / sum(w / (z - z_k)), grown until it meets the samples within
    tolerance (relative to the largest sample)."""
    chosen = []
    approximation = np.full(len(z), np.mean(values))
    for _ in range(most):
        chosen.append(int(np.argmax(np.abs(values - approximation))))
        support, at_support = z[chosen], values[chosen]
        rest = np.setdiff1d(np.arange(len(z)), chosen)
        cauchy = 1 / (z[rest, None] - support[None, :])
        loewner = (values[rest, None] - at_support[None, :]) * cauchy
        weights = np.linalg.svd(loewner, full_matrices=False)[2][-1].conj()
        approximation = values.copy()
        approximation[rest] = (cauchy @ (weights * at_support)) / (cauchy @ weights)
        if np.max(np.abs(values - approximation)) <= tolerance * np.max(np.abs(values)):
            break
    return support, at_support, weights


def rational_zeros(support, at_support, weights):
    """Zeros of the barycentric form, from its arrowhead pencil."""
    size = len(support) + 1
    arrow = np.zeros((size, size), complex)
    arrow[0, 1:] = weights * at_support
    arrow[1:, 0] = 1
    arrow[1:, 1:] = np.diag(support)
    identity = np.eye(size, dtype=complex)
    identity[0, 0] = 0
    found = scipy.linalg.eigvals(arrow, identity)
    return found[np.isfinite(found)]


def pole(ntw, l_gate=L_GATE, q=Q_IND):
    """The oscillation's pole: frequency and envelope growth rate of the closed gate tank.

    The core's negative conductance changes fast with frequency, so the pole sits well below the
    frequency where the susceptance crosses zero. The closed tank's admittance along the jw axis,
    core plus the gate inductor's exact 1 / (r + s L), is fitted by a rational function of s, which
    continues it off the axis far better than a polynomial, and the pole is its zero in the swept
    band with the largest real part.
    """
    f = ntw.frequency.f
    scale = 2 * np.pi * 1e9
    s = 2j * np.pi * f
    r_series = 2 * np.pi * F0 * l_gate / q
    total = differential(ntw) + 1 / (r_series + s * l_gate)
    zeros = rational_zeros(*rational(s / scale, total)) * scale
    band = zeros[(zeros.imag >= 2 * np.pi * f[0]) & (zeros.imag <= 2 * np.pi * f[-1])]
    if band.size == 0:
        raise ngspice.SimulationError("the closed gate tank has no zero in the swept band")
    root = band[np.argmax(band.real)]
    return {"f_pole_ghz": root.imag / scale, "growth_per_ns": root.real * 1e-9}


def measure(corner, cells_text, code=8, folder=None, fstart=6e9, fstop=14e9, points=161):
    folder = pathlib.Path(folder or ROOT / "build/sizing" / corner)
    ngspice.run(deck(corner, cells_text, code, fstart, fstop, points), folder, "yparam")
    ntw = network(folder)
    return {**figures(ntw), **pole(ntw)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--sweep", action="store_true", help="pair width and source capacitance")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cells that replace their schematics, such as the extracted core")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        netlist = netlist_text(CELLS, args.netlist)
    except (ngspice.SimulationError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    if args.sweep:
        print("width_um source_ff gneg_ms cgate_ff excess f_ghz")
        for width in (40e-6, 60e-6, 100e-6, 140e-6):
            for source_cap in (100e-15, 200e-15, 400e-15, 600e-15):
                folder = ROOT / "build/sizing/sweep"
                ngspice.run(deck(args.corner, resize(netlist, width, source_cap), args.code,
                                 F0, F0, 1), folder, "yparam")
                y = differential(network(folder))[0]
                cgate = y.imag / (2 * np.pi * F0)
                excess = -y.real / (2 * np.pi * F0 * cgate / Q_IND)
                print(f"{width * 1e6:8.0f} {source_cap * 1e15:9.0f} {-y.real * 1e3:7.3f} "
                      f"{cgate * 1e15:8.2f} {excess:6.2f} {1 / (2 * np.pi * math.sqrt(L_GATE * cgate)) / 1e9:5.2f}")
        return 0
    try:
        result = measure(args.corner, netlist, args.code, folder=args.out)
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
