import math

import numpy as np
import pytest

from jelwake import model, model_bench
from jelwake.raw import RawError

NS = 1e-9
F = 9.7e9


def driven(g, c, amplitude=0.5, stop=3 * NS):
    time = np.arange(0, stop, 0.5e-12)
    phase = 2 * np.pi * F * time
    voltage = amplitude * np.sin(phase)
    current = g * voltage + c * amplitude * 2 * np.pi * F * np.cos(phase)
    return time, voltage, current


@pytest.mark.parametrize("g, c", [(-3e-3, 120e-15), (1.5e-3, 60e-15)])
def test_admittance_known_answer(g, c):
    time, voltage, current = driven(g, c)
    y = model_bench.admittance(time, voltage, current, F, 2.5 * NS)
    assert y.real == pytest.approx(g, rel=1e-3)
    assert y.imag / (2 * np.pi * F) == pytest.approx(c, rel=1e-3)
    # current and voltage swapped in sign: the conductance changes sign, not its size
    flipped = model_bench.admittance(time, voltage, -current, F, 2.5 * NS)
    assert flipped.real == pytest.approx(-g, rel=1e-3)


def test_admittance_window_and_drive_checked():
    time, voltage, current = driven(-3e-3, 120e-15)
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.admittance(time, voltage, current, F, 3.5 * NS)
    with pytest.raises(model_bench.BenchError, match="no drive"):
        model_bench.admittance(time, 0 * voltage, current, F, 2.5 * NS)


def test_describing_reads_each_step(raw_file, tmp_path):
    time = np.arange(0, len(model_bench.AMPLITUDES) * model_bench.STEP + 1e-12, 0.5e-12)
    level = np.array(model_bench.AMPLITUDES)[np.minimum((time / model_bench.STEP).astype(int),
                                                        len(model_bench.AMPLITUDES) - 1)]
    g = -3e-3 + 2e-3 * level
    voltage = level * np.sin(2 * np.pi * F * time)
    raw_file("drive.raw", {"time": time, "v(vd)": voltage, "v(id)": g * voltage})
    found, capacitance = model_bench.describing(tmp_path, F)
    assert found == pytest.approx(-3e-3 + 2e-3 * np.array(model_bench.AMPLITUDES), rel=1e-3, abs=1e-7)
    assert np.abs(capacitance).max() < 1e-17


def test_describing_missing_raw_fails(tmp_path):
    with pytest.raises((RawError, OSError)):
        model_bench.describing(tmp_path, F)


def test_spectrum_and_resistor_ratio(tmp_path):
    resistance = 10e3
    (tmp_path / "resistor_dc.txt").write_text(f" 1e-2 {resistance}\n")
    density = math.sqrt(4 * model.BOLTZMANN * 300.15 * resistance)
    (tmp_path / "resistor_noise.txt").write_text(f" 1e6 {density}\n")
    assert model_bench.resistor_noise_ratio(tmp_path, 27.0) == pytest.approx(1.0, rel=1e-4)
    (tmp_path / "resistor_noise.txt").write_text(f" 1e6 {density / 2}\n")
    assert model_bench.resistor_noise_ratio(tmp_path, 27.0) == pytest.approx(0.25, rel=1e-4)
    (tmp_path / "resistor_noise.txt").write_text(" 1e6 silent\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.resistor_noise_ratio(tmp_path, 27.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.spectrum(tmp_path / "absent.txt")


def startup_vectors(tau, final=1.0, start=1e-5, stop=5 * NS):
    time = np.arange(0, stop, 1e-12)
    since = np.maximum(time - model_bench.KICK[3], 0)
    amplitude = final / np.sqrt(1 + ((final / start) ** 2 - 1) * np.exp(-2 * since / tau))
    return {"time": time, "v(gate)": amplitude * np.sin(2 * np.pi * 10e9 * time)}


@pytest.mark.parametrize("tau", [0.1 * NS, 0.2 * NS])
def test_transistor_startup_known_answer(raw_file, tmp_path, tau):
    raw_file("startup.raw", startup_vectors(tau))
    final, _, elapsed, _ = model_bench.transistor_startup(tmp_path)
    assert final == pytest.approx(1.0, rel=0.01)
    # van der Pol envelope from 100 uV to half of 1 V: ln((1e4^2 - 1) / 3) / 2 time constants
    assert elapsed == pytest.approx(tau * math.log((1e4 ** 2 - 1) / 3) / 2, rel=0.03)


def test_transistor_startup_missing_short_or_late(raw_file, tmp_path):
    with pytest.raises((RawError, OSError)):
        model_bench.transistor_startup(tmp_path)
    raw_file("startup.raw", startup_vectors(0.1 * NS, stop=0.31 * NS))
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_startup(tmp_path)
    raw_file("startup.raw", startup_vectors(0.1 * NS, start=1e-3))
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_startup(tmp_path)
