"""Block benches that give the start-up model its parameters, and the model against transistors.

Every run is at the corner that the bench is given, on the cells that it is given (the extracted
core under signoff). The parameters go to params.json in the run folder, which jelwake.model reads.
"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import sys

import numpy as np

from jelwake import measure, model, ngspice, sizing
from jelwake.raw import RawError, read_raw, vector

NS = 1e-9
BITS = (1, 2, 4, 8)
DEFAULT_CODE = 8
TARGET = 10e9

# describing function: differential gate amplitudes (V peak), each held for STEP
AMPLITUDES = (0.002, 0.05, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.25, 1.5)
STEP = 0.5 * NS
DRIVE_SPAN = 1.08
RAMP = 0.1 * NS
WINDOW_CYCLES = 3
SHARE = 0.5

# transistor start-up: kick and stop
KICK = (0.05 * NS, 0.1 * NS, 0.29 * NS, 0.3 * NS)
TRANSISTOR_STOP = 5 * NS

# noise: the gate port's current at the oscillation frequency and at low offsets for its flicker corner
LOW_START = 1e3
LOW_STOP = 1e9

BOLTZMANN = model.BOLTZMANN


def includes(header, netlist):
    return f"""{header}
.include {netlist}
.include {ngspice.ROOT}/spice/ind.spice
.include {ngspice.ROOT}/spice/div8.spice
.include {ngspice.ROOT}/spice/load.spice
"""


def describing_deck(header, netlist, frequency):
    """The gates driven differentially at a stepped amplitude: the core's large-signal admittance."""
    points = ["0 0"]
    for index, amplitude in enumerate(AMPLITUDES):
        start = index * STEP
        points.append(f"{(start + RAMP) / NS:.4f}n {amplitude:g}")
        points.append(f"{(start + STEP) / NS:.4f}n {amplitude:g}")
    stop = len(AMPLITUDES) * STEP
    return f"""core driven at its gates, stepped amplitude
{includes(header, netlist)}
{sizing.open_lines(DEFAULT_CODE, "10p")}
* drive: an amplitude staircase times a sine, split evenly about the centre tap; 10 pF holds the
* centre tap, because a transient with 1 F there stops at its first step
vamp amp 0 pwl({' '.join(points)})
bdrive drive 0 v = v(amp) * sin(2 * pi * {frequency:.6g} * time)
ep xosc.gp xosc.gc drive 0 0.5
en xosc.gn xosc.gc drive 0 -0.5
.options method=gear reltol=1e-4
.control
tran 1p {stop / NS:.4f}n
let vd = v(xosc.gp) - v(xosc.gn)
let id = (i(en) - i(ep)) / 2
write drive.raw vd id
.endc
.end
"""


def noise_deck(header, netlist, sweep, name):
    """Short-circuit current noise of the gate port, every block biased as in operation.

    The port's differential current (igp - ign) / 2 is read by a current-controlled source, which
    makes no noise, so v(inoise) is in A. KLU is not used, because it breaks .noise. One analysis a
    deck, so that its spectrum is plot noise1.
    """
    return f"""gate port current noise
{includes(header, netlist)}
{sizing.open_lines(DEFAULT_CODE)}
vp xosc.gp xosc.gc dc 0 ac 1
vn xosc.gn xosc.gc dc 0
hsense inoise 0 poly(2) vp vn 0 -0.5 0.5
.control
noise v(inoise) vp {sweep}
setplot noise1
let density = onoise_spectrum
wrdata {name}.txt density
.endc
.end
"""


def resistor_noise_deck(header):
    """One rppd resistor of the bias's kind: its .noise must reach 4kTR."""
    return f"""rppd noise check
{header}
ib 0 n dc 1u ac 1
xr n 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
.control
op
let r = v(n) / 1u
wrdata resistor_dc.txt r
noise v(n) ib lin 1 1e6 1e6
setplot noise1
let density = onoise_spectrum
wrdata resistor_noise.txt density
.endc
.end
"""


def transistor_deck(header, netlist):
    """The closed core from its operating point with every block biased, kicked once."""
    return f"""biased core start-up from a small imbalance
{includes(header, netlist)}
.include {ngspice.ROOT}/spice/jelwake.spice
vdd vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
ven bias_en 0 {{vdd}}
rrel release 0 1k
vt3 t3 0 {{vdd}}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 t3 trim3 1k
xosc bias_en bias_en release trim0 trim1 trim2 trim3 ckp ckn ready clkdiv amp_ok pon vdd 0 jelwake_analog
xload ckp ckn vdd_load 0 load
* the tran starts from the balanced operating point; the kick leaves about 100 uV between the gates
ikick 0 xosc.gp pwl(0 0 {KICK[0] / NS:g}n 0 {KICK[1] / NS:g}n 0.1u {KICK[2] / NS:g}n 0.1u {KICK[3] / NS:g}n 0)
.options method=gear reltol=1e-4
.control
tran 2p {TRANSISTOR_STOP / NS:g}n
let gate = v(xosc.gp) - v(xosc.gn)
write startup.raw gate
.endc
.end
"""


# measurements

class BenchError(RuntimeError):
    pass


def admittance(time, voltage, current, frequency, stop, cycles=WINDOW_CYCLES, points=200):
    """Fundamental current over fundamental voltage in the whole cycles that end at stop."""
    start = stop - cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"window {start / NS:.3f} to {stop / NS:.3f} ns lies outside the run")
    grid = np.linspace(start, stop, cycles * points, endpoint=False)
    turn = np.exp(-2j * np.pi * frequency * grid)
    v = np.mean(np.interp(grid, time, voltage) * turn)
    if abs(v) < 1e-9:
        raise BenchError(f"no drive at {frequency / 1e9:.3f} GHz in the window ending {stop / NS:.3f} ns")
    return complex(np.mean(np.interp(grid, time, current) * turn) / v)


def describing(folder, frequency):
    """Conductance and capacitance of the core at each driven amplitude, from drive.raw."""
    raw = read_raw(pathlib.Path(folder) / "drive.raw")
    time, voltage, current = vector(raw, "time"), vector(raw, "vd"), vector(raw, "id")
    g, c = [], []
    for index, amplitude in enumerate(AMPLITUDES):
        y = admittance(time, voltage, current, frequency, (index + 1) * STEP)
        g.append(y.real)
        c.append(y.imag / (2 * np.pi * frequency))
    return np.array(g), np.array(c)


def spectrum(path):
    """Frequency and density columns of a wrdata file of one vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] == 0 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected two finite columns, got shape {table.shape}")
    return table[:, 0], table[:, 1]


def resistor_noise_ratio(folder, temperature):
    """Output noise of the rppd check over 4kTR: near 1 where the kit's resistors make noise."""
    _, resistance = spectrum(pathlib.Path(folder) / "resistor_dc.txt")
    _, density = spectrum(pathlib.Path(folder) / "resistor_noise.txt")
    if resistance[0] <= 0:
        raise BenchError(f"rppd check resistance {resistance[0]:.4g} ohm")
    return float(density[0] ** 2 / (4 * BOLTZMANN * (temperature + model.CELSIUS) * resistance[0]))


def transistor_startup(folder, share=SHARE):
    """Final gate amplitude and the time from 100 uV to a share of it, from startup.raw.

    The start is where the gate envelope passes 100 uV, interpolated on its logarithm; the end is
    where it passes the share of its final value, the median of the last nanosecond's peaks.
    """
    raw = read_raw(pathlib.Path(folder) / "startup.raw")
    time = vector(raw, "time")
    half = measure.half_cycles(time, vector(raw, "gate"))
    peaks = np.column_stack((half.peak_time, half.peak))
    if len(peaks) < 20:
        raise BenchError("the transistor run has too few gate cycles")
    final = float(np.median(peaks[peaks[:, 0] > time[-1] - 1.0 * NS][:, 1]))
    over = np.flatnonzero(peaks[:, 1] >= model.START)
    if over.size == 0 or over[0] == 0:
        raise BenchError("the gate envelope does not pass 100 uV from below")
    low, high = peaks[over[0] - 1], peaks[over[0]]
    t_start = low[0] + math.log(model.START / low[1]) / math.log(high[1] / low[1]) * (high[0] - low[0])
    below = np.flatnonzero(peaks[:, 1] < share * final)
    if below[-1] + 1 >= len(peaks):
        raise BenchError("the gate envelope does not settle above the share of its final value")
    low, high = peaks[below[-1]], peaks[below[-1] + 1]
    t_end = low[0] + (share * final - low[1]) / (high[1] - low[1]) * (high[0] - low[0])
    return final, t_start, t_end - t_start, peaks


# block benches

def bank_bits(corner, cells_text, frequency, folder):
    """Capacitance that each trim bit adds across the gates, from one-point Y runs at codes 0 and 2^k."""
    def capacitance(code):
        where = folder / f"code{code:02d}"
        ngspice.run(sizing.deck(corner, cells_text, code, frequency, frequency, 1), where, "yparam")
        return sizing.differential(sizing.network(where))[0].imag / (2 * np.pi * frequency)

    base = capacitance(0)
    return [capacitance(1 << bit) - base for bit in range(4)]


def parameters(corner, header, netlist, folder, jobs=3):
    """Run the block benches and the transistor start-up; returns (params, transistor figures)."""
    cells_text = netlist.read_text()
    temperature = float(ngspice.corner(corner)["temp"])

    ngspice.run(resistor_noise_deck(header), folder / "resistor", "resistor")
    ratio = resistor_noise_ratio(folder / "resistor", temperature)
    if not 0.5 < ratio < 2:
        raise BenchError(f"rppd makes {ratio:.3g} of 4kTR in .noise, so the noise figures cannot be trusted")

    tank = sizing.measure(corner, cells_text, DEFAULT_CODE, folder=folder / "yparam")
    f_pole = tank["f_pole_ghz"] * 1e9
    bits = bank_bits(corner, cells_text, f_pole, folder / "bank")
    ngspice.run(noise_deck(header, netlist, f"lin 1 {f_pole:.6g} {f_pole:.6g}", "noise"),
                folder / "noise", "noise")
    _, density = spectrum(folder / "noise" / "noise.txt")

    drives = (f_pole, DRIVE_SPAN * f_pole)
    runs = [(describing_deck(header, netlist, f), folder / f"drive{k}", "drive") for k, f in enumerate(drives)]
    runs.append((transistor_deck(header, netlist), folder / "startup", "startup"))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda run: ngspice.run(*run), runs))
    described = [describing(folder / f"drive{k}", f) for k, f in enumerate(drives)]

    params = {
        "corner": corner,
        "pole": {"f_ghz": tank["f_pole_ghz"], "growth_per_ns": tank["growth_per_ns"]},
        "tank": {"l_gate_nh": sizing.L_GATE * 1e9,
                 "r_gate_ohm": 2 * np.pi * sizing.F0 * sizing.L_GATE / sizing.Q_IND,
                 "excess_small_signal": tank["excess"]},
        "describing": {"frequency_ghz": [f / 1e9 for f in drives],
                       "amplitude_v": list(AMPLITUDES),
                       "g_ms": [list(g * 1e3) for g, _ in described],
                       "c_ff": [list(c * 1e15) for _, c in described]},
        "bank": {"bit_ff": [c * 1e15 for c in bits]},
        "noise": {"frequency_ghz": f_pole / 1e9, "current_a2hz": float(density[0] ** 2),
                  "temperature_c": temperature, "rppd_noise_ratio": ratio},
    }
    final, start, t_transistor, peaks = transistor_startup(folder / "startup")
    return params, {"final_v": final, "start": start, "tstart": t_transistor, "peaks": peaks}


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up model from block benches, against transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cells that replace their schematics, such as the extracted core")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out or ngspice.ROOT / "build/model" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        netlist = folder / "cells.spice"
        netlist.write_text(sizing.netlist_text(sizing.CELLS, args.netlist))
        header = ngspice.header(args.corner)
        params, transistor = parameters(args.corner, header, netlist, folder)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

        loaded = model.load(folder / "params.json")
        final, f_final = model.final_amplitude(loaded)
        t_model = model.time_to_share(loaded, SHARE)
        found = model.frequencies(loaded)
        steps = model.steps_pct(found)
        offsets = np.logspace(5, 8, 13)
        noise, leeson = model.leeson(loaded, offsets)
        pn_1mhz = float(model.leeson(loaded, [1e6])[0][0])
    except (ngspice.SimulationError, BenchError, model.ModelError, measure.MeasureError, RawError,
            OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    peaks = transistor["peaks"]
    curves = {
        "corner": args.corner,
        "codes_ghz": list(found / 1e9),
        "transistor_peaks": {"time_ns": list(peaks[:, 0] / NS), "gate_v": list(peaks[:, 1])},
        "phase_noise": {"offset_hz": list(offsets), "dbc_hz": list(noise)},
    }
    since = np.linspace(0, 3 * NS, 301)
    curves["model_envelope"] = {"time_ns": list((transistor["start"] + since) / NS),
                                "gate_v": list(model.envelope(loaded, since))}
    (folder / "curves.json").write_text(json.dumps(curves) + "\n")

    print(f"f_pole_ghz = {params['pole']['f_ghz']:.4f}")
    print(f"excess = {params['tank']['excess_small_signal']:.4f}")
    print(f"growth_tau_ns = {1 / loaded['growth'] / NS:.4f}")
    print(f"final_gate_model_v = {final:.4f}")
    print(f"final_gate_v = {transistor['final_v']:.4f}")
    print(f"f_final_model_ghz = {f_final / 1e9:.4f}")
    print(f"tstart_model_ns = {t_model / NS:.4f}")
    print(f"tstart_ns = {transistor['tstart'] / NS:.4f}")
    print(f"startup_error_pct = {100 * abs(t_model - transistor['tstart']) / transistor['tstart']:.3f}")
    print(f"f_code0_ghz = {found[0] / 1e9:.4f}")
    print(f"f_code8_ghz = {found[model.DEFAULT_CODE] / 1e9:.4f}")
    print(f"code8_offset_pct = {100 * (found[model.DEFAULT_CODE] / TARGET - 1):.4f}")
    print(f"f_code15_ghz = {found[-1] / 1e9:.4f}")
    print(f"step_max_pct = {np.max(np.abs(steps)):.4f}")
    print(f"step_min_pct = {np.min(steps):.4f}")
    print(f"rppd_noise_ratio = {params['noise']['rppd_noise_ratio']:.4f}")
    print(f"noise_current_pa = {math.sqrt(params['noise']['current_a2hz']) * 1e12:.4f}")
    print(f"q_loaded = {leeson['q_loaded']:.3f}")
    print(f"p_osc_uw = {leeson['p_osc'] * 1e6:.2f}")
    print(f"noise_factor = {leeson['noise_factor']:.3f}")
    print(f"pn_1mhz_dbc = {pn_1mhz:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
