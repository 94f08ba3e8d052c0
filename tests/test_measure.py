import math
from pathlib import Path

import numpy as np
import pytest

from aaric.measure import (crossings, cycle_edges, duty_cycle, frequency, integrate_jitter, locked_cycles,
                           period_stats, periods, phase_errors, read_wrdata, spur_dbc, spur_levels,
                           static_error)

# The clock_200mhz_*.txt files are written by clock_200mhz.cir in the same folder.
CASES = Path(__file__).parent / "cases" / "wrdata"

FREF = 50e6
TDCO = 1 / 750e6


def clock(rises, high, edge=0.1e-9, step=5e-12):
    # Trapezoid between 0 and 1 whose 0.5 crossings fall at rises and rises + high
    rises = np.asarray(rises)
    corners_t = np.column_stack([rises - edge / 2, rises + edge / 2,
                                 rises + high - edge / 2, rises + high + edge / 2]).ravel()
    corners_v = np.tile([0.0, 1.0, 1.0, 0.0], rises.size)
    t = np.arange(rises[0] - edge, rises[-1] + high + edge, step)
    return t, np.interp(t, corners_t, corners_v)


def pm_edges(count, tones, start=0.0):
    # Rising edges of a 750 MHz clock whose phase carries sin tones (peak rad, Hz, phase)
    n = np.arange(count)
    t = n * TDCO
    for _ in range(6):
        phase = sum(peak * np.sin(2 * np.pi * f * t + offset) for peak, f, offset in tones)
        t = (n - phase / (2 * np.pi)) * TDCO
    return start + t


# WRDATA READER

def test_read_named_file():
    data = read_wrdata(CASES / "clock_200mhz_named.txt")
    assert list(data) == ["time", "v(clk)", "v(clkb)"]
    assert data["time"].size == 301
    assert data["time"][-1] == pytest.approx(15e-9, rel=1e-9, abs=0)
    assert data["v(clk)"][1] == pytest.approx(0.9)
    assert data["v(clkb)"][0] == pytest.approx(1.8)


def test_read_plain_file_takes_names_in_order():
    named = read_wrdata(CASES / "clock_200mhz_named.txt")
    plain = read_wrdata(CASES / "clock_200mhz_plain.txt", columns=["v(clk)", "v(clkb)"])
    np.testing.assert_array_equal(plain["v(clk)"], named["v(clk)"])
    np.testing.assert_array_equal(plain["v(clkb)"], named["v(clkb)"])
    assert list(read_wrdata(CASES / "clock_200mhz_plain.txt")) == ["time", "vector1", "vector2"]


def test_read_single_scale_and_selection():
    data = read_wrdata(CASES / "clock_200mhz_single.txt", columns=["V(CLKB)"])
    named = read_wrdata(CASES / "clock_200mhz_named.txt")
    assert list(data) == ["time", "V(CLKB)"]
    np.testing.assert_array_equal(data["V(CLKB)"], named["v(clkb)"])


def test_read_file_measures_clock():
    data = read_wrdata(CASES / "clock_200mhz_named.txt")
    assert frequency(data["time"], data["v(clk)"], 0.9) == pytest.approx(200e6, rel=1e-9, abs=0)
    assert duty_cycle(data["time"], data["v(clk)"], 0.9) == pytest.approx(30.0, abs=1e-6)
    assert duty_cycle(data["time"], data["v(clkb)"], 0.9) == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data"),
    ("ragged.txt", ":3: 3 columns"),
    ("not_a_number.txt", ":2: not a number"),
    ("not_finite.txt", ":2: non-finite"),
    ("skewed_scale.txt", "scale column 3"),
    ("odd_width.txt", "3 columns"),
    ("complex_ac.txt", "complex"),
])
def test_read_rejects_garbled_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


def test_read_rejects_missing_file_and_vector():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "absent.txt")
    with pytest.raises(ValueError, match="no vector v\\(out\\)"):
        read_wrdata(CASES / "clock_200mhz_named.txt", columns=["v(out)"])
    with pytest.raises(ValueError, match="2 vectors but 1 names"):
        read_wrdata(CASES / "clock_200mhz_plain.txt", columns=["v(clk)"])


# EDGES AND PERIODS

def test_crossings_of_asymmetric_triangle():
    # Rises over 3 ns and falls over 1 ns, so a swapped edge moves the answer by 2 ns
    t = np.array([0, 3, 4, 7, 8]) * 1e-9
    v = np.array([0, 1, 0, 1, 0])
    np.testing.assert_allclose(crossings(t, v, 0.25), [0.75e-9, 4.75e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(t, v, 0.25, rising=False), [3.75e-9, 7.75e-9], rtol=1e-12)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(6) * 1e-9
    v = np.array([0, 0.5, 1, 0.5, 0, 0.5])
    np.testing.assert_allclose(crossings(t, v, 0.5), [1e-9, 5e-9])
    np.testing.assert_allclose(crossings(t, v, 0.5, rising=False), [3e-9])


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0], [0]),
])
def test_crossings_rejects_bad_waveform(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


def test_frequency_of_sine():
    f = 123.4e6
    t = np.arange(0, 40 / f, 1 / (47.3 * f))
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t + 0.3)
    assert frequency(t, v, 0.9) == pytest.approx(f, rel=1e-6, abs=0)
    assert frequency(t, v, 0.9, skip=30) == pytest.approx(f, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="fewer than two"):
        frequency(t, v, 0.9, skip=39)
    with pytest.raises(ValueError, match="fewer than two"):
        frequency(t, v, 2.0)


def test_frequency_skips_start_up():
    # 10 slow cycles at 100 MHz, then 750 MHz
    t, v = clock(np.concatenate([10e-9 * np.arange(11), 110e-9 + TDCO * np.arange(21)]), 0.5e-9)
    assert frequency(t, v, 0.5, skip=11) == pytest.approx(750e6, rel=1e-9, abs=0)
    assert frequency(t, v, 0.5) < 400e6


def test_period_stats_of_alternating_periods():
    t, v = clock(np.cumsum([0] + [1.0e-9, 1.2e-9] * 5), 0.4e-9)
    np.testing.assert_allclose(periods(t, v, 0.5), [1.0e-9, 1.2e-9] * 5, rtol=1e-9)
    stats = period_stats(t, v, 0.5)
    assert stats["mean"] == pytest.approx(1.1e-9, rel=1e-9, abs=0)
    assert stats["std"] == pytest.approx(0.1e-9, rel=1e-9, abs=0)
    assert stats["min"] == pytest.approx(1.0e-9, rel=1e-9, abs=0)
    assert stats["max"] == pytest.approx(1.2e-9, rel=1e-9, abs=0)
    assert stats["count"] == 10


def test_duty_cycle_30_percent_and_inverse():
    t, v = clock(0.37e-9 + TDCO * np.arange(13), 0.3 * TDCO)
    assert duty_cycle(t, v, 0.5) == pytest.approx(30.0, abs=1e-6)
    assert duty_cycle(t, 1 - v, 0.5) == pytest.approx(70.0, abs=1e-6)
    assert frequency(t, v, 0.5) == pytest.approx(750e6, rel=1e-9, abs=0)


def test_duty_cycle_needs_a_whole_cycle():
    t, v = clock([1e-9], 0.3 * TDCO)
    with pytest.raises(ValueError, match="fewer than two"):
        duty_cycle(t, v, 0.5)


# LOOP PHASE

def clock_edges(count, period=1 / FREF, start=1e-9):
    return start + period * np.arange(count)


def test_phase_errors_constant_lag_and_swap():
    ref = clock_edges(30)
    div = ref + 150e-12
    np.testing.assert_allclose(phase_errors(ref, div)[1:], 150e-12, rtol=1e-6)
    np.testing.assert_allclose(phase_errors(div, ref)[:-1], -150e-12, rtol=1e-6)


def test_phase_errors_known_step():
    ref = clock_edges(30)
    lag = np.where(np.arange(30) < 12, 300e-12, -100e-12)
    errors = phase_errors(ref, ref + lag)
    np.testing.assert_allclose(errors[1:12], 300e-12, rtol=1e-6)
    np.testing.assert_allclose(errors[12:-1], -100e-12, rtol=1e-6)


def test_phase_errors_wrap_to_nearest_edge():
    # A lag of 0.7 of a reference period reads as a lead of 0.3
    ref = clock_edges(10)
    errors = phase_errors(ref, ref - 0.3e-9 + 0.7 / FREF)
    np.testing.assert_allclose(errors[1:-1], -0.3 / FREF - 0.3e-9, rtol=1e-6)


def test_phase_errors_outside_divided_record_is_nan():
    ref = clock_edges(10)
    errors = phase_errors(ref, ref[2:7] + 100e-12)
    assert np.isnan(errors[[0, 1, 2, 7, 8, 9]]).all()
    np.testing.assert_allclose(errors[3:7], 100e-12, rtol=1e-6)


def test_phase_errors_first_pair_takes_the_first_divided_edge():
    # The record starts with the PFD idle: reference edge 3 is the first that
    # a divided edge follows, 370 ps later, and the three before it have none.
    ref = clock_edges(10)
    div = ref[3:] + np.array([370e-12, 290e-12, 220e-12, 170e-12, 130e-12, 100e-12, 80e-12])
    errors = phase_errors(ref, div, first_pair=True)
    assert np.isnan(errors[:3]).all()
    np.testing.assert_allclose(errors[3:], [370e-12, 290e-12, 220e-12, 170e-12, 130e-12, 100e-12, 80e-12],
                               rtol=1e-6)
    assert np.isnan(phase_errors(ref, div)[3])


def test_phase_errors_first_pair_leaves_a_leading_divided_edge():
    ref = clock_edges(10)
    div = ref - 40e-12
    np.testing.assert_allclose(phase_errors(ref, div, first_pair=True)[:-1], -40e-12, rtol=1e-6)
    np.testing.assert_array_equal(phase_errors(ref, div, first_pair=True), phase_errors(ref, div))


@pytest.mark.parametrize("ref, div", [
    ([], [1e-9]),
    ([1e-9, 2e-9], [3e-9, 2e-9]),
    ([1e-9, np.nan], [1e-9, 2e-9]),
    ([[1e-9, 2e-9]], [1e-9, 2e-9]),
])
def test_phase_errors_rejects_bad_edges(ref, div):
    with pytest.raises(ValueError):
        phase_errors(ref, div)


def test_static_error_over_last_cycles():
    ref = clock_edges(40)
    lag = np.where(np.arange(40) < 25, 300e-12, 80e-12)
    div = ref + lag
    assert static_error(ref, div, last=10) == pytest.approx(80e-12, rel=1e-6, abs=0)
    assert static_error(div, ref, last=10) == pytest.approx(-80e-12, rel=1e-6, abs=0)
    assert static_error(ref, div, last=20) == pytest.approx((5 * 300e-12 + 15 * 80e-12) / 20, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="only 39"):
        static_error(ref, div, last=40)
    with pytest.raises(ValueError):
        static_error(ref, div, last=0)


def loop_record(errors, ndiv=15, delay=0.35e-9, jitter=0.0):
    # Reference edge k pairs with divided edge k + 1, so a spare divided edge lies at each end
    count = len(errors)
    dco = TDCO * np.arange(ndiv * (count + 3))
    launch = dco[ndiv * np.arange(count + 2)]
    div = launch + delay + jitter * (-1) ** np.arange(count + 2)
    ref = div[1:-1] - np.asarray(errors)
    return ref, div, dco


def settling_errors(count=40):
    # A 600 ps step halves every cycle onto 40 ps. It is within 200 ps from cycle 2 and moves
    # by less than 25 ps from cycle 5 on.
    return 600e-12 * 0.5 ** np.arange(count) + 40e-12


def test_locked_cycles_after_settling():
    ref, div, dco = loop_record(settling_errors())
    assert locked_cycles(ref, div, dco, 15) == 35
    assert locked_cycles(ref, div, dco, 15, settle_tol=50e-12) == 36
    assert locked_cycles(ref, div, dco, 14) == 0


def test_locked_cycles_wrong_count_in_known_cycle():
    ref, div, dco = loop_record(settling_errors())
    # Drop one DCO edge between the divided edges of cycle 30
    missing = np.searchsorted(dco, div[30]) + 3
    assert locked_cycles(ref, div, np.delete(dco, missing), 15) == 9
    # An extra divided edge inside cycle 30 breaks it as well
    extra = np.sort(np.append(div, div[30] + 5e-9))
    assert locked_cycles(ref, extra, dco, 15) == 9


def test_locked_cycles_error_beyond_tolerance():
    ref, div, dco = loop_record(np.full(40, 250e-12))
    assert locked_cycles(ref, div, dco, 15) == 0
    assert locked_cycles(ref, div, dco, 15, error_tol=300e-12) == 39
    ref, div, dco = loop_record(np.full(40, -250e-12))
    assert locked_cycles(ref, div, dco, 15) == 0
    assert locked_cycles(ref, div, dco, 15, error_tol=300e-12) == 39


def test_locked_cycles_divider_delay_of_one_dco_period():
    # Divided edges wander 2 ps either side of a DCO edge and still count 15 a cycle
    ref, div, dco = loop_record(settling_errors(), delay=TDCO, jitter=2e-12)
    assert locked_cycles(ref, div, dco, 15) == 35


def test_locked_cycles_ignores_cycles_past_the_records():
    ref, div, dco = loop_record(settling_errors())
    late = np.append(ref, ref[-1] + np.arange(2, 5) / FREF)
    assert locked_cycles(late, div, dco, 15) == 35
    assert locked_cycles(ref, div, dco[dco < div[-3]], 15) == 33


def test_locked_cycles_needs_overlapping_records():
    ref, div, dco = loop_record(settling_errors())
    with pytest.raises(ValueError, match="DCO record"):
        locked_cycles(ref, div, dco + 10e-6, 15)
    with pytest.raises(ValueError):
        locked_cycles(ref + 10e-6, div, dco, 15)


# SPECTRUM

def dbc(peak):
    return 20 * math.log10(peak / 2)


def test_spur_at_reference():
    edges = pm_edges(15 * 48, [(0.02, FREF, 0.4)], start=3.1e-9)
    level, where = spur_dbc(edges, FREF)
    assert where == FREF
    assert level == pytest.approx(-40.0, abs=0.02)


def test_spur_at_half_reference():
    edges = pm_edges(15 * 48, [(0.05, FREF / 2, 1.1)])
    level, where = spur_dbc(edges, FREF)
    assert where == FREF / 2
    assert level == pytest.approx(dbc(0.05), abs=0.02)
    assert dbc(0.05) == pytest.approx(-32.04, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_spur_picks_worst_in_either_order(first, second):
    edges = pm_edges(15 * 48, [(first, FREF, 0.2), (second, FREF / 2, 2.0)])
    levels = spur_levels(edges, FREF)
    assert levels[FREF] == pytest.approx(dbc(first), abs=0.02)
    assert levels[FREF / 2] == pytest.approx(dbc(second), abs=0.02)
    level, where = spur_dbc(edges, FREF)
    assert level == pytest.approx(dbc(0.03), abs=0.02)
    assert where == (FREF if first > second else FREF / 2)


def test_spur_of_few_cycles_in_short_record():
    # 12 reference cycles hold only three cycles of fref/4
    edges = pm_edges(15 * 12 + 7, [(0.04, FREF / 4, 0.9)])
    level, where = spur_dbc(edges, FREF)
    assert where == FREF / 4
    assert level == pytest.approx(dbc(0.04), abs=0.02)


def test_spur_of_pump_kick_pattern():
    # Two fast DCO cycles after each reference edge, with kicks alternating 1 % and 0.4 %,
    # give a pattern that repeats every 30 edges and is rich in harmonics
    kick = [np.array([1 + size] * 2 + [1 - 2 * size / 13] * 13) for size in (0.01, 0.004)]
    periods = np.concatenate(kick) * TDCO
    periods *= 30 * TDCO / periods.sum()
    edges = np.concatenate([[0.0], np.cumsum(np.tile(periods, 14))])[:15 * 13 + 1]
    deviation = edges[:30] - TDCO * np.arange(30)
    peak = 2 * np.abs(np.fft.fft(deviation)) / 30 * 2 * np.pi / TDCO
    levels = spur_levels(edges, FREF)
    assert levels[FREF] == pytest.approx(dbc(peak[2]), abs=0.1)
    assert levels[FREF / 2] == pytest.approx(dbc(peak[1]), abs=0.1)
    assert dbc(peak[2]) == pytest.approx(-35.96, abs=0.01)
    assert spur_dbc(edges, FREF)[1] == FREF


def test_spur_levels_of_clean_clock():
    levels = spur_levels(pm_edges(15 * 24, []), FREF, harmonics=(1, 2))
    assert sorted(levels) == sorted([FREF, 2 * FREF, FREF / 2, FREF / 3, FREF / 4])
    assert max(levels.values()) < -150


def test_spur_rejects_bad_record():
    with pytest.raises(ValueError, match="12 reference cycles"):
        spur_dbc(pm_edges(15 * 11, []), FREF)
    assert spur_dbc(pm_edges(15 * 11, [(0.02, FREF, 0)]), FREF, subharmonics=())[0] == pytest.approx(-40, abs=0.02)
    with pytest.raises(ValueError, match="strictly increasing"):
        spur_dbc(pm_edges(15 * 24, [])[::-1], FREF)
    with pytest.raises(ValueError, match="half the DCO"):
        spur_dbc(pm_edges(15 * 24, []), FREF, harmonics=(8,))
    with pytest.raises(ValueError):
        spur_dbc(pm_edges(15 * 24, []), FREF, subharmonics=(2.5,))


# PHASE NOISE

def test_jitter_of_flat_phase_noise():
    f = np.logspace(3, 8, 11)
    expected = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * 750e6)
    assert expected == pytest.approx(15.0e-12, abs=0.01e-12)
    assert integrate_jitter(f, np.full(f.size, -100.0), 10e3, 25e6, 750e6) == pytest.approx(expected, rel=1e-9, abs=0)


def test_jitter_of_20db_per_decade_slope():
    # L falls 20 dB a decade from -80 dBc/Hz at 10 kHz, which interpolation on a linear
    # frequency axis would overstate between the decade points.
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    level = -80 - 20 * np.log10(f / 1e4)
    expected = math.sqrt(2 * 1e-8 * 1e8 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 750e6)
    assert integrate_jitter(f, level, 10e3, 25e6, 750e6) == pytest.approx(expected, rel=1e-9, abs=0)


def test_jitter_of_10db_per_decade_slope():
    f = np.array([1e3, 1e5, 1e8])
    level = -90 - 10 * np.log10(f / 1e4)
    expected = math.sqrt(2 * 1e-9 * 1e4 * math.log(25e6 / 10e3)) / (2 * math.pi * 750e6)
    assert integrate_jitter(f, level, 10e3, 25e6, 750e6) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("f, level, f_lo, f_hi", [
    ([2e4, 1e8], [-100, -100], 10e3, 25e6),
    ([1e3, 2e7], [-100, -100], 10e3, 25e6),
    ([1e3, 1e8], [-100, -100, -100], 10e3, 25e6),
    ([1e8, 1e3], [-100, -100], 10e3, 25e6),
    ([1e3, 1e8], [-100, np.nan], 10e3, 25e6),
    ([1e3, 1e8], [-100, -100], 25e6, 10e3),
])
def test_jitter_rejects_bad_input(f, level, f_lo, f_hi):
    with pytest.raises(ValueError):
        integrate_jitter(f, level, f_lo, f_hi, 750e6)


def test_jitter_accepts_printed_band_edge():
    f = np.array([1e4, 2.49999999e7])
    value = integrate_jitter(f, [-100.0, -100.0], 10e3, 25e6, 750e6)
    assert value == pytest.approx(math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * 750e6), rel=1e-6, abs=0)


# PHASE IN CYCLES

def test_cycle_edges_of_a_steady_phase():
    t = np.linspace(0, 20e-9, 3001)
    edges = cycle_edges(t, 0.25 + 750e6 * t)
    assert edges == pytest.approx((np.arange(1, 16) - 0.25) / 750e6, abs=1e-15)


def test_cycle_edges_follow_a_frequency_step():
    # 500 MHz for 10 ns, then 600 MHz: edges 2 ns apart, then 1.667 ns
    t = np.linspace(0, 20e-9, 4001)
    phase = np.where(t < 10e-9, 500e6 * t, 5 + 600e6 * (t - 10e-9))
    edges = cycle_edges(t, phase)
    assert np.diff(edges[:4]) == pytest.approx([2e-9] * 3, rel=1e-9)
    assert np.diff(edges[-3:]) == pytest.approx([1 / 600e6] * 2, rel=1e-9)
    assert edges.size == 11


def test_cycle_edges_reject_a_falling_phase():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="falls"):
        cycle_edges(t, 5 - 1e9 * t)


def test_cycle_edges_reject_a_skipped_cycle():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="more than one cycle"):
        cycle_edges(t, 3e9 * t)


def test_cycle_edges_reject_garbled_input():
    with pytest.raises(ValueError):
        cycle_edges([0.0, 1e-9, 2e-9], [0.0, np.nan, 2.0])
    with pytest.raises(ValueError):
        cycle_edges([0.0], [0.0])
