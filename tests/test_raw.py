import numpy as np
import pytest

from jelwake.raw import RawError, read_raw, vector


def transient():
    time = np.linspace(0, 2e-9, 201)
    return {
        "time": time,
        "v(dp)": 0.8 + 0.2 * np.sin(2 * np.pi * 10e9 * time),
        "v(xdut.dn)": 0.8 - 0.2 * np.sin(2 * np.pi * 10e9 * time),
        "i(idd)": np.full(time.size, 8e-3),
        "flag": np.where(time > 1e-9, 1.2, 0.0),
    }


@pytest.mark.parametrize("binary", [True, False])
def test_transient_round_trip(raw_file, binary):
    vectors = transient()
    raw = read_raw(raw_file("wake.raw", vectors, binary))
    assert list(raw) == list(vectors)
    for name, values in vectors.items():
        assert raw[name].dtype == float
        np.testing.assert_allclose(raw[name], values, rtol=1e-14, atol=1e-24)
    assert raw.kinds["i(idd)"] == "current"
    assert raw.plotname == "Transient Analysis"


@pytest.mark.parametrize("binary", [True, False])
def test_ac_round_trip(raw_file, binary):
    frequency = np.logspace(6, 10, 9)
    response = 1 / (1 + 1j * frequency / 1e9)
    raw = read_raw(raw_file("ac.raw", {"frequency": frequency + 0j, "v(out)": response}, binary))
    assert np.iscomplexobj(raw["v(out)"])
    np.testing.assert_allclose(raw["v(out)"], response, rtol=1e-14)
    np.testing.assert_allclose(raw["frequency"].real, frequency, rtol=1e-14)


def test_names_are_lower_case(raw_file):
    vectors = transient()
    vectors["V(XDUT.CKP)"] = vectors.pop("v(dp)")
    raw = read_raw(raw_file("upper.raw", vectors))
    assert "v(xdut.ckp)" in raw


def test_vector_lookup_unwraps_ngspice_names(raw_file):
    raw = read_raw(raw_file("wake.raw", transient()))
    assert vector(raw, "dp") is raw["v(dp)"]
    assert vector(raw, "idd") is raw["i(idd)"]
    assert vector(raw, "flag") is raw["flag"]
    with pytest.raises(RawError, match="ready"):
        vector(raw, "ready")


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="not found"):
        read_raw(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


HEADER_LINES = [
    (binary, line) for binary in (True, False) for line in ("No. Variables:", "No. Points:", "Variables:")
] + [(True, "Binary:"), (False, "Values:")]


@pytest.mark.parametrize("binary, line", HEADER_LINES)
def test_missing_header_line(raw_file, binary, line):
    path = raw_file("wake.raw", transient(), binary)
    content = path.read_bytes()
    start = content.index(b"\n" + line.encode()) + 1
    stop = content.index(b"\n", start) + 1
    path.write_bytes(content[:start] + content[stop:])
    with pytest.raises(RawError):
        read_raw(path)


def test_garbled_point_count(raw_file):
    path = raw_file("wake.raw", transient())
    path.write_bytes(path.read_bytes().replace(b"No. Points: 201", b"No. Points: 2x1"))
    with pytest.raises(RawError, match="garbled"):
        read_raw(path)


def test_truncated_binary(raw_file):
    path = raw_file("wake.raw", transient())
    path.write_bytes(path.read_bytes()[:-9])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_truncated_ascii(raw_file):
    path = raw_file("wake.raw", transient(), binary=False)
    lines = path.read_bytes().splitlines(keepends=True)
    path.write_bytes(b"".join(lines[:-4]))
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_trailing_bytes(raw_file):
    path = raw_file("wake.raw", transient())
    path.write_bytes(path.read_bytes() + b"\x00" * 8)
    with pytest.raises(RawError, match="after the declared data"):
        read_raw(path)


def test_garbled_ascii_value(raw_file):
    path = raw_file("wake.raw", transient(), binary=False)
    content = path.read_bytes()
    position = content.index(b"Values:")
    body = content[position:].replace(b"e-01", b"x-01", 1)
    path.write_bytes(content[:position] + body)
    with pytest.raises(RawError, match="garbled"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_nan_fails(raw_file, binary):
    vectors = transient()
    vectors["v(dp)"][50] = np.nan
    with pytest.raises(RawError, match="v\\(dp\\).*NaN"):
        read_raw(raw_file("wake.raw", vectors, binary))


def test_time_going_back_fails(raw_file):
    vectors = transient()
    vectors["time"][[100, 101]] = vectors["time"][[101, 100]]
    with pytest.raises(RawError, match="monotonic"):
        read_raw(raw_file("wake.raw", vectors))


def test_errors_are_value_errors():
    assert issubclass(RawError, ValueError)
