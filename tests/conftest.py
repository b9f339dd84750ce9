import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def kind_of(name):
    if name in ("time", "frequency"):
        return name
    if name.startswith("v("):
        return "voltage"
    if name.startswith("i("):
        return "current"
    return "notype"


def write_raw(path, vectors, binary=True):
    """Write vectors the way ngspice's write command lays them out."""
    names = list(vectors)
    table = np.array([np.asarray(vectors[name]) for name in names]).T
    complex_data = np.iscomplexobj(table)
    lines = [
        "Title: jelwake test data",
        "Plotname: AC Analysis" if complex_data else "Plotname: Transient Analysis",
        "Flags: complex" if complex_data else "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind_of(name)}" for index, name in enumerate(names)]

    if binary:
        lines.append("Binary:")
        body = np.ascontiguousarray(table, dtype="<c16" if complex_data else "<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for point, row in enumerate(table):
            cells = [f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}" for value in row]
            rows.append(f" {point}\t" + "\n\t".join(cells) + "\n")
        body = "\n".join(rows).encode()
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + body)
    return Path(path)


@pytest.fixture
def raw_file(tmp_path):
    def make(name, vectors, binary=True):
        return write_raw(tmp_path / name, vectors, binary)

    return make


def printed_figures(out):
    """The 'name = value' lines that a post script prints; any other line fails the test."""
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures
