"""Supply power of each block, and the core's RF power, under the wake bench's stimulus."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

from jelwake import ngspice
from jelwake.measure import MeasureError, crossings, first_crossing, window_mean
from jelwake.raw import RawError, read_raw, vector

ROOT = ngspice.ROOT
TOP = ROOT / "spice/jelwake.spice"
WAKE = ROOT / "benches/wake.sp"
INDUCTOR = ROOT / "spice/ind.spice"
EXTRACTED = ROOT / "build/extracted/core.spice"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCHEMATIC_CELLS = ("bias", "gate", "cml_latch", "cml_latch_fast", "c2c", "det", "cmp", "kick")
NS = 1e-9

# block of every instance that takes vdd
BLOCKS = {
    "xcore": "core",
    "xkick": "core",
    "xld": "core",
    "xbias": "bias",
    "xgate": "gate",
    "xdiv": "divider",
    "xc2c": "c2c",
    "xdet": "detector",
    "xcmp": "comparator",
    "xctrl": "controller",
}
ORDER = ("core", "bias", "gate", "divider", "c2c", "detector", "comparator", "controller")
TANKS = {"xld": "drain", "xlg": "gate"}
DUT = "xdut"
LOAD = "xload"

# the bench runs until shortly after en falls, and measures the burst's last 2 ns
SETTLED = 2 * NS
STOP = 16 * NS
SUM_TOLERANCE_PCT = 1.0
DIVIDE = 8


class BranchError(ValueError):
    pass


def instance_nodes(fields):
    """Nodes of an X line, without its subcircuit name and parameters."""
    positional = [field for field in fields[1:] if "=" not in field]
    return positional[:-1], positional[-1]


def metered_top(text):
    """The top level with every block's vdd pin fed through its own 0 V source vam_BLOCK.

    Returns the text, each ammeter's name as ngspice gives it, and the path of each tank's inductor.
    """
    if re.search(r"^\+", text, re.M):
        raise BranchError("continuation lines in the top level are not handled")
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")}
    parents = {"jelwake": DUT}
    instances = []
    lines = []
    found = set()
    ammeters = {}
    subckt = None
    for line in text.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            subckt = fields[1].lower()
            added = set()
            lines.append(line)
            continue
        if head == ".ends":
            subckt = None
        if subckt is None or not fields or head.startswith(("*", ".")):
            lines.append(line)
            continue
        if not head.startswith("x"):
            if "vdd" in (field.lower() for field in fields[1:]):
                raise BranchError(f"{fields[0]} in {subckt} takes vdd outside a block")
            lines.append(line)
            continue

        nodes, model = instance_nodes(fields)
        instances.append((subckt, head, model.lower()))
        # a level of the hierarchy passes vdd down to the blocks inside it
        if "vdd" not in (node.lower() for node in nodes) or (model.lower() in defined and head not in BLOCKS):
            lines.append(line)
            continue
        block = BLOCKS.get(head)
        if block is None:
            raise BranchError(f"{fields[0]} in {subckt} takes vdd and belongs to no block")
        if head in found:
            raise BranchError(f"{fields[0]} appears twice")
        found.add(head)
        if block not in added:
            added.add(block)
            if block in ammeters:
                raise BranchError(f"block {block} spans two subcircuits")
            ammeters[block] = subckt
            lines.append(f"vam_{block} vdd vdd_{block} 0")
        lines.append(" ".join(f"vdd_{block}" if field.lower() == "vdd" and field in nodes else field
                              for field in fields))

    missing = sorted(set(BLOCKS) - found)
    if missing:
        raise BranchError(f"no instance {', '.join(missing)} with a vdd pin in the top level")

    for _ in range(len(instances)):
        for parent, name, model in instances:
            if model in defined and parent in parents and model not in parents:
                parents[model] = f"{parents[parent]}.{name}"
    paths = {}
    for block, subckt in ammeters.items():
        if subckt not in parents:
            raise BranchError(f"subcircuit {subckt} is not placed under jelwake")
        paths[block] = f"v.{parents[subckt]}.vam_{block}"
    tanks = {}
    for parent, name, model in instances:
        if name in TANKS and parent in parents:
            tanks[TANKS[name]] = f"{parents[parent]}.{name}"
    if sorted(tanks) != sorted(TANKS.values()):
        raise BranchError("the drain and gate inductors are not both in the top level")
    return "\n".join(lines) + "\n", paths, tanks


def absolute_includes(text):
    def replace(match):
        path = pathlib.Path(match.group(2))
        if not path.is_absolute():
            path = ROOT / path
        if not path.is_file():
            raise BranchError(f"{path} is missing: build it first (make netlists ctrl)")
        return f"{match.group(1)}{path}"

    return re.sub(r"^(\.include\s+)(\S+)", replace, text, flags=re.M | re.I)


def inductor_pairs():
    """Each series resistor of the inductor model with the inductor that carries its current."""
    text = INDUCTOR.read_text().lower()
    pairs = []
    for inductor, resistor in (("l1", "r1"), ("l2", "r2")):
        l_nodes = re.search(rf"^{inductor}\s+(\S+)\s+(\S+)", text, re.M)
        r_nodes = re.search(rf"^{resistor}\s+(\S+)\s+(\S+)", text, re.M)
        if not (l_nodes and r_nodes):
            raise BranchError(f"{INDUCTOR}: no {inductor} or {resistor}")
        shared = set(l_nodes.groups()) & set(r_nodes.groups())
        if len(shared) != 1 or len(re.findall(rf"\s{shared.pop()}(\s|$)", text)) != 2:
            raise BranchError(f"{INDUCTOR}: {resistor} is not in series with {inductor} alone")
        pairs.append((inductor, resistor))
    return pairs


def deck(header, cells, top, wake_text, paths, tanks):
    """The wake deck on the metered top level, with ammeters on the load's inputs."""
    body = wake_text.split("\n", 1)[1]
    body, found = re.subn(r"^\.include\s+spice/jelwake\.spice\s*$", f".include {top}", body,
                          flags=re.M | re.I)
    if found != 1:
        raise BranchError(f"{WAKE}: no single '.include spice/jelwake.spice'")
    body = absolute_includes(body)

    # ammeters on the load's inputs
    load = [line for line in body.splitlines() if line.split()[:1] == [LOAD]]
    if len(load) != 1 or load[0].split()[1:3] != ["ckp", "ckn"]:
        raise BranchError(f"{WAKE}: no single '{LOAD} ckp ckn ...' line")
    fields = load[0].split()
    metered = "\n".join(["vam_ckp ckp ckp_load 0", "vam_ckn ckn ckn_load 0",
                         " ".join([LOAD, "ckp_load", "ckn_load"] + fields[3:])])
    body = body.replace(load[0], metered)

    # the wake run up to the tran line, cut after en falls
    parts = re.split(r"^(tran\s+\S+\s+\S+.*)$", body, maxsplit=1, flags=re.M)
    if len(parts) != 3:
        raise BranchError(f"{WAKE}: no tran line")
    control, tran = parts[:2]
    step = tran.split()[1]
    analog = tanks["drain"].rsplit(".", 1)[0]
    lets = ["let idd = -i(vdd)", f"let dp = v({analog}.dp)", f"let dn = v({analog}.dn)",
            "let i_ckp = i(vam_ckp)", "let i_ckn = i(vam_ckn)"]
    names = ["vdd", "idd", "en", "dp", "dn", "ckp", "ckn", "i_ckp", "i_ckn"]
    for block in ORDER:
        lets.append(f"let i_{block} = {paths[block]}#branch")
        names.append(f"i_{block}")
    for tank, path in tanks.items():
        for inductor, resistor in inductor_pairs():
            name = f"{tank}_{resistor}"
            lets.append(f"let i_{name} = l.{path}.{inductor}#branch")
            lets.append(f"let r_{name} = i_{name} * 0 + @r.{path}.{resistor}[resistance]")
            names += [f"i_{name}", f"r_{name}"]
    tail = "\n".join([f"tran {step} {STOP / NS:g}n", *lets, f"write branches.raw {' '.join(names)}", ".endc",
                      ".end", ""])
    if not re.search(r"^\.control", control, re.M | re.I):
        raise BranchError(f"{WAKE}: the tran line is not in a .control block")
    return "\n".join(["jelwake supply power of each block", header, cells, control + tail])


def whole_cycles(time, values, start, stop, multiple=1, least=4):
    """The last whole cycles of values within [start, stop], a multiple of the given count.

    Returns the first and last rising zero crossing and the mean period.
    """
    rising = crossings(time, values, 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    count = max(rising.size - 1, 0)
    count -= count % multiple
    if count < max(least, multiple):
        raise MeasureError(f"{count} whole cycles between {start / NS:.3f} and {stop / NS:.3f} ns, "
                           f"{max(least, multiple)} needed")
    rising = rising[-count - 1:]
    return float(rising[0]), float(rising[-1]), (rising[-1] - rising[0]) / count


def rf_power(time, current, resistance, start, stop):
    """Time-averaged power of the ac part of current in resistance, over [start, stop]."""
    if not np.all(np.isfinite(resistance)) or np.ptp(resistance) > 1e-9 * np.max(np.abs(resistance)):
        raise MeasureError("resistance is not a constant")
    value = float(resistance[0])
    if value <= 0:
        raise MeasureError(f"resistance {value:.4g} ohm is not positive")
    mean = window_mean(time, current, start, stop)
    return value * window_mean(time, (current - mean) ** 2, start, stop)


def figures(raw):
    time = vector(raw, "time")
    supply = float(np.median(vector(raw, "vdd")))
    en = vector(raw, "en")
    t_on = first_crossing(time, en, supply / 2, "rise", what="en")
    t_off = first_crossing(time, en, supply / 2, "fall", after=t_on, what="en")
    if t_off - SETTLED < t_on:
        raise MeasureError(f"en is high for {(t_off - t_on) / NS:.3f} ns, under the {SETTLED / NS:g} ns window")

    # dc power over whole cycles of the divided clock, so the blocks on clkdiv are averaged right
    start, stop, period = whole_cycles(time, vector(raw, "dp") - vector(raw, "dn"), t_off - SETTLED, t_off,
                                       DIVIDE)
    total = window_mean(time, vector(raw, "vdd") * vector(raw, "idd"), start, stop)
    if total <= 0:
        raise MeasureError(f"supply power {total * 1e3:.4g} mW is not positive")
    result = {"p_total_mw": total * 1e3}
    branches = 0.0
    for block in ORDER:
        power = window_mean(time, vector(raw, "vdd") * vector(raw, f"i_{block}"), start, stop)
        result[f"p_{block}_mw"] = power * 1e3
        branches += power
    result["p_branches_mw"] = branches * 1e3
    result["branch_error_pct"] = 100 * (branches - total) / total
    if abs(result["branch_error_pct"]) > SUM_TOLERANCE_PCT:
        raise MeasureError(f"the branches sum to {branches * 1e3:.4g} mW against {total * 1e3:.4g} mW "
                           f"from the supply, more than {SUM_TOLERANCE_PCT:g}% apart")

    # rf power in the tanks' series resistors
    tank_power = 0.0
    for tank in TANKS.values():
        power = 0.0
        for _, resistor in inductor_pairs():
            name = f"{tank}_{resistor}"
            power += rf_power(time, vector(raw, f"i_{name}"), vector(raw, f"r_{name}"), start, stop)
        result[f"p_rf_{tank}_mw"] = power * 1e3
        tank_power += power
    result["p_rf_tank_mw"] = tank_power * 1e3
    result["efficiency_tank_pct"] = 100 * tank_power / total

    # clock power into the next stage's inputs, over whole cycles of the gated clock
    clock = vector(raw, "ckp") - vector(raw, "ckn")
    clock_start, clock_stop, _ = whole_cycles(time, clock, t_off - SETTLED, t_off)
    delivered = vector(raw, "ckp") * vector(raw, "i_ckp") + vector(raw, "ckn") * vector(raw, "i_ckn")
    load = window_mean(time, delivered, clock_start, clock_stop)
    result["p_clock_load_uw"] = load * 1e6
    result["efficiency_clock_pct"] = 100 * load / total

    result["frequency_ghz"] = 1 / period / 1e9
    result["window_start_ns"] = start / NS
    result["window_stop_ns"] = stop / NS
    return result


def netlist_text(path):
    """The cells: a netlist signoff wrote, or the extracted core with the schematic cells."""
    if path is not None:
        path = pathlib.Path(path)
        if not path.is_file():
            raise BranchError(f"{path} is missing")
        return path.read_text()
    if not EXTRACTED.is_file():
        raise BranchError(f"{EXTRACTED} is missing: run signoff extract signoff/jelwake.toml core")
    try:
        schematic = ngspice.cells(SCHEMATIC_CELLS)
    except ngspice.SimulationError as error:
        raise BranchError(str(error)) from None
    return "\n".join([EXTRACTED.read_text(), schematic])


def run(corner, folder, netlist=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top, paths, tanks = metered_top(TOP.read_text())
    (folder / "jelwake_metered.spice").write_text(absolute_includes(top))

    cells = netlist_text(netlist)
    if not re.search(r"^\.subckt\s+core\s", cells, re.M | re.I):
        raise BranchError("the cells hold no core")
    (folder / "cells.spice").write_text(cells)
    includes = [f".include {folder.resolve() / 'cells.spice'}"]
    if not re.search(r"^\.subckt\s+sg13g2_", cells, re.M | re.I):
        includes.append(f".include {pathlib.Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / KIT_CELLS}")

    text = deck(ngspice.header(corner), "\n".join(includes), (folder / "jelwake_metered.spice").resolve(),
                WAKE.read_text(), paths, tanks)
    ngspice.run(text, folder, "branches")
    return folder / "branches.raw"


def number(value):
    return np.format_float_positional(value, precision=5, unique=False, fractional=False, trim="-")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jelwake.branches", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/branches/CORNER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cells netlist (default the extracted core and the schematic cells)")
    parser.add_argument("--raw", help="measure this raw file and run nothing")
    args = parser.parse_args(argv)

    try:
        if args.raw:
            path = args.raw
        else:
            path = run(args.corner, args.out or ROOT / "build/branches" / args.corner, args.netlist)
        result = figures(read_raw(path))
    except (BranchError, RawError, MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"jelwake.branches: {error}", file=sys.stderr)
        return 1
    garbled = [name for name, value in result.items() if not np.isfinite(value)]
    if garbled:
        print(f"jelwake.branches: {', '.join(garbled)} not finite", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
