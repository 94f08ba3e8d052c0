import math

import numpy as np
import pytest

from aaric import response


def sampled_bandwidth(g, fref):
    """-3 dB point of g z^-1 / (1 - (1 - g) z^-1), solved by hand."""
    cosine = (1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g))
    return math.acos(cosine) * fref / (2 * math.pi)


# SAMPLED LOOP

@pytest.mark.parametrize("g", [0.2, 0.25, 0.3])
def test_bandwidth_of_proportional_loop(g):
    loop = response.SampledLoop(g, 0.0, 50e6)
    assert loop.bandwidth() == pytest.approx(sampled_bandwidth(g, 50e6), rel=1e-3)
    assert loop.peaking_db() == 0.0


def test_bandwidth_rises_with_correction():
    assert response.SampledLoop(0.3, 0.0, 50e6).bandwidth() > response.SampledLoop(0.25, 0.0, 50e6).bandwidth()


def test_integral_gain_peaks():
    low = response.SampledLoop(0.25, 0.003, 50e6).peaking_db()
    high = response.SampledLoop(0.25, 0.03, 50e6).peaking_db()
    assert 0.1 < low < 0.6
    assert 1.5 < high < 3.0


def test_transfer_and_error_add_to_one():
    loop = response.SampledLoop(0.25, 0.01, 50e6)
    f = np.array([1e5, 1e6, 1e7])
    assert np.allclose(loop.transfer(f) + loop.error(f), 1.0)


def test_unstable_loop_is_refused():
    with pytest.raises(ValueError):
        response.SampledLoop(0.0, 0.0, 50e6)
    with pytest.raises(ValueError):
        response.SampledLoop(0.25, -0.01, 50e6)


def test_bang_bang_gain():
    # sqrt(2/pi)/10 ps, 2 MHz / 1024 at 750 MHz, 20 ns a cycle
    expected = math.sqrt(2 / math.pi) / 10e-12 * (2e6 / 1024) / 750e6 * 20e-9
    assert response.bang_bang_ki(10e-12, 2e6, 10, 750e6, 50e6) == pytest.approx(expected)
    assert response.bang_bang_ki(20e-12, 2e6, 10, 750e6, 50e6) == pytest.approx(expected / 2)
    with pytest.raises(ValueError):
        response.bang_bang_ki(0.0, 2e6, 10, 750e6, 50e6)


# PHASE-STEP RECORD

def record(g, step=300e-12, cycles=30, offset=5e-12, noise=2e-12, seed=1):
    rng = np.random.default_rng(seed)
    return step * (1 - g) ** np.arange(cycles) + offset + rng.normal(0, noise, cycles)


@pytest.mark.parametrize("g", [0.25, 0.3, 0.45])
def test_decay_known_answer(g):
    decay = response.fit_decay(record(g))
    assert decay.g == pytest.approx(g, abs=0.01)
    assert decay.offset == pytest.approx(5e-12, abs=3e-12)
    assert decay.cycles >= response.MIN_FIT


def test_decay_of_a_negative_step():
    decay = response.fit_decay(-record(0.3))
    assert decay.g == pytest.approx(0.3, abs=0.01)


def test_noise_floor_limits_the_fit():
    quiet = response.fit_decay(record(0.25, noise=0.5e-12))
    noisy = response.fit_decay(record(0.25, noise=8e-12))
    assert noisy.cycles < quiet.cycles


@pytest.mark.parametrize("bad", [
    [300e-12, 200e-12, float("nan")] + [1e-12] * 10,
    [300e-12, 200e-12],
    [0.0] * 12,
    list(300e-12 * 1.2 ** np.arange(12)),
    [1e-12, -1e-12] * 8,
])
def test_garbled_record_fails(bad):
    with pytest.raises(response.BadRecord):
        response.fit_decay(bad)


# AGREEMENT

def test_agreement_known_answer_both_orders():
    assert response.agreement_pct(0.30, 0.25) == pytest.approx(20.0)
    assert response.agreement_pct(0.25, 0.30) == pytest.approx(20.0)
    assert response.agreement_pct(0.25, 0.25) == 0.0


def test_agreement_catches_half_the_gain():
    # the review's case: 0.39 on transistors against 0.25 in the model
    assert response.agreement_pct(0.25, 0.39) == pytest.approx(56.0)


@pytest.mark.parametrize("bad", [(0.0, 0.25), (0.25, float("nan")), (-0.3, 0.25), ("x", 0.25)])
def test_agreement_refuses_bad_values(bad):
    with pytest.raises((response.BadRecord, ValueError)):
        response.agreement_pct(*bad)
