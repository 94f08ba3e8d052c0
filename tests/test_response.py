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


# COMMON WINDOW

TRANSISTOR_CYCLES = 18
MODEL_CYCLES = 75


def pair(g_model, g_transistors, seed=1, model_offset=5e-12, transistor_offset=5e-12,
         model_step=300e-12, transistor_step=300e-12):
    model = record(g_model, model_step, MODEL_CYCLES, model_offset, seed=seed + 100)
    transistors = record(g_transistors, transistor_step, TRANSISTOR_CYCLES, transistor_offset, seed=seed)
    return model, transistors


@pytest.mark.parametrize("g, least", [(0.15, 0.17), (0.19, 0.20), (0.25, 0.255)])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_tail_offset_biases_a_short_record(g, least, seed):
    # the last 6 of 18 cycles at g = 0.19 still lie 8 to 24 ps above the offset
    assert response.fit_decay(record(g, cycles=TRANSISTOR_CYCLES, seed=seed)).g > least


@pytest.mark.parametrize("g", [0.15, 0.19, 0.25, 0.35])
@pytest.mark.parametrize("offsets", [(5e-12, 5e-12), (-4e-12, -4e-12), (5e-12, -3e-12)])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_common_known_answer(g, offsets, seed):
    common = response.fit_common(*pair(g, g, seed, *offsets))
    assert common.g_model == pytest.approx(g, rel=0.02)
    assert common.g_transistors == pytest.approx(g, rel=0.02)
    assert common.offset_model == pytest.approx(offsets[0], abs=2e-12)
    assert common.offset_transistors == pytest.approx(offsets[1], abs=2e-12)


@pytest.mark.parametrize("g", [0.15, 0.19, 0.25, 0.35])
def test_common_mean_over_seeds(g):
    # One 18-cycle record at 2 ps rms scatters by about 1.5% in g, so the
    # bias is read from the mean of many.
    common = [response.fit_common(*pair(g, g, seed)) for seed in range(100)]
    assert np.mean([c.g_model for c in common]) == pytest.approx(g, rel=0.005)
    assert np.mean([c.g_transistors for c in common]) == pytest.approx(g, rel=0.005)


def test_common_of_a_negative_step():
    model, transistors = pair(0.19, 0.19)
    common = response.fit_common(-model, -transistors)
    assert common.g_model == pytest.approx(0.19, rel=0.02)
    assert common.g_transistors == pytest.approx(0.19, rel=0.02)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_common_agreement(seed):
    same = response.fit_common(*pair(0.19, 0.19, seed))
    apart = response.fit_common(*pair(0.19, 0.25, seed))
    assert response.agreement_pct(same.g_model, same.g_transistors) < 3.0
    # 100 (0.25 - 0.19) / 0.19
    assert response.agreement_pct(apart.g_model, apart.g_transistors) == pytest.approx(31.6, abs=3.0)


def test_common_agreement_mean_over_seeds():
    apart = [response.fit_common(*pair(0.19, 0.25, seed)) for seed in range(100)]
    figures = [response.agreement_pct(c.g_model, c.g_transistors) for c in apart]
    assert np.mean(figures) == pytest.approx(31.6, abs=0.6)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_tail_offset_understates_the_gap(seed):
    model, transistors = pair(0.19, 0.25, seed)
    tail = response.agreement_pct(response.fit_decay(model[:TRANSISTOR_CYCLES]).g, response.fit_decay(transistors).g)
    assert tail < 27.0


@pytest.mark.parametrize("steps", [(300e-12, 360e-12), (330e-12, 270e-12)])
def test_window_is_common(steps):
    model, transistors = pair(0.19, 0.19, model_step=steps[0], transistor_step=steps[1])
    common = response.fit_common(model, transistors)
    assert common.g_model == pytest.approx(0.19, rel=0.02)
    assert common.g_transistors == pytest.approx(0.19, rel=0.02)
    assert common.upper == pytest.approx(min(steps), abs=8e-12)
    for errors, offset, cycles in ((model, common.offset_model, common.cycles_model),
                                   (transistors, common.offset_transistors, common.cycles_transistors)):
        x = errors - offset
        assert np.all(x[cycles] <= common.upper)
        assert np.all(x[cycles] > common.lower)
        assert np.all(x[:cycles.start] > common.upper)
        assert cycles.stop == x.size or x[cycles.stop] <= common.lower

    # the record with the higher start drops its first cycle
    higher, lower = ((common.cycles_model, common.cycles_transistors) if steps[0] > steps[1]
                     else (common.cycles_transistors, common.cycles_model))
    assert higher.start == 1
    assert lower.start == 0


@pytest.mark.parametrize("g", [0.15, 0.19, 0.25, 0.35])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_held_offset_on_a_step_deck_record(g, seed):
    # Twelve cycles with the settled error held at its known value read g
    # within 2%, where the free offset leans towards the decay's tail.
    model = record(g, 300e-12, MODEL_CYCLES, 5e-12, seed=seed + 100)
    transistors = record(g, 300e-12, 12, -6e-12, seed=seed)
    held = response.fit_common(model, transistors, offset_transistors=-6e-12)
    assert held.g_transistors == pytest.approx(g, rel=0.02)
    assert held.offset_transistors == -6e-12


def test_held_offset_moves_the_fit():
    # A held offset 10 ps too high leaves less error to correct each cycle
    # above it, so the decay reads faster.
    model, transistors = pair(0.19, 0.19)
    right = response.fit_common(model, transistors, offset_transistors=5e-12)
    high = response.fit_common(model, transistors, offset_transistors=15e-12)
    assert high.g_transistors > 1.03 * right.g_transistors


@pytest.mark.parametrize("g", [0.19, 0.25, 0.35])
@pytest.mark.parametrize("lock_start", [20e-12, -30e-12, 0.0])
@pytest.mark.parametrize("seed", [1, 2])
def test_settled_offset_of_a_step_and_a_record_near_lock(g, lock_start, seed):
    # A 12-cycle step and a 12-cycle record started lock_start off the same
    # settled error of -6 ps give that error to a picosecond.
    step = record(g, 370e-12, 12, -6e-12, seed=seed)
    lock = record(g, lock_start, 12, -6e-12, seed=seed + 50) if lock_start else \
        -6e-12 + np.random.default_rng(seed + 50).normal(0, 2e-12, 12)
    offset, fitted_g, rms = response.settled_offset(step, lock)
    assert offset == pytest.approx(-6e-12, abs=1.2e-12)
    assert fitted_g == pytest.approx(g, rel=0.05)
    assert rms < 4e-12


def test_settled_offset_differs_from_the_lock_record_mean():
    # Started 25 ps above its settled error, the lock record's mean reads
    # high; the joint fit does not.
    step = record(0.24, 370e-12, 12, -20e-12, seed=3)
    lock = record(0.24, 25e-12, 12, -20e-12, seed=4)
    assert np.mean(lock[-10:]) > -16e-12
    assert response.settled_offset(step, lock)[0] == pytest.approx(-20e-12, abs=1.5e-12)


@pytest.mark.parametrize("step, lock", [
    (np.zeros(12), np.zeros(12)),
    (record(0.24, 370e-12, 2), record(0.24, 0.0, 12)),
    (record(0.24, 370e-12, 12), np.array([1e-12, np.nan, 2e-12, 0.0])),
    (300e-12 * 1.2 ** np.arange(12), record(0.24, 0.0, 12)),
], ids=["no step", "short step", "lock nan", "growing"])
def test_settled_offset_refuses_bad_records(step, lock):
    with pytest.raises(response.BadRecord):
        response.settled_offset(step, lock)


@pytest.mark.parametrize("offset", [float("nan"), float("inf")])
def test_held_offset_must_be_a_number(offset):
    with pytest.raises(response.BadRecord):
        response.fit_common(*pair(0.19, 0.19), offset_transistors=offset)


MODEL = record(0.19, cycles=MODEL_CYCLES, seed=101)
TRANSISTORS = record(0.19, cycles=TRANSISTOR_CYCLES)


@pytest.mark.parametrize("model, transistors", [
    (MODEL, np.where(np.arange(TRANSISTOR_CYCLES) == 5, np.nan, TRANSISTORS)),
    (np.where(np.arange(MODEL_CYCLES) == 40, np.nan, MODEL), TRANSISTORS),
    (MODEL, TRANSISTORS[:8]),
    (TRANSISTORS, TRANSISTORS),
    (MODEL, np.zeros(TRANSISTOR_CYCLES)),
    (np.zeros(MODEL_CYCLES), TRANSISTORS),
    (MODEL, record(0.0, cycles=TRANSISTOR_CYCLES)),
    (MODEL, 300e-12 * 1.2 ** np.arange(TRANSISTOR_CYCLES)),
    (300e-12 * 1.05 ** np.arange(MODEL_CYCLES), TRANSISTORS),
    (MODEL, np.array([1e-12, -1e-12] * 9)),
    (MODEL, -TRANSISTORS),
    (record(0.15, cycles=30, seed=101), TRANSISTORS),
    (MODEL, record(0.9, cycles=TRANSISTOR_CYCLES)),
], ids=["transistor nan", "model nan", "transistor short", "model short", "transistor zero", "model zero",
        "no step", "transistor growing", "model growing", "alternating", "opposite signs", "model unsettled",
        "window of one cycle"])
def test_garbled_common_fails(model, transistors):
    with pytest.raises(response.BadRecord):
        response.fit_common(model, transistors)
