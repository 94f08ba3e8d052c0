import math
from pathlib import Path

import numpy as np
import pytest

from aaric import loop
from aaric.loop import RunFailed, row_frequency, supply_power, word_for

# divider.raw is written by divider.cir in the same folder. The other raw files
# are copies of it cut short.
CASES = Path(__file__).parent / "cases" / "loop"

VDD = 1.8


def linear_row(step=2.5e6):
    return 600e6 + step * np.arange(11)


def uneven_row():
    # Steps of 1 to 10 MHz, so every interval has its own slope
    return 600e6 + np.cumsum(np.r_[0, np.arange(1, 11)]) * 1e6


# FINE WORD

def test_word_at_known_fraction():
    row = linear_row()
    assert word_for(row, row[3] + 0.375 * 2.5e6) == 3.375
    assert word_for(row, row[3] + 0.3 * 2.5e6) == 845 / 256
    assert word_for(row, row[3] + 0.3 * 2.5e6, bits=4) == 53 / 16


def test_word_uses_the_slope_of_its_own_step():
    row = uneven_row()
    assert word_for(row, row[6] + 0.25 * 7e6) == 6.25
    assert word_for(row, row[1] + 0.75 * 2e6) == 1.75


def test_word_at_codes_and_row_ends():
    row = uneven_row()
    assert [word_for(row, f) for f in row] == list(range(11))


@pytest.mark.parametrize("damage", ["swapped", "flat", "falling"])
def test_word_rejects_row_that_does_not_rise(damage):
    row = uneven_row()
    if damage == "swapped":
        row[[4, 5]] = row[[5, 4]]
    elif damage == "flat":
        row[7] = row[6]
    else:
        row = row[::-1]
    with pytest.raises(ValueError, match="rise"):
        word_for(row, 612e6)


def test_word_rejects_row_with_nan():
    row = uneven_row()
    row[5] = np.nan
    with pytest.raises(ValueError, match="rise"):
        word_for(row, row[2] + 0.5e6)


@pytest.mark.parametrize("row", [linear_row()[:10], np.append(linear_row(), 630e6)])
def test_word_rejects_row_of_wrong_length(row):
    with pytest.raises(ValueError, match="eleven"):
        word_for(row, 610e6)


@pytest.mark.parametrize("target", [600e6 - 1.0, 655e6 + 1.0])
def test_word_rejects_target_outside_row(target):
    with pytest.raises(ValueError, match="outside the fine row"):
        word_for(uneven_row(), target)


# ROW FREQUENCY

def test_row_frequency_at_whole_words():
    row = uneven_row()
    assert [row_frequency(row, float(k)) for k in range(11)] == list(row)


def test_row_frequency_at_fractional_words():
    row = uneven_row()
    assert row_frequency(row, 6.25) == pytest.approx(621e6 + 0.25 * 7e6, rel=1e-12, abs=0)
    assert row_frequency(row, 9.5) == pytest.approx(645e6 + 0.5 * 10e6, rel=1e-12, abs=0)
    assert row_frequency(row, 0.125) == pytest.approx(600e6 + 0.125 * 1e6, rel=1e-12, abs=0)


def test_row_frequency_inverts_word():
    row = uneven_row()
    for word in np.arange(0, 10 * 256 + 1, 37) / 256:
        assert word_for(row, row_frequency(row, word)) == word


def test_row_frequency_rejects_negative_word():
    with pytest.raises(ValueError):
        row_frequency(uneven_row(), -0.5)


# SUPPLY POWER

def supply_wave(high=-4e-3, low=-1e-3, period=2e-9, high_time=0.5e-9, edge=10e-12, cycles=8):
    # The source current sits at high for high_time from the start of each period and
    # at low after it. Edges are linear and centred on the nominal switching times,
    # so every window edge in a flat part gives an exact mean.
    starts = period * np.arange(cycles)
    corners_t = np.column_stack([starts - edge / 2, starts + edge / 2,
                                 starts + high_time - edge / 2, starts + high_time + edge / 2]).ravel()
    corners_i = np.tile([low, high, high, low], cycles)
    grid = np.linspace(-edge, period * cycles, 3001)
    t = np.union1d(corners_t, grid)
    return {"time": t, "i(vdd_pll)": np.interp(t, corners_t, corners_i)}


def test_power_over_whole_periods():
    wave = supply_wave()
    expected = VDD * (0.25 * 4e-3 + 0.75 * 1e-3)
    assert supply_power(wave, VDD, 1.3e-9, 1.3e-9 + 5 * 2e-9) == pytest.approx(expected, rel=1e-9, abs=0)
    assert supply_power(wave, VDD, 4.1e-9, 4.1e-9 + 2e-9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_power_over_part_periods():
    wave = supply_wave()
    assert supply_power(wave, VDD, 2.1e-9, 2.4e-9) == pytest.approx(VDD * 4e-3, rel=1e-9, abs=0)
    # 0.25 ns at 4 mA and 1.25 ns at 1 mA
    assert supply_power(wave, VDD, 2.25e-9, 3.75e-9) == pytest.approx(VDD * 1.5e-3, rel=1e-9, abs=0)


def test_power_sign_follows_source_current():
    # ngspice gives a source that delivers power a negative current
    wave = supply_wave(high=4e-3, low=1e-3)
    expected = -VDD * (0.25 * 4e-3 + 0.75 * 1e-3)
    assert supply_power(wave, VDD, 1.3e-9, 11.3e-9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_power_over_whole_record():
    # 2 ns at 4 mA and 6.01 ns at 1 mA, from the first sample to the last
    wave = supply_wave(cycles=4)
    t = wave["time"]
    expected = VDD * (2 * 4e-3 + 6.01 * 1e-3) / 8.01
    assert supply_power(wave, VDD, t[0], t[-1]) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 4e-9), (2e-9, 17e-9), (4e-9, 4e-9), (6e-9, 4e-9)])
def test_power_window_outside_record_raises(start, stop):
    with pytest.raises(ValueError, match="window"):
        supply_power(supply_wave(), VDD, start, stop)


# RAW FILE

def test_last_point_of_raw_file():
    names, values = loop._last_point(CASES / "divider.raw")
    assert names == ["time", "v(mid)", "v(vdd)", "i(vdd)"]
    assert values == pytest.approx([5e-9, 0.6, 1.8, -0.6e-3], rel=1e-12, abs=0)


@pytest.mark.parametrize("name, message", [
    ("cut_in_point.raw", "truncated"),
    ("no_values_section.raw", "no values"),
    ("empty_values.raw", "truncated"),
])
def test_damaged_raw_file_raises(name, message):
    with pytest.raises(RunFailed, match=message):
        loop._last_point(CASES / name)


def test_raw_file_cut_between_points_raises():
    with pytest.raises(RunFailed):
        loop._last_point(CASES / "cut_at_point.raw")


# DIVIDED EDGES OF THE OPEN-LOOP RUN

def open_run(div_edges, late=750e6, ndiv=15):
    return loop.OpenLoop(late, np.asarray(div_edges), False, 100e-12, 1.0, 5, late, ndiv)


def test_divided_edges_carried_on_at_the_late_frequency():
    run = open_run([7e-9, 27e-9], late=751e6)
    edges = run.divided(80e-9)
    assert edges[:2] == pytest.approx([7e-9, 27e-9])
    assert np.diff(edges[1:]) == pytest.approx([15 / 751e6] * (edges.size - 2), rel=1e-12)
    assert edges[-1] >= 80e-9 > edges[-2]


def test_divided_edges_use_the_ratio():
    edges = open_run([7e-9], late=500e6, ndiv=10).divided(50e-9)
    assert edges == pytest.approx([7e-9, 27e-9, 47e-9, 67e-9])


def test_divided_edges_need_an_edge_and_a_frequency():
    with pytest.raises(RunFailed):
        open_run([]).divided(80e-9)
    with pytest.raises(RunFailed):
        open_run([7e-9], late=float("nan")).divided(80e-9)


def test_divided_edges_shift_only_after_the_word_arrives():
    run = open_run([7e-9, 27e-9])
    edges = run.divided(30e-9, shift=1.5e6, since=2e-9)
    assert edges[0] == pytest.approx(7e-9 - 1.5e6 * 5e-9 / 751.5e6, rel=1e-12)
    assert edges[1] == pytest.approx(27e-9 - 1.5e6 * 25e-9 / 751.5e6, rel=1e-12)
    assert run.divided(30e-9, shift=1.5e6, since=8e-9)[0] == 7e-9


def test_reference_paired_with_the_first_divided_edge():
    # The pump's first edge lands the error plus the latency ahead of the
    # first divided edge, which comes late enough for the logic's burst.
    run = open_run([7e-9, 27e-9])
    plan = loop.place_reference(run, loop.STEP, 0.0)
    assert plan.first == 0 and plan.run_at == loop.RUN_AT
    assert plan.delay == pytest.approx(7e-9 - loop.STEP - 100e-12, rel=1e-12)
    # a lead of the divided edge, as a negative static error gives
    plan = loop.place_reference(run, -20e-12, 0.0)
    assert plan.delay == pytest.approx(7e-9 + 20e-12 - 100e-12, rel=1e-12)


def test_early_divided_edge_takes_a_reference_edge_with_the_pump_off():
    # A first divided edge at 2 ns is paired with a reference edge one period
    # ahead of the pump's first, and the burst waits for that edge to fall.
    run = open_run([2e-9, 22e-9])
    plan = loop.place_reference(run, loop.STEP, 0.0)
    assert plan.first == 1
    assert plan.delay + 1 / loop.FREF == pytest.approx(22e-9 - loop.STEP - 100e-12, rel=1e-12)
    assert plan.run_at > plan.delay + 0.5 / loop.FREF
    assert plan.delay + 1 / loop.FREF >= plan.run_at + loop.RUN_READY


def test_divided_edge_before_any_reference_is_refused():
    with pytest.raises(RunFailed, match="paired"):
        loop.place_reference(open_run([0.3e-9, 20.3e-9]), loop.STEP, 0.0)


# DECK CONTROL

def loop_environment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no dco_core here\n")
    return loop.Environment("header.spice", str(netlist), tmp_path, VDD, 27.0, "tt", 15)


def control_block(deck):
    lines = deck.read_text().splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_transistor_deck_sets_xtrtol_before_its_transient(tmp_path):
    env = loop_environment(tmp_path)
    deck = loop.write_deck(tmp_path / "open_loop.sp", env, ["* BODY"], 45e-9, 2.667e-11, ["v(div)"], trtol=7)
    control = control_block(deck)
    assert "set xtrtol=7" in control
    assert control.index("set xtrtol=7") < next(k for k, line in enumerate(control) if line.startswith("tran "))


def test_deck_without_trtol_leaves_ngspice_its_own(tmp_path):
    env = loop_environment(tmp_path)
    deck = loop.write_deck(tmp_path / "settle.sp", env, ["* BODY"], 2.5e-6, 8e-11, ["v(div)"])
    assert not any("trtol=" in line for line in deck.read_text().splitlines())


@pytest.mark.parametrize("step", [math.nan, 0.0, -2.667e-11, 2.667e-9])
def test_transistor_decks_refuse_a_step_that_is_not_the_sweeps(tmp_path, step):
    env = loop_environment(tmp_path)
    with pytest.raises(RunFailed):
        loop.open_loop(env, 81, 6, tmp_path / "open", step)
    with pytest.raises(RunFailed):
        loop.closed_loop(env, 81, 5.8, tmp_path / "closed", 6.8e-9, 22, {}, step)
    assert not (tmp_path / "open").exists() and not (tmp_path / "closed").exists()
