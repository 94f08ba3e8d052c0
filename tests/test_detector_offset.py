import numpy as np
import pytest

from aaric.detector_offset import (decision_delay, edge_skews, flip_point, levels_at,
                                   window_integrals, zero_crossing)

PERIOD = 20e-9


def square(rises, t, edge=80e-12, high=10e-9):
    # 0 to 1 trapezoids whose 0.5 crossings fall at rises and rises + high
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - rise - high) / edge + 0.5, 0, 1)
        v += up - down
    return v


# EDGE SKEWS

def test_edge_skews_signs():
    t = np.arange(0, 80e-9, 2e-12)
    ref_rises = 5e-9 + PERIOD * np.arange(3)
    skews = np.array([30e-12, -50e-12, 0.0])
    ref = square(ref_rises, t)
    div = square(ref_rises + skews, t)
    measured = edge_skews(t, ref, div, 0.5, ref_rises)
    assert measured == pytest.approx(skews, abs=0.1e-12)


def test_edge_skews_missing_div_edge():
    t = np.arange(0, 40e-9, 2e-12)
    ref = square([5e-9, 25e-9], t)
    div = square([5e-9], t)
    with pytest.raises(ValueError):
        edge_skews(t, ref, div, 0.5, [5e-9, 25e-9])


# CHARGE PER CYCLE

def test_window_integrals_triangle():
    t = np.linspace(0, 10e-9, 2001)
    v = np.interp(t, [0, 2e-9, 3e-9, 4e-9, 10e-9], [0, 0, 1e-3, 0, 0])
    late = np.interp(t, [0, 6e-9, 7e-9, 8e-9, 10e-9], [0, 0, -2e-3, 0, 0])
    totals = window_integrals(t, v + late, [1e-9, 5e-9], 4e-9)
    assert totals == pytest.approx([1e-12, -2e-12], rel=1e-6)


def test_window_integrals_outside_record():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        window_integrals(t, np.zeros_like(t), [8e-9], 4e-9)


def test_window_integrals_garbled():
    t = np.linspace(0, 10e-9, 101)
    v = np.zeros_like(t)
    v[50] = np.nan
    with pytest.raises(ValueError):
        window_integrals(t, v, [1e-9], 4e-9)


def test_levels_at():
    t = np.linspace(0, 4, 5)
    assert list(levels_at(t, [0, 1.8, 1.8, 0, 0], [1.5, 3.5], 0.9)) == [True, False]


# ZERO AND FLIP POINTS

def test_zero_crossing_line():
    skew = np.arange(-60, 61, 20.0)
    charge = 0.04 * (skew - 12)
    assert zero_crossing(skew, charge) == pytest.approx(12, abs=1e-9)


def test_zero_crossing_either_order():
    skew = np.arange(-60, 61, 20.0)
    charge = 0.2 * (skew + 23)
    forward = zero_crossing(skew, charge)
    backward = zero_crossing(skew[::-1], charge[::-1])
    assert forward == pytest.approx(-23) and backward == pytest.approx(-23)


def test_zero_crossing_bent_far_away():
    # a dead band far from zero must not move the fitted point
    skew = np.arange(-100, 101, 20.0)
    charge = np.where(skew < -50, -2.0, 0.05 * (skew - 5))
    assert zero_crossing(skew, charge) == pytest.approx(5)


@pytest.mark.parametrize("charge", [
    [1.0, 2.0, 3.0, 4.0],
    [-1.0, 1.0, -1.0, 1.0],
    [2.0, 1.0, -1.0, -2.0],
    [-1.0, float("nan"), 1.0, 2.0],
])
def test_zero_crossing_rejects(charge):
    with pytest.raises(ValueError):
        zero_crossing([-30.0, -10.0, 10.0, 30.0], charge)


def test_zero_crossing_repeated_skew():
    with pytest.raises(ValueError):
        zero_crossing([-10.0, -10.0, 10.0], [-1.0, -1.0, 1.0])


def test_flip_point_midway():
    assert flip_point([-2, -1, 0, 1, 2], [1, 1, 1, 0, 0]) == pytest.approx(0.5)


def test_flip_point_either_order():
    skew = [7.0, -3.0, 5.0, 1.0, 3.0]
    early = [False, True, False, True, True]
    assert flip_point(skew, early) == pytest.approx(4.0)
    assert flip_point(skew[::-1], early[::-1]) == pytest.approx(4.0)


@pytest.mark.parametrize("early", [
    [1, 1, 1, 1],
    [0, 0, 0, 0],
    [0, 0, 1, 1],
    [1, 0, 1, 0],
])
def test_flip_point_rejects(early):
    with pytest.raises(ValueError):
        flip_point([-3, -1, 1, 3], early)


def test_flip_point_length_mismatch():
    with pytest.raises(ValueError):
        flip_point([-1, 0, 1], [1, 0])


# DECISION DELAY

def test_decision_delay():
    t = np.arange(0, 40e-9, 1e-12)
    ref = square([5e-9, 25e-9], t)
    early = square([5.18e-9], t, high=20e-9)
    assert decision_delay(t, ref, early, 0.5, 5e-9) == pytest.approx(180e-12, abs=0.5e-12)
    assert decision_delay(t, ref, early, 0.5, 25e-9) == pytest.approx(180e-12, abs=0.5e-12)


def test_decision_delay_no_change():
    t = np.arange(0, 20e-9, 1e-12)
    ref = square([5e-9], t)
    with pytest.raises(ValueError):
        decision_delay(t, ref, np.ones_like(t), 0.5, 5e-9)
