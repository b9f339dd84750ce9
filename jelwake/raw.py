import os

import numpy as np


class RawError(ValueError):
    pass


class RawData(dict):
    """Vectors of one ngspice plot by lower-case name, with the plot's header facts."""

    def __init__(self, path, plotname, flags, kinds):
        super().__init__()
        self.path = path
        self.plotname = plotname
        self.flags = flags
        self.kinds = kinds


REQUIRED = ("no. variables", "no. points")
NEXT_PLOT = (b"Title:", b"Plotname:")


def read_raw(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawError(f"{path}: raw file not found")
    with open(path, "rb") as stream:
        content = stream.read()
    if not content.strip():
        raise RawError(f"{path}: raw file is empty")

    header, names, kinds, data_kind, offset = _read_header(path, content)
    count = len(names)
    points = header["no. points"]
    complex_data = "complex" in header.get("flags", "").lower()

    if data_kind == "binary":
        table = _binary_table(path, content[offset:], points, count, complex_data)
    else:
        table = _ascii_table(path, content[offset:], points, count, complex_data)

    raw = RawData(path, header.get("plotname", ""), header.get("flags", ""), dict(zip(names, kinds)))
    for index, name in enumerate(names):
        column = np.ascontiguousarray(table[:, index])
        if not np.all(np.isfinite(column)):
            raise RawError(f"{path}: vector {name} holds NaN or infinite values")
        raw[name] = column

    scale = names[0]
    if scale == "time" and np.any(np.diff(raw[scale]) < 0):
        raise RawError(f"{path}: time is not monotonic")
    return raw


def vector(raw, name):
    """Look a vector up by its plain name, or as ngspice wraps it, v(name) or i(name)."""
    name = name.lower()
    for key in (name, f"v({name})", f"i({name})"):
        if key in raw:
            return raw[key]
    raise RawError(f"{raw.path}: vector {name} is missing")


def plain_name(name):
    if len(name) > 3 and name[1] == "(" and name[0] in "vi" and name.endswith(")"):
        return name[2:-1]
    return name


def _read_header(path, content):
    header = {}
    names = []
    kinds = []
    position = 0
    in_variables = False
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without Binary: or Values:")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        # variable list
        if in_variables and line[:1] in (" ", "\t") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise RawError(f"{path}: garbled variable line '{line.strip()}'")
            name = fields[1].lower()
            if name in names:
                raise RawError(f"{path}: vector {name} appears twice")
            names.append(name)
            kinds.append(fields[2].lower())
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            if line.strip():
                raise RawError(f"{path}: garbled header line '{line.strip()}'")
            continue
        if key == "variables":
            if "no. variables" not in header:
                raise RawError(f"{path}: Variables: comes before No. Variables")
            in_variables = True
            header["variables"] = True
            continue
        if key in ("binary", "values"):
            data_kind = key if key == "binary" else "ascii"
            break
        if key in REQUIRED:
            try:
                header[key] = int(value.strip())
            except ValueError:
                raise RawError(f"{path}: garbled header line '{line.strip()}'") from None
        else:
            header[key] = value.strip()

    for key in REQUIRED + ("variables",):
        if key not in header:
            raise RawError(f"{path}: header has no '{key}' line")
    if header["no. variables"] < 1 or len(names) != header["no. variables"]:
        raise RawError(f"{path}: {len(names)} variables listed, {header['no. variables']} declared")
    if header["no. points"] < 1:
        raise RawError(f"{path}: no data points")
    return header, names, kinds, data_kind, position


def _binary_table(path, data, points, count, complex_data):
    width = 16 if complex_data else 8
    size = points * count * width
    if len(data) < size:
        raise RawError(f"{path}: data section truncated, {len(data)} of {size} bytes")
    if len(data) > size and not data[size:].lstrip().startswith(NEXT_PLOT):
        raise RawError(f"{path}: {len(data) - size} bytes after the declared data")
    table = np.frombuffer(data[:size], dtype="<f8")
    if complex_data:
        table = table[0::2] + 1j * table[1::2]
    return table.reshape(points, count)


def _ascii_table(path, data, points, count, complex_data):
    tokens = data.decode("latin-1").split()
    size = points * (count + 1)
    if len(tokens) < size:
        raise RawError(f"{path}: data section truncated, {len(tokens)} of {size} values")
    if len(tokens) > size and not tokens[size].encode().startswith(NEXT_PLOT):
        raise RawError(f"{path}: values after the declared data")
    rows = np.array(tokens[:size], dtype=object).reshape(points, count + 1)

    expected = [str(index) for index in range(points)]
    if list(rows[:, 0]) != expected:
        raise RawError(f"{path}: garbled point numbering in the data section")
    try:
        if complex_data:
            return np.array([[_complex(text) for text in row] for row in rows[:, 1:]])
        return rows[:, 1:].astype(float)
    except ValueError:
        raise RawError(f"{path}: garbled value in the data section") from None


def _complex(text):
    real, comma, imaginary = text.partition(",")
    if not comma:
        raise ValueError(text)
    return complex(float(real), float(imaginary))
