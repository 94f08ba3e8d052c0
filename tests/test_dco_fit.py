import math

import numpy as np
import pytest

from aaric import dco
from aaric.dco import Code, Fit, Segment


def known_model(rows=40):
    return Fit(tmax=2.6e-9, beta=0.105, q=rows, beta_fine=0.024, kdp=0.42e9,
               kdp_code=Code(64), rows=rows)


def synthetic_table(model):
    coarse = sorted(set(range(0, 5 * model.rows + 1, 10)) | set(range(55, 75)) | {5 * model.rows})
    table = [(Code(k), model.frequency(k)) for k in coarse]
    table += [(Code(64, j), model.frequency(64, j)) for j in range(1, 11)]
    table += [(Code(64, 0, vp), model.frequency(64, 0, vp)) for vp in (-0.1, 0.1)]
    return table


# PERIOD EQUATION

def test_cells_fill_rows_across_stages():
    assert list(dco.cells_per_stage(0)) == [0, 0, 0, 0, 0]
    assert list(dco.cells_per_stage(7)) == [2, 2, 1, 1, 1]
    assert list(dco.cells_per_stage(10)) == [2, 2, 2, 2, 2]


def test_equation_ends():
    model = known_model()
    assert model.period(0) == pytest.approx(model.tmax)
    assert model.period(5 * model.rows) == pytest.approx(model.tmax / (1 + model.beta * model.rows))


@pytest.mark.parametrize("rows", [40, 51])
def test_fit_returns_known_parameters(rows):
    model = known_model(rows)
    result = dco.fit(synthetic_table(model), rows=rows)
    assert result.tmax == pytest.approx(model.tmax, rel=0.01)
    assert result.beta == pytest.approx(model.beta, rel=0.01)
    assert result.q == pytest.approx(rows, rel=0.01)
    assert result.beta_fine == pytest.approx(model.beta_fine, rel=0.01)
    assert result.kdp == pytest.approx(model.kdp, rel=0.01)
    assert result.kdp_code == Code(64)


def test_fit_sees_a_lower_proportional_gain():
    model = known_model()
    table = [(code, f - 0.5 * model.kdp * code.vp) for code, f in synthetic_table(model)]
    assert dco.fit(table, rows=model.rows).kdp == pytest.approx(0.5 * model.kdp, rel=0.01)


# BAD TABLES

def test_empty_table_raises():
    with pytest.raises(ValueError):
        dco.fit([])
    with pytest.raises(ValueError):
        dco.fit(None)


@pytest.mark.parametrize("damage", ["nan", "negative", "text", "pair", "duplicate"])
def test_garbled_table_raises(damage):
    table = synthetic_table(known_model())
    code, f = table[3]
    if damage == "nan":
        table[3] = (code, math.nan)
    elif damage == "negative":
        table[3] = (code, -f)
    elif damage == "text":
        table[3] = (code, "fast")
    elif damage == "pair":
        table[3] = (code.coarse, f)
    else:
        table.append((code, f * 1.01))
    with pytest.raises(ValueError):
        dco.fit(table, rows=40)


@pytest.mark.parametrize("missing", ["all_off", "all_on", "fine", "vp"])
def test_table_missing_a_part_raises(missing):
    model = known_model()
    keep = {
        "all_off": lambda c: c.coarse != 0,
        "all_on": lambda c: c.coarse != 5 * model.rows,
        "fine": lambda c: c.fine == 0,
        "vp": lambda c: c.vp == 0.0,
    }[missing]
    table = [(code, f) for code, f in synthetic_table(model) if keep(code)]
    with pytest.raises(ValueError):
        dco.fit(table, rows=model.rows)


def test_code_out_of_range_raises():
    with pytest.raises(ValueError):
        Code(256)
    with pytest.raises(ValueError):
        Code(10, 11)


# BAND STEPS

def test_largest_step_either_order():
    window = list(range(20, 26))
    base = {Code(k): 470e6 + 8e6 * (k - 20) for k in window}
    for big, small in ((21, 23), (23, 21)):
        table = dict(base)
        for k in window:
            if k > big:
                table[Code(k)] += 3e6
            if k > small:
                table[Code(k)] += 1e6
        step, at = dco.largest_step(table, window)
        assert at == big
        assert step == pytest.approx(11e6)


def test_largest_step_ignores_steps_outside_the_band():
    window = [0, 1, 2, 3]
    table = {Code(0): 300e6, Code(1): 400e6, Code(2): 480e6, Code(3): 489e6}
    assert dco.largest_step(table, window) == (pytest.approx(80e6), 1)


# CODE PICKING

def test_pick_lands_on_target():
    model = known_model(51)
    coarse, word = dco.pick(model, 750e6)
    assert 1 <= word <= 9
    whole = int(word)
    f = model.frequency(coarse, whole) + (word - whole) * (
        model.frequency(coarse, whole + 1) - model.frequency(coarse, whole))
    assert f == pytest.approx(750e6, abs=0.1e6)


def test_pick_outside_range_raises():
    model = known_model(51)
    with pytest.raises(ValueError):
        dco.pick(model, 0.5 / model.tmax)
    with pytest.raises(ValueError):
        dco.pick(model, 10e9)


# FREQUENCY EXTRACTION

def test_analyse_reads_each_segment():
    vdd = 1.8
    plan = [(Code(0), 400e6, 2e-3), (Code(1), 700e6, 5e-3), (Code(2), 500e6, 3e-3)]
    segments, t0 = [], 0.0
    for code, f, _ in plan:
        segments.append(Segment(code, f, t0, t0 + 3 / f, t0 + 10 / f))
        t0 += 10 / f
    time = np.linspace(0, t0, 200001)
    phase = np.zeros_like(time)
    current = np.zeros_like(time)
    for segment, (_, f, amps) in zip(segments, plan):
        inside = time >= segment.start
        phase[inside] = 2 * np.pi * f * (time[inside] - segment.start) + 0.3
        current[inside] = -amps
    out = vdd / 2 * (1 + np.sin(phase))
    frequency, power = dco.analyse({"time": time, "v(out)": out, "i(vdd)": current}, segments, vdd)
    assert frequency == pytest.approx([f for _, f, _ in plan], rel=1e-4)
    assert power == pytest.approx([vdd * a for _, _, a in plan], rel=1e-3)


def test_analyse_with_too_few_cycles_raises():
    vdd = 1.8
    time = np.linspace(0, 10e-9, 10001)
    out = vdd / 2 * (1 + np.sin(2 * np.pi * 200e6 * time))
    data = {"time": time, "v(out)": out, "i(vdd)": np.zeros_like(time)}
    with pytest.raises(ValueError):
        dco.analyse(data, [Segment(Code(0), 1e9, 0.0, 0.0, 6e-9)], vdd)


# TIME STEP

def test_compared_step_is_a_fraction_of_the_compared_period():
    assert dco.compared_step(750e6) == pytest.approx(1 / 37.5e9, rel=1e-12)
    assert dco.compared_step(500e6) == pytest.approx(40e-12, rel=1e-12)
    assert dco.compared_step(750e6, 100) == pytest.approx(0.5 * dco.compared_step(750e6), rel=1e-12)


@pytest.mark.parametrize("frequency, steps", [(0.0, 50), (-750e6, 50), (math.nan, 50), (math.inf, 50),
                                              (750e6, 0), (750e6, math.nan), ("fast", 50)])
def test_compared_step_rejects_bad_input(frequency, steps):
    with pytest.raises(ValueError):
        dco.compared_step(frequency, steps)


def test_sweep_deck_holds_the_step_at_the_default_trtol(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no dco_core here\n")
    segments = [Segment(Code(81), 760e6, 0.0, 2e-9, 6e-9), Segment(Code(81, 10), 770e6, 6e-9, 8e-9, 12e-9)]
    step = dco.compared_step(750e6)
    deck = dco.write_deck(tmp_path / "sweep.sp", "header.spice", netlist, 1.8, segments, step=step)
    lines = deck.read_text().splitlines()
    assert ".option method=trap klu" in lines
    assert f".tran {step:.4g} 1.2e-08 0 {step:.4g}" in lines
    assert not any("trtol=" in line for line in lines)


# SPLIT INTO RUNS

def test_split_keeps_every_code_once_in_frequency_order():
    prior = dco.prior_for("tt", 1.80, 27)
    codes, _, _ = dco.plan_codes(prior)
    groups = dco.split(codes, prior.frequency, 4)
    assert len(groups) == 4
    joined = [code for group in groups for code in group]
    assert sorted(joined, key=str) == sorted(codes, key=str)
    tops = [max(prior.frequency(code) for code in group) for group in groups]
    bottoms = [min(prior.frequency(code) for code in group) for group in groups]
    assert all(top <= bottom for top, bottom in zip(tops, bottoms[1:]))


def test_split_makes_the_longest_run_short():
    # One slow code takes longer than the three fast ones together, so the
    # best of two runs holds it alone, given first or last.
    speeds = {Code(0): 100e6, Code(1): 300e6, Code(2): 310e6, Code(3): 320e6}
    guess = speeds.__getitem__
    for codes in ([Code(0), Code(1), Code(2), Code(3)], [Code(3), Code(2), Code(1), Code(0)]):
        groups = dco.split(codes, guess, 2)
        assert groups == [[Code(0)], [Code(1), Code(2), Code(3)]]


def test_split_into_more_runs_than_codes_gives_one_code_a_run():
    guess = lambda code: 500e6 + code.coarse * 1e6
    groups = dco.split([Code(5), Code(3)], guess, 4)
    assert groups == [[Code(3)], [Code(5)]]


# BAND PLANNING

def first_table(frequency):
    return [(Code(k), frequency(k)) for k in dco.FIRST_CODES]


def test_known_curve_gives_known_window():
    model = known_model(51)
    curve = dco.plan_curve(first_table(model.frequency))
    codes, window, centre = dco.plan_codes(curve)
    assert (window[0], window[-1], centre) == (8, 55, 45)
    assert window == list(range(8, 56))
    assert Code(45, dco.FINE_CELLS) in codes and Code(45, 0, 0.1) in codes


def test_planned_curve_passes_through_measured_codes():
    model = known_model(51)
    curve = dco.plan_curve(first_table(lambda k: 1.05 * model.frequency(k)))
    for k in (0, 30, 48, 70, 127, 200, 255):
        assert curve.frequency(Code(k)) == pytest.approx(1.05 * model.frequency(k), rel=1e-6)


def test_bent_curve_window_brackets_the_band():
    # A bend of 4% mid-range, which the period equation alone misses by about 3%
    model = known_model(51)

    def truth(k):
        return model.frequency(k) * (1 + 0.04 * math.sin(math.pi * k / dco.COARSE_CELLS))

    curve = dco.plan_curve(first_table(truth))
    _, window, centre = dco.plan_codes(curve)
    assert truth(window[0]) <= dco.BAND_LOW and truth(window[0] + 3) > dco.BAND_LOW
    assert truth(window[-1]) >= dco.BAND_HIGH and truth(window[-1] - 4) < dco.BAND_HIGH
    nearest = min(range(dco.COARSE_CELLS + 1), key=lambda k: abs(truth(k) - 750e6))
    assert abs(centre - nearest) <= 1


def test_slower_curve_moves_the_window_up():
    model = known_model(51)
    _, fast, _ = dco.plan_codes(dco.plan_curve(first_table(model.frequency)))
    _, slow, _ = dco.plan_codes(dco.plan_curve(first_table(lambda k: 0.5 * model.frequency(k))))
    assert slow[0] > fast[-1]


class Line:
    def __init__(self, offset):
        self.offset = offset

    def frequency(self, code):
        return 400e6 + 5e6 * code.coarse + self.offset


@pytest.mark.parametrize("offset, centre", [(1.5e6, 70), (3.5e6, 69)])
def test_centre_is_the_nearest_code_either_side(offset, centre):
    _, _, picked = dco.plan_codes(Line(offset))
    assert picked == centre


def test_curve_short_of_790_mhz_fails():
    slow = Fit(tmax=5e-9, beta=0.02, q=51, beta_fine=0.005, kdp=0.0, kdp_code=Code(0))
    curve = dco.plan_curve(first_table(slow.frequency))
    with pytest.raises(ValueError, match="below 790 MHz"):
        dco.plan_codes(curve)


def test_curve_above_475_mhz_at_code_0_fails():
    fast = Fit(tmax=1.5e-9, beta=0.105, q=51, beta_fine=0.025, kdp=0.0, kdp_code=Code(0))
    curve = dco.plan_curve(first_table(fast.frequency))
    with pytest.raises(ValueError, match="above 475 MHz"):
        dco.plan_codes(curve)


@pytest.mark.parametrize("damage", ["no_code_0", "no_top", "nan", "one_code"])
def test_bad_first_sweep_raises(damage):
    table = first_table(known_model(51).frequency)
    if damage == "no_code_0":
        table = table[1:]
    elif damage == "no_top":
        table = table[:-1]
    elif damage == "nan":
        table[2] = (table[2][0], math.nan)
    else:
        table = [table[0], table[-1]]
    with pytest.raises(ValueError):
        dco.plan_curve(table)
