"""Start-up, frequency and phase-noise model of the core, from the parameters of its block benches.

Growth. The closed gate tank's pole gives the small-signal growth rate s0 (jelwake.sizing.pole). At
a gate amplitude A the core's large-signal conductance G_n(A) (its describing function, taken where
the closed tank's susceptance is zero) stands against the tank's loss G_t, and the envelope follows

    dA/dt = s(A) A,    s(A) = s0 (G_n(A) - G_t) / (G_n(0) - G_t)

It grows as exp(s0 t) while small and settles at the amplitude A_f where G_n(A_f) = G_t. The time
from A_0 to a share k of A_f is the integral of dA / (A s(A)) from A_0 to k A_f.

Frequency. At A_f the oscillator runs at f_f, where the core's large-signal susceptance cancels the
gate inductor's. A trim code adds its bits' capacitance, sum_k (b_k(code) - b_k(default)) dC_k, to
the core at A_f, and its frequency is where the closed tank's susceptance is zero again. Near f_f
that is f_f (1 - w_f dC / (dB/dw)), which is the familiar -dC / 2C for a plain LC.

Phase noise, 1/f^2 region, by Leeson's formula:

    L(df) = 10 log10(2 F k T / P_osc (f_f / (2 Q df))^2)

with P_osc = A_f^2 G_t / 2 the power that the tank's loss takes, Q = w_f (dB/dw) / (2 G_t) the
loaded Q from the slope of the closed tank's susceptance (dB/dw = 2C for a plain LC), and
F = (S_i + 4 k T G_t) / (4 k T G_t), S_i the gate port's short-circuit current noise from .noise.
ngspice has no periodic noise analysis, so S_i is taken at the operating point, with no
upconversion of flicker noise: the result is an estimate from .noise.
"""

import json
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
NS = 1e-9
START = 100e-6
SHARE = 0.5
CODES = 16
DEFAULT_CODE = 8


class ModelError(ValueError):
    pass


# parameter file

def _lookup(data, keys):
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"parameter {'.'.join(keys)} is missing")
        value = value[key]
    return value


def _number(data, *keys):
    value = _lookup(data, keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {'.'.join(keys)} is not a number: {value!r}")
    return float(value)


def _table(data, *keys, shape=None):
    value = _lookup(data, keys)
    try:
        table = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"parameter {'.'.join(keys)} is not a table of numbers") from error
    if table.size == 0 or not np.all(np.isfinite(table)) or (shape and table.shape != shape):
        raise ModelError(f"parameter {'.'.join(keys)} has shape {table.shape} or a bad value")
    return table


def load(path):
    """The parameters of params.json as plain numbers and arrays, checked."""
    try:
        data = json.loads(open(path).read())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    amplitude = _table(data, "describing", "amplitude_v")
    frequency = _table(data, "describing", "frequency_ghz")
    shape = (len(frequency), len(amplitude))
    params = {
        "growth": _number(data, "pole", "growth_per_ns") / NS,
        "f_pole": _number(data, "pole", "f_ghz") * 1e9,
        "l_gate": _number(data, "tank", "l_gate_nh") * 1e-9,
        "r_gate": _number(data, "tank", "r_gate_ohm"),
        "amplitude": amplitude,
        "frequency": frequency * 1e9,
        "g": _table(data, "describing", "g_ms", shape=shape) * 1e-3,
        "c": _table(data, "describing", "c_ff", shape=shape) * 1e-15,
        "bits": _table(data, "bank", "bit_ff", shape=(4,)) * 1e-15,
        "noise": _number(data, "noise", "current_a2hz"),
        "temperature": _number(data, "noise", "temperature_c") + CELSIUS,
    }
    if params["growth"] <= 0:
        raise ModelError(f"the pole does not grow ({params['growth'] * NS:.4g} per ns)")
    if len(amplitude) < 3 or np.any(np.diff(amplitude) <= 0) or amplitude[0] <= 0:
        raise ModelError("describing-function amplitudes must be positive and rising, at least 3")
    if len(frequency) != 2 or frequency[1] <= frequency[0]:
        raise ModelError("the describing function needs two rising frequencies")
    if params["noise"] < 0 or params["l_gate"] <= 0 or params["r_gate"] < 0:
        raise ModelError("negative noise, inductance or resistance")
    return params


# closed tank

def tank_admittance(params, frequency):
    omega = 2 * np.pi * frequency
    return 1 / (params["r_gate"] + 1j * omega * params["l_gate"])


def core_admittance(params, frequency):
    """Large-signal admittance at every amplitude, linear in frequency between the two drives."""
    low, high = params["frequency"]
    share = (frequency - low) / (high - low)
    g = params["g"][0] + share * (params["g"][1] - params["g"][0])
    c = params["c"][0] + share * (params["c"][1] - params["c"][0])
    return g + 1j * 2 * np.pi * frequency * c


def balance(params):
    """Per amplitude: the frequency where the closed tank's susceptance is zero, and the core's
    negative conductance and the tank's loss there."""
    low, high = params["frequency"]

    def susceptance(frequency):
        return (core_admittance(params, frequency) + tank_admittance(params, frequency)).imag

    # secant through the two drives, then Newton; a root a little outside them is extrapolated
    below, above = susceptance(low), susceptance(high)
    frequency = low + (high - low) * below / (below - above)
    for _ in range(4):
        step = 1e6
        slope = (susceptance(frequency + step) - susceptance(frequency)) / step
        frequency = frequency - susceptance(frequency) / slope
    span = high - low
    if np.any(frequency < low - span) or np.any(frequency > high + span) or \
            np.any(np.abs(susceptance(frequency)) > 1e-9):
        raise ModelError("the closed tank's susceptance has no zero within one span of the two drives")
    return frequency, -core_admittance(params, frequency).real, tank_admittance(params, frequency).real


def final_amplitude(params):
    """A_f, where the negative conductance falls to the tank loss, and its frequency f_f."""
    frequency, g_neg, g_tank = balance(params)
    excess = g_neg - g_tank
    if excess[0] <= 0:
        raise ModelError("the core has no excess conductance at the smallest amplitude")
    under = np.flatnonzero(excess <= 0)
    if under.size == 0:
        raise ModelError(f"the excess stays positive up to {params['amplitude'][-1]:.3g} V: "
                         "the describing function does not reach the final amplitude")
    k = under[0]
    share = excess[k - 1] / (excess[k - 1] - excess[k])
    amplitude = params["amplitude"][k - 1] + share * (params["amplitude"][k] - params["amplitude"][k - 1])
    return amplitude, frequency[k - 1] + share * (frequency[k] - frequency[k - 1])


def growth_rate(params, amplitude):
    """s(A), held at s0 below the smallest driven amplitude."""
    _, g_neg, g_tank = balance(params)
    excess = (g_neg - g_tank) / (g_neg[0] - g_tank[0])
    return params["growth"] * np.interp(np.log(amplitude), np.log(params["amplitude"]), excess, left=1.0)


def time_to_share(params, share=SHARE, start=START, points=4001):
    """Time for the envelope to grow from start to share * A_f."""
    final, _ = final_amplitude(params)
    if not 0 < start < share * final:
        raise ModelError(f"start amplitude {start:.3g} V is not below {share:.0%} of the final {final:.3g} V")
    level = np.linspace(math.log(start), math.log(share * final), points)
    return float(np.trapezoid(1 / growth_rate(params, np.exp(level)), level))


def envelope(params, time, start=START, points=4001):
    """A(t) from start at t = 0: the inverse of the time to each amplitude, up to 99.9% of A_f."""
    final, _ = final_amplitude(params)
    level = np.linspace(math.log(start), math.log(0.999 * final), points)
    rate = 1 / growth_rate(params, np.exp(level))
    elapsed = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(level))))
    time = np.asarray(time, dtype=float)
    return np.where(time < elapsed[-1], np.exp(np.interp(time, elapsed, level)), 0.999 * final)


# frequency against code

def frequencies(params):
    """f(code) for every code: where the closed tank's susceptance at A_f, with the code's change of
    bank capacitance added, is zero."""
    final, f_final = final_amplitude(params)
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(4)) & 1
    added = (bits - ((DEFAULT_CODE >> np.arange(4)) & 1)) @ params["bits"]
    found = []
    for extra in added:
        frequency = f_final
        for _ in range(6):
            step = 1e6
            here = closed_susceptance(params, final, frequency, extra)
            slope = (closed_susceptance(params, final, frequency + step, extra) - here) / step
            if slope <= 0:
                raise ModelError("the closed tank's susceptance does not rise with frequency")
            frequency -= here / slope
        found.append(frequency)
    return np.array(found)


def closed_susceptance(params, amplitude, frequency, added=0.0):
    """Im of the core at an amplitude, with added capacitance, and the gate inductor."""
    core = np.interp(amplitude, params["amplitude"], core_admittance(params, frequency).imag)
    return core + 2 * np.pi * frequency * added + tank_admittance(params, frequency).imag


def steps_pct(found):
    """Steps between adjacent codes in % of the lower frequency, positive where the frequency falls."""
    found = np.asarray(found, dtype=float)
    return 100 * (found[:-1] - found[1:]) / found[1:]


# phase noise

def susceptance_slope(params, amplitude, frequency, step=1e6):
    """dB/dw of the closed tank at an amplitude."""
    rise = (closed_susceptance(params, amplitude, frequency + step)
            - closed_susceptance(params, amplitude, frequency - step))
    return rise / (2 * 2 * np.pi * step)


def leeson(params, offsets):
    """Phase noise in dBc/Hz at the offsets, with the loaded Q, the power and the noise factor."""
    final, f_final = final_amplitude(params)
    g_tank = float(tank_admittance(params, f_final).real)
    thermal = 4 * BOLTZMANN * params["temperature"] * g_tank
    factor = (params["noise"] + thermal) / thermal
    power = final ** 2 * g_tank / 2
    q = 2 * np.pi * f_final * susceptance_slope(params, final, f_final) / (2 * g_tank)
    if q <= 0:
        raise ModelError(f"loaded Q {q:.3g} is not positive")
    offsets = np.asarray(offsets, dtype=float)
    density = 2 * factor * BOLTZMANN * params["temperature"] / power * (f_final / (2 * q * offsets)) ** 2
    return 10 * np.log10(density), {"q_loaded": q, "p_osc": power, "noise_factor": factor}
