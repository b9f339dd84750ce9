import math

import numpy as np
import pytest

from jelwake import model
from jelwake.raw import RawError

NS = 1e-9


def test_time_to_share_lands_on_the_envelope():
    rate, start, final = 5e9, 1e-4, 1.0
    t90 = model.time_to_share(rate, start, final)
    assert model.envelope(np.array([t90]), rate, start, final)[0] == pytest.approx(0.9, rel=1e-9)
    # small start: ln(final / start) / s of growth, then ln(0.9 / sqrt(0.19)) / s of saturation;
    # a factor 2 in the rate halves it
    assert t90 == pytest.approx((math.log(1 / 1e-4) + math.log(0.9 / math.sqrt(0.19))) / rate, rel=1e-3)
    assert model.time_to_share(2 * rate, start, final) == pytest.approx(t90 / 2, rel=1e-9)


def test_time_to_share_needs_a_small_start():
    with pytest.raises(model.ModelError):
        model.time_to_share(5e9, 0.95, 1.0)
    with pytest.raises(model.ModelError):
        model.time_to_share(5e9, 0.0, 1.0)


def startup_vectors(tau, final=1.2, start=1e-5, stop=7 * NS):
    time = np.arange(0, stop, 1e-12)
    since = np.maximum(time - model.KICK_END, 0)
    amplitude = model.envelope(since, 1 / tau, start, final)
    gate = amplitude * np.sin(2 * np.pi * 10e9 * time)
    return {"time": time, "v(dp)": 1.2 + gate / 4, "v(dn)": 1.2 - gate / 4, "v(gate)": gate}


@pytest.mark.parametrize("tau", [0.1 * NS, 0.2 * NS])
def test_transistor_startup_known_answer(raw_file, tmp_path, tau):
    raw_file("startup.raw", startup_vectors(tau))
    final, t_end = model.transistor_startup(tmp_path)
    assert final == pytest.approx(1.2, rel=0.01)
    assert t_end == pytest.approx(model.time_to_share(1 / tau, model.START, 1.2, model.SHARE), rel=0.03)


def test_transistor_startup_missing_short_or_late(raw_file, tmp_path):
    with pytest.raises((RawError, OSError)):
        model.transistor_startup(tmp_path)
    raw_file("startup.raw", startup_vectors(0.1 * NS, stop=1.6 * NS))
    with pytest.raises(model.ModelError):
        model.transistor_startup(tmp_path)
    raw_file("startup.raw", startup_vectors(0.1 * NS, start=1e-3))
    with pytest.raises(model.ModelError):
        model.transistor_startup(tmp_path)
