#!/usr/bin/env python3
"""Write a gate-level Verilog netlist from Yosys as a SPICE subcircuit of the kit's standard cells."""

import argparse
import os
import re
import sys

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"1": "vdd", "0": "vss"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<punct>[()\[\]{};,.:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0
        self.widths = {}

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None, kind=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"netlist ends early, expected {expected or kind}")
        token_kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        if kind is not None and token_kind != kind:
            raise NetlistError(f"expected a {kind}, found {value!r}")
        self.index += 1
        return value

    def number(self):
        return int(self.take(kind="number"))

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def reference(self):
        """A net bit, or a constant as ('const', value)."""
        kind, value = self.tokens[self.index] if self.index < len(self.tokens) else (None, None)
        if kind == "number":
            self.index += 1
            digits = value.split("'")
            if len(digits) != 2 or digits[0] not in ("", "1") or digits[1][1:] not in CONSTANTS:
                raise NetlistError(f"constant {value!r} is not a single 0 or 1")
            return ("const", digits[1][1:])
        name = self.take(kind="name")
        if name not in self.widths:
            raise NetlistError(f"net {name} is not declared")
        if self.peek() != "[":
            if self.widths[name] is not None:
                raise NetlistError(f"net {name} is a bus, connect one bit")
            return name
        self.take("[")
        bit = self.number()
        self.take("]")
        if self.widths[name] is None:
            raise NetlistError(f"net {name} has no bit {bit}")
        return bit_key(name, bit)


def bit_key(name, bit):
    # a NUL keeps a bus bit apart from an escaped name that contains brackets
    return f"{name}\0{bit}"


def parse_netlist(text):
    parser = Parser(tokenize(text))
    parser.take("module")
    module = parser.take(kind="name")
    parser.take("(")
    header = []
    while parser.peek() != ")":
        header.append(parser.take(kind="name"))
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    widths = parser.widths
    directions = {}
    aliases = []
    instances = []
    while parser.peek() != "endmodule":
        word = parser.take(kind="name")
        if word in ("input", "output", "inout", "wire"):
            bits = parser.range()
            while True:
                name = parser.take(kind="name")
                widths[name] = bits
                if word != "wire":
                    directions[name] = word
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif word == "assign":
            left = parser.reference()
            parser.take("=")
            right = parser.reference()
            parser.take(";")
            aliases.append((left, right))
        else:
            name = parser.take(kind="name")
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                if parser.peek() != ".":
                    raise NetlistError(f"instance {name}: pins must be connected by name")
                parser.take(".")
                pin = parser.take(kind="name")
                parser.take("(")
                if parser.peek() == ")":
                    raise NetlistError(f"instance {name}: pin {pin} is unconnected")
                if pin in pins:
                    raise NetlistError(f"instance {name}: pin {pin} is connected twice")
                pins[pin] = parser.reference()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((word, name, pins))
    parser.take("endmodule")
    if parser.peek() is not None:
        raise NetlistError(f"text after endmodule: {parser.peek()!r}")

    ports = []
    for name in header:
        if name not in directions:
            raise NetlistError(f"port {name} has no direction")
        if widths[name] is None:
            ports.append(name)
        else:
            high, low = widths[name]
            step = 1 if high >= low else -1
            ports.extend(bit_key(name, bit) for bit in range(high, low - step, -step))
    return module, ports, aliases, instances


def read_kit_cells(path):
    cells = {}
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def node_names(ports, aliases):
    """Join aliased nets and give each joined net one SPICE node name."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        if isinstance(left, tuple):
            raise NetlistError("assign to a constant")
        parent[find(left)] = find(right)

    port_set = set(ports)
    groups = {}
    for net in list(parent):
        groups.setdefault(find(net), []).append(net)

    names = {}
    for root, members in groups.items():
        constant = [m for m in members if isinstance(m, tuple)]
        in_ports = [m for m in members if m in port_set]
        if constant and in_ports:
            raise NetlistError(f"port {in_ports[0]} is tied to a constant, add a tie cell")
        if len(in_ports) > 1:
            raise NetlistError(f"ports {' and '.join(in_ports)} are one net, add a buffer")
        if constant:
            node = CONSTANTS[constant[0][1]]
        elif in_ports:
            node = in_ports[0]
        else:
            public = sorted(m for m in members if not m.startswith("_"))
            node = public[0] if public else sorted(members)[0]
        for member in members:
            names[member] = node
    return names


def spice_name(net, used):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    if not name[:1].isalpha():
        name = "n" + name
    candidate = name
    suffix = 1
    while candidate.lower() in used:
        candidate = f"{name}_{suffix}"
        suffix += 1
    used.add(candidate.lower())
    return candidate


def convert(netlist_text, kit_cells):
    module, ports, aliases, instances = parse_netlist(netlist_text)
    names = node_names(ports, aliases)

    used = {"vdd", "vss", "0"}
    nodes = {"vdd": "vdd", "vss": "vss"}
    for port in ports:
        if spice_name(port, set()) in used:
            raise NetlistError(f"port {port} clashes with a supply or another port")
        nodes[port] = spice_name(port, used)

    def node(net):
        if isinstance(net, tuple):
            return CONSTANTS[net[1]]
        joined = names.get(net, net)
        if joined not in nodes:
            nodes[joined] = spice_name(joined, used)
        return nodes[joined]

    lines = [f".subckt {module} {' '.join(nodes[p] for p in ports)} vdd vss"]
    instance_names = set()
    for cell, name, pins in instances:
        if cell not in kit_cells:
            raise NetlistError(f"instance {name}: cell {cell} is not in the kit's netlist")
        order = kit_cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(sorted(unknown))}")
        connected = []
        for pin in order:
            if pin in SUPPLY_PINS:
                connected.append(SUPPLY_PINS[pin])
            elif pin in pins:
                connected.append(node(pins[pin]))
            else:
                raise NetlistError(f"instance {name}: pin {pin} of {cell} is unconnected")
        label = spice_name("X" + name, instance_names)
        lines.append(f"{label} {' '.join(connected)} {cell}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", help="the kit's standard-cell SPICE netlist (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    cells_path = args.cells
    if cells_path is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --cells is not given")
        cells_path = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        spice = convert(text, read_kit_cells(cells_path))
    except (OSError, NetlistError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {os.path.basename(args.netlist)} on the kit's standard cells\n")
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
