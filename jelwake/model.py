"""Start-up model of the core, checked against a transistor start-up at the same corner.

The gate tank is a parallel RLC whose conductance is the tank loss less the core's negative
conductance, both read from the core's Y-parameters. Its small-signal growth rate s is the real part
of the closed tank's pole (jelwake.sizing.pole), which is (G_neg - G_tank) / (2 C) where the negative
conductance does not change with frequency. The envelope follows

    dA/dt = s A (1 - (A / A_f)^2)

which grows as exp(s t) from the imbalance A_0 and saturates at the final amplitude A_f:

    A(t) = A_f / sqrt(1 + ((A_f / A_0)^2 - 1) exp(-2 s t))

so the envelope reaches a share k of A_f after

    t_k = ln(((A_f / A_0)^2 - 1) / (1 / k^2 - 1)) / (2 s)
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from jelwake import measure, ngspice, sizing
from jelwake.raw import read_raw, vector

NS = 1e-9
KICK_END = 1.45 * NS
START = 100e-6
SHARE = 0.5
CELLS = sizing.CELLS


class ModelError(RuntimeError):
    pass


def envelope(time, rate, start, final):
    return final / np.sqrt(1 + ((final / start) ** 2 - 1) * np.exp(-2 * rate * time))


def time_to_share(rate, start, final, share=0.9):
    if not 0 < start < share * final:
        raise ModelError(f"start amplitude {start:.3g} V is not below {share:.0%} of the final {final:.3g} V")
    return math.log(((final / start) ** 2 - 1) / (1 / share ** 2 - 1)) / (2 * rate)


def transistor_deck(header, netlist):
    root = ngspice.ROOT
    return f"""biased core start-up from a small imbalance
{header}
.include {netlist}
.include {root}/spice/ind.spice
.include {root}/spice/div8.spice
.include {root}/spice/load.spice
.include {root}/spice/jelwake.spice
vdd vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
ven en_src 0 pwl(0 0 0.1n 0 0.13n {{vdd}})
ren en_src bias_en 200
rrel release 0 1k
vt3 t3 0 {{vdd}}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 t3 trim3 1k
xosc bias_en bias_en release trim0 trim1 trim2 trim3 ckp ckn ready clkdiv amp_ok pon vdd 0 jelwake_analog
xload ckp ckn vdd_load 0 load
* a small kick once the bias has settled, in case nothing else unbalances the core
ikick 0 xosc.gp pwl(0 0 1.2n 0 1.25n 0.1u 1.44n 0.1u {KICK_END * 1e9:.2f}n 0)
.options method=gear reltol=1e-4
.control
tran 2p 7n
let dp = v(xosc.dp)
let dn = v(xosc.dn)
let gate = v(xosc.gp) - v(xosc.gn)
write startup.raw dp dn gate
.endc
.end
"""


def transistor_startup(folder, share_of_final=SHARE):
    """Final gate amplitude and the time from 100 uV to a share of it, from the raw file.

    The start is where the gate envelope passes 100 uV, interpolated on its logarithm, so the
    figure does not depend on what gave the imbalance. The end is half the final amplitude: past
    it the amplitude creeps for some nanoseconds while the divider and the gate start loading the
    drains, which is not start-up.
    """
    raw = read_raw(folder / "startup.raw")
    time = vector(raw, "time")
    half = measure.half_cycles(time, vector(raw, "gate"))
    peaks = np.column_stack((half.peak_time, half.peak))
    if len(peaks) < 20:
        raise ModelError("the transistor run has too few gate cycles")
    final = float(np.median(peaks[peaks[:, 0] > time[-1] - 1.0 * NS][:, 1]))
    over = np.flatnonzero(peaks[:, 1] >= START)
    if over.size == 0 or over[0] == 0:
        raise ModelError("the gate envelope does not pass 100 uV from below")
    low, high = peaks[over[0] - 1], peaks[over[0]]
    share = math.log(START / low[1]) / math.log(high[1] / low[1])
    t_start = low[0] + share * (high[0] - low[0])
    below = np.flatnonzero(peaks[:, 1] < share_of_final * final)
    if below[-1] + 1 >= len(peaks):
        raise ModelError("the gate envelope does not settle above the share of its final value")
    low, high = peaks[below[-1]], peaks[below[-1] + 1]
    share = (share_of_final * final - low[1]) / (high[1] - low[1])
    t_end = low[0] + share * (high[0] - low[0])
    return final, t_end - t_start


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up model against transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out or ngspice.ROOT / "build/model" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_NETLIST"):
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    else:
        netlist = folder / "cells.spice"
        netlist.write_text(ngspice.cells(CELLS))
    header = ngspice.header(args.corner)
    try:
        tank = sizing.measure(args.corner, netlist.read_text(), 8, folder=folder / "yparam")
        ngspice.run(transistor_deck(header, netlist), folder, "startup")
        final, t_transistor = transistor_startup(folder)
        rate = tank["growth_per_ns"] / NS
        if rate <= 0:
            raise ModelError(f"the core's pole does not grow ({tank['growth_per_ns']:.3g} per ns)")
        t_model = time_to_share(rate, START, final, SHARE)
    except (ngspice.SimulationError, ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"f_pole_ghz = {tank['f_pole_ghz']:.4f}")
    print(f"excess = {tank['excess']:.4f}")
    print(f"growth_tau_ns = {1 / rate / NS:.4f}")
    print(f"tstart_model_ns = {t_model / NS:.4f}")
    print(f"tstart_ns = {t_transistor / NS:.4f}")
    print(f"startup_error_pct = {100 * abs(t_model - t_transistor) / t_transistor:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
