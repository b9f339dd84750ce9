import json
import math

import numpy as np
import pytest

from jelwake import model

NS = 1e-9
L_GATE = 2e-9
F0 = 10e9
C_TANK = 1 / ((2 * np.pi * F0) ** 2 * L_GATE)
AMPLITUDE = [0.001, 0.01, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4]


def r_for(g_tank, frequency=F0):
    """Series resistance that gives the inductor a parallel conductance g_tank at the frequency."""
    reactance = 2 * np.pi * frequency * L_GATE
    return (1 - math.sqrt(1 - 4 * (g_tank * reactance) ** 2)) / (2 * g_tank)


def parameters(negative_conductance, growth=5.0, r_gate=0.0, bits=(2.0, 4.0, 8.0, 16.0), noise=1e-23,
               temperature=27.0):
    """A parameter file's contents for a core whose capacitance resonates the inductor at 10 GHz.
    The file holds the core's conductance, which is negative where it is active."""
    g = [-float(negative_conductance(a)) * 1e3 for a in AMPLITUDE]
    return {
        "pole": {"f_ghz": 10.0, "growth_per_ns": growth},
        "tank": {"l_gate_nh": L_GATE * 1e9, "r_gate_ohm": r_gate},
        "describing": {"frequency_ghz": [9.5, 10.5], "amplitude_v": AMPLITUDE,
                       "g_ms": [g, g], "c_ff": [[C_TANK * 1e15] * len(g)] * 2},
        "bank": {"bit_ff": list(bits)},
        "noise": {"current_a2hz": noise, "temperature_c": temperature},
    }


def loaded(tmp_path, data, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return model.load(path)


def test_known_envelope_is_reproduced(tmp_path):
    # G_n(A) - G_t = (G_0 - G_t)(1 - (A / A_f)^2) is the envelope A_f / sqrt(1 + (A_f^2/A_0^2 - 1) e^(-2 s t))
    g_tank = 1 / (L_GATE * 2 * np.pi * F0 * 12)
    final, rate = 1.0, 5e9
    params = loaded(tmp_path, parameters(lambda a: g_tank + 3 * g_tank * (1 - a ** 2), growth=rate / 1e9,
                                         r_gate=r_for(g_tank)))
    amplitude, frequency = model.final_amplitude(params)
    assert amplitude == pytest.approx(final, rel=0.01)
    assert frequency == pytest.approx(F0, rel=0.01)
    closed = math.log((final / model.START) ** 2 - 1) / (2 * rate)
    assert model.time_to_share(params, 0.5) == pytest.approx(closed - math.log(3) / (2 * rate), rel=0.01)
    time = np.array([0.5, 1.0, 1.5, 2.0]) * NS
    expected = final / np.sqrt(1 + ((final / model.START) ** 2 - 1) * np.exp(-2 * rate * time))
    assert model.envelope(params, time) == pytest.approx(expected, rel=0.02)
    # a factor 2 in the growth rate halves the time
    faster = loaded(tmp_path, parameters(lambda a: g_tank + 3 * g_tank * (1 - a ** 2), growth=2 * rate / 1e9,
                                         r_gate=r_for(g_tank)), "faster.json")
    assert model.time_to_share(faster, 0.5) == pytest.approx(model.time_to_share(params, 0.5) / 2, rel=1e-6)


def test_known_slope_gives_known_amplitude(tmp_path):
    # G_n(A) = 2 mS - 1.5 mS/V A settles where it meets the inductor's loss at the tank's resonance
    for r_gate, expected in ((7.9, 1.0), (18.0, 0.575)):
        omega = math.sqrt(1 / (L_GATE * C_TANK) - (r_gate / L_GATE) ** 2)
        g_tank = r_gate / (r_gate ** 2 + (omega * L_GATE) ** 2)
        params = loaded(tmp_path, parameters(lambda a: 2e-3 - 1.5e-3 * a, r_gate=r_gate))
        assert model.final_amplitude(params)[0] == pytest.approx((2e-3 - g_tank) / 1.5e-3, rel=0.002)
        assert model.final_amplitude(params)[0] == pytest.approx(expected, rel=0.01)


def test_excess_that_never_ends_fails(tmp_path):
    params = loaded(tmp_path, parameters(lambda a: 2e-3))
    with pytest.raises(model.ModelError, match="final amplitude"):
        model.final_amplitude(params)
    params = loaded(tmp_path, parameters(lambda a: -1e-3, r_gate=1.0))
    with pytest.raises(model.ModelError, match="no excess"):
        model.final_amplitude(params)


def test_codes_follow_the_bank(tmp_path):
    g = lambda a: 2e-3 - 1.5e-3 * a
    params = loaded(tmp_path, parameters(g, r_gate=r_for(0.5e-3)))
    found = model.frequencies(params)
    assert found[model.DEFAULT_CODE] == pytest.approx(F0, rel=5e-3)
    # the core's capacitance here does not change with frequency, so each code is a plain LC
    added = np.array([((code & 15) >> np.arange(4) & 1) @ [2, 4, 8, 16] - 16 for code in range(16)]) * 1e-15
    expected = 1 / (2 * np.pi * np.sqrt(L_GATE * (C_TANK + added)))
    assert found == pytest.approx(expected, rel=5e-3)
    steps = model.steps_pct(found)
    assert np.all(steps > 0)

    # bit 0 wired to the largest capacitor: code 1 falls below code 2
    swapped = loaded(tmp_path, parameters(g, r_gate=r_for(0.5e-3),
                                          bits=(16.0, 4.0, 8.0, 2.0)), "swapped.json")
    swapped_steps = model.steps_pct(model.frequencies(swapped))
    assert swapped_steps.min() < 0
    assert np.abs(swapped_steps).max() > 2 * np.abs(steps).max()


def test_steps_sign_and_order():
    assert model.steps_pct([10.2, 10.0]) == pytest.approx([2.0])
    assert model.steps_pct([10.0, 10.2]) == pytest.approx([-100 * 0.2 / 10.2])


def test_leeson_known_answer(tmp_path):
    # tank noise alone (F = 1): L = 2kT / P (f0 / (2 Q df))^2 with Q = w C / G and P = A^2 G / 2
    g_tank = 0.5e-3
    r_gate = r_for(g_tank)
    params = loaded(tmp_path, parameters(lambda a: 2e-3 - 1.5e-3 * a, r_gate=r_gate, noise=0.0))
    found, figures = model.leeson(params, [1e6])
    temperature = 300.15
    q = 2 * np.pi * F0 * C_TANK / g_tank
    power = 1.0 ** 2 * g_tank / 2
    expected = 10 * math.log10(2 * model.BOLTZMANN * temperature / power * (F0 / (2 * q * 1e6)) ** 2)
    assert figures["noise_factor"] == pytest.approx(1.0)
    assert figures["q_loaded"] == pytest.approx(q, rel=0.02)
    assert found[0] == pytest.approx(expected, abs=0.2)
    # device noise equal to the tank's doubles the density (+3 dB); ten times the offset is -20 dB
    noisy = loaded(tmp_path, parameters(lambda a: 2e-3 - 1.5e-3 * a, r_gate=r_gate,
                                        noise=4 * model.BOLTZMANN * temperature * g_tank), "noisy.json")
    assert model.leeson(noisy, [1e6])[0][0] == pytest.approx(expected + 10 * math.log10(2), abs=0.2)
    assert model.leeson(params, [1e7])[0][0] == pytest.approx(found[0] - 20, abs=0.01)


def test_missing_or_garbled_parameters_fail(tmp_path):
    good = parameters(lambda a: 2e-3 - 1.5e-3 * a, r_gate=10.0)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(json.dumps(good)[:-40])
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(tmp_path / "cut.json")
    broken = json.loads(json.dumps(good))
    del broken["noise"]["current_a2hz"]
    with pytest.raises(model.ModelError, match="missing"):
        loaded(tmp_path, broken)
    broken = json.loads(json.dumps(good))
    broken["pole"]["growth_per_ns"] = "fast"
    with pytest.raises(model.ModelError, match="not a number"):
        loaded(tmp_path, broken)
    broken = json.loads(json.dumps(good))
    broken["describing"]["g_ms"][1] = broken["describing"]["g_ms"][1][:-1]
    with pytest.raises(model.ModelError, match="table"):
        loaded(tmp_path, broken)
    broken = json.loads(json.dumps(good))
    broken["describing"]["amplitude_v"] = AMPLITUDE[::-1]
    with pytest.raises(model.ModelError, match="rising"):
        loaded(tmp_path, broken)
    broken = json.loads(json.dumps(good))
    broken["pole"]["growth_per_ns"] = -1.0
    with pytest.raises(model.ModelError, match="does not grow"):
        loaded(tmp_path, broken)
