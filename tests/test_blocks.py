import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from aaric import blocks
from aaric.blocks import (BlockFit, FitFailed, NearZero, bit_weights, flip_skew, launch_delay,
                          charge_slopes, pfd_settings,
                          measure_divider, measure_pump, near_zero, pump_currents, read_record, residues, slope,
                          trim_current)

ROOT = Path(__file__).resolve().parents[1]
WRDATA = Path(__file__).parent / "cases" / "wrdata"


# CHARGE AGAINST SKEW

def charge_lines(skews, up, down, up_offset=0.8e-15, down_offset=0.3e-15):
    skews = np.asarray(skews, dtype=float)
    return np.where(skews > 0, up_offset + up * skews, -down_offset + down * skews)


def test_pump_currents_known_slopes():
    skews = np.array([190e-12, -110e-12, 390e-12, -310e-12])
    up, down = pump_currents(skews, charge_lines(skews, 118e-6, 95e-6))
    assert up == pytest.approx(118e-6, rel=1e-9)
    assert down == pytest.approx(95e-6, rel=1e-9)

    # the sides must not be swapped
    up, down = pump_currents(skews, charge_lines(skews, 60e-6, 140e-6))
    assert (up, down) == pytest.approx((60e-6, 140e-6), rel=1e-9)


def test_pump_currents_reversed_pump():
    skews = np.array([190e-12, -110e-12, 390e-12, -310e-12])
    with pytest.raises(ValueError):
        pump_currents(skews, -charge_lines(skews, 118e-6, 95e-6))


def test_pump_currents_one_skew_a_side():
    skews = np.array([190e-12, -110e-12, 190e-12, -310e-12])
    with pytest.raises(ValueError):
        pump_currents(skews, charge_lines(skews, 118e-6, 95e-6))


def test_pump_currents_garbled():
    skews = np.array([190e-12, -110e-12, 390e-12, -310e-12])
    charges = charge_lines(skews, 118e-6, 95e-6)
    charges[2] = np.nan
    with pytest.raises(ValueError):
        pump_currents(skews, charges)
    with pytest.raises(ValueError):
        pump_currents(skews, charges[:3])


# CHARGE NEAR ZERO SKEW

# the pins' skews of the pump's near-zero slice at typical, and its fit there
NEAR_PINS = np.array([193.7, -106.5, 393.7, -306.4, -48.5, -28.5, -8.6, 11.5, 31.5, 51.6]) * 1e-12
TYPICAL = NearZero(iup=117.1e-6, idn=116.8e-6, q_late=5.07e-15, q_early=-2.20e-15, centre=1.5e-12, width=45e-12,
                   q_zero=1.28e-15)
SWAPPED = NearZero(iup=116.8e-6, idn=117.1e-6, q_late=2.20e-15, q_early=-5.07e-15, centre=-1.5e-12, width=45e-12,
                   q_zero=-1.28e-15)


@pytest.mark.parametrize("truth", [TYPICAL, SWAPPED], ids=["late_larger", "early_larger"])
def test_near_zero_known_answer(truth):
    rng = np.random.default_rng(3)
    charges = truth.charge(NEAR_PINS) + rng.normal(0, 0.02e-15, NEAR_PINS.size)
    found = near_zero(NEAR_PINS, charges)
    for name in ("iup", "idn", "q_late", "q_early", "width"):
        assert getattr(found, name) == pytest.approx(getattr(truth, name), rel=0.05), name
    assert found.centre == pytest.approx(truth.centre, abs=2e-12)


def test_near_zero_sides_not_swapped():
    found = near_zero(NEAR_PINS, TYPICAL.charge(NEAR_PINS))
    assert found.q_late > 0 > found.q_early
    assert abs(found.q_late) > abs(found.q_early)


def test_near_zero_of_a_linear_pump():
    line = NearZero(117e-6, 117e-6, 0.0, 0.0, 0.0, 30e-12, 0.0)
    found = near_zero(NEAR_PINS, 117e-6 * NEAR_PINS)
    assert found.iup == pytest.approx(117e-6, rel=1e-3)
    assert found.q_late == pytest.approx(0.0, abs=0.05e-15)
    assert found.q_early == pytest.approx(0.0, abs=0.05e-15)
    assert line.charge(NEAR_PINS) == pytest.approx(117e-6 * NEAR_PINS, abs=1e-21)


@pytest.mark.parametrize("missing", [[4, 5, 6], [7, 8], [0], [3]],
                         ids=["near_early", "near_late", "far_late", "far_early"])
def test_near_zero_missing_skew_fails(missing):
    keep = np.setdiff1d(np.arange(NEAR_PINS.size), missing)
    with pytest.raises(ValueError, match="need two skews"):
        near_zero(NEAR_PINS[keep], TYPICAL.charge(NEAR_PINS[keep]))


def test_near_zero_garbled():
    charges = TYPICAL.charge(NEAR_PINS)
    charges[5] = np.nan
    with pytest.raises(ValueError):
        near_zero(NEAR_PINS, charges)
    with pytest.raises(ValueError):
        near_zero(NEAR_PINS, charges[:-1])
    with pytest.raises(ValueError):
        near_zero(NEAR_PINS, -TYPICAL.charge(NEAR_PINS))


def model_at(up, down, release, current=118e-6):
    """A sharp PFD into a linear pump: the early releases set the offsets, and with zero skew
    inside the ramp the charge there is the two offsets less the charge of pulses released together."""
    together = current * (release - 491e-12) - 0.6e-15
    late = together + current * up
    early = together - current * down
    return NearZero(current, current, late, early, 0.0, 30e-12, late + early - together)


def probes():
    default, step = blocks.PFD_DEFAULT, blocks.PFD_PROBE
    return [model_at(*default)] + [model_at(*(value + step * (k == j) for j, value in enumerate(default)))
                                   for k in range(3)]


@pytest.mark.parametrize("target", [TYPICAL, SWAPPED], ids=["late_larger", "early_larger"])
def test_pfd_settings_known_answer(target):
    target = replace(target, q_zero=0.4 * target.q_late + 0.6 * target.q_early)
    fits = probes()
    solved = model_at(*pfd_settings(charge_slopes(*fits), fits[0], target, blocks.PFD_DEFAULT))
    for name in ("q_late", "q_early", "q_zero"):
        assert getattr(solved, name) == pytest.approx(getattr(target, name), rel=1e-6), name


def test_pfd_settings_refuse_a_negative_delay():
    fits = probes()
    low = NearZero(117e-6, 117e-6, -6e-15, -2.2e-15, 0.0, 30e-12, 3e-15)
    with pytest.raises(ValueError, match="too late"):
        pfd_settings(charge_slopes(*fits), fits[0], low, blocks.PFD_DEFAULT)
    with pytest.raises(ValueError, match="do not follow"):
        charge_slopes(fits[0], fits[0], fits[0], fits[0])


def test_charge_at_zero_skew_between_the_nearest():
    found = near_zero(NEAR_PINS, TYPICAL.charge(NEAR_PINS))
    expected = np.interp(0.0, [-8.6e-12, 11.5e-12], TYPICAL.charge([-8.6e-12, 11.5e-12]))
    assert found.q_zero == pytest.approx(expected, rel=1e-9)


def test_slope_needs_two_points():
    assert slope([1.0, 3.0], [2.0, 8.0]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        slope([1.0, 1.0], [2.0, 8.0])


# TRIM BITS

WEIGHTS = (11.8e-6, 23.5e-6, 46.2e-6, 90.3e-6)


def currents_at(base, weights, trims=(0, 1, 2, 4, 8, 15)):
    return {trim: trim_current(base, weights, trim) for trim in trims}


def test_bit_weights_recovered():
    base, weights = bit_weights(currents_at(26.7e-6, WEIGHTS))
    assert base == pytest.approx(26.7e-6)
    assert weights == pytest.approx(WEIGHTS)
    assert trim_current(base, weights, 15) == pytest.approx(26.7e-6 + sum(WEIGHTS))
    assert trim_current(base, weights, 10) == pytest.approx(26.7e-6 + WEIGHTS[1] + WEIGHTS[3])


@pytest.mark.parametrize("crossed", [(0, 1), (1, 3)])
def test_crossed_bits_show_as_swapped_weights(crossed):
    # T0 driving the DAC half of bit 1 and the reverse, as a crossed pair in the cell gives
    a, b = crossed
    cell = list(WEIGHTS)
    cell[a], cell[b] = cell[b], cell[a]
    _, weights = bit_weights(currents_at(26.7e-6, cell))
    assert weights[a] == pytest.approx(WEIGHTS[b])
    assert weights[b] == pytest.approx(WEIGHTS[a])
    linear = (weights[3] - weights[0]) / 7
    assert abs(weights[a] - linear * 2 ** a) > 0.25 * linear * 2 ** a


def test_bit_weights_missing_trim():
    currents = currents_at(26.7e-6, WEIGHTS)
    del currents[4]
    with pytest.raises(ValueError):
        bit_weights(currents)


def test_bit_weights_not_finite():
    currents = currents_at(26.7e-6, WEIGHTS)
    currents[2] = float("nan")
    with pytest.raises(ValueError):
        bit_weights(currents)


def fitted(**changes):
    values = dict(iup={0: 26.7e-6, 15: 189.7e-6}, idn={0: 25.3e-6, 15: 195.9e-6}, iup0=26.7e-6, idn0=25.3e-6,
                  wup=WEIGHTS, wdn=(11.7e-6, 23.3e-6, 46.3e-6, 91.7e-6), rz=3444.3, tflip=-1.79e-12,
                  tflip_bracket=(-3.5e-12, 0.0),
                  flop_timing=blocks.FlopTiming(280e-12, 310e-12, 520e-12, -1.8e-12), div_delay=803.2e-12, div_spread=0.2e-12, near={7: TYPICAL},
                  model_near={7: TYPICAL}, pfd_setting={7: (43.07e-12, 18.84e-12, 510.3e-12)}, seconds=87.0,
                  wall=47.0)
    values.update(changes)
    return BlockFit(**values)


def test_parameter_strings():
    result = fitted()
    words = dict(word.split("=") for word in result.pump_parameters().split())
    assert words["iup0"] == "26.700u"
    assert words["wup3"] == "90.300u"
    assert words["wdn0"] == "11.700u"
    assert words["idn0"] == "25.300u"
    assert float(words["rz"]) == pytest.approx(3444.3)
    assert sorted(words) == sorted(["iup0", "idn0", "rz"] + [f"w{side}{bit}" for side in ("up", "dn")
                                                            for bit in range(4)])
    assert result.flop_parameters() == "tflip=-1.79p"
    assert result.pfd_parameters(7) == "tearly_up=43.07p tearly_dn=18.84p trelease_up=510.30p"


def test_pfd_parameters_only_at_a_fitted_trim():
    # a loop at a trim whose near-zero fit was not made gets no setting of another trim
    with pytest.raises(blocks.FitFailed):
        fitted().pfd_parameters(8)


def test_additivity_sign():
    # trim 15 delivering less than its bits add up to reads negative
    result = fitted()
    expected = 100 * (189.7e-6 - (26.7e-6 + sum(WEIGHTS))) / 189.7e-6
    assert result.additivity("up") == pytest.approx(expected)
    assert result.additivity("up") < 0


# FLOP FLIP

def test_flip_between_two_skews():
    skews = np.array([-20, -10, 0, 10, 20]) * 1e-12
    early = skews < 5e-12
    flip, lo, hi = flip_skew(skews, early, early)
    assert flip == pytest.approx(5e-12)
    assert (lo, hi) == pytest.approx((0.0, 10e-12))

    # either order of the skews
    order = np.array([3, 0, 4, 2, 1])
    assert flip_skew(skews[order], early[order], early[order])[0] == pytest.approx(5e-12)


def test_flip_with_split_decision():
    skews = np.array([-4, -2, 0, 2, 4]) * 1e-12
    first = np.array([1, 1, 1, 0, 0], dtype=bool)
    second = np.array([1, 1, 0, 0, 0], dtype=bool)
    flip, lo, hi = flip_skew(skews, first, second)
    assert (flip, lo, hi) == pytest.approx((0.0, -2e-12, 2e-12))


def test_flip_not_bracketed():
    skews = np.array([-20, -10, 0]) * 1e-12
    early = np.ones(3, dtype=bool)
    with pytest.raises(ValueError):
        flip_skew(skews, early, early)


def test_flip_interleaved():
    skews = np.array([-20, -10, 0, 10]) * 1e-12
    early = np.array([1, 0, 1, 0], dtype=bool)
    with pytest.raises(ValueError):
        flip_skew(skews, early, early)


def test_flip_late_below_early():
    skews = np.array([-20, -10, 0, 10]) * 1e-12
    early = skews > 0
    with pytest.raises(ValueError):
        flip_skew(skews, early, early)


# DIVIDER DELAY

def test_residues():
    tap = np.arange(0, 20) * 1e-9
    assert residues(tap, [5.3e-9, 12.9e-9]) == pytest.approx([0.3e-9, 0.9e-9])
    with pytest.raises(ValueError):
        residues(tap[5:], [3e-9])


@pytest.mark.parametrize("delay", [0.8e-9, 1.9e-9, 2.95e-9])
def test_launch_delay_whole_periods(delay):
    period, check = 1 / 750e6, 1 / 637.5e6
    found, spread = launch_delay(delay % period, period, delay % check, check)
    assert found == pytest.approx(delay, abs=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-15)


def test_launch_delay_disagreeing_periods():
    period, check = 1 / 750e6, 1 / 637.5e6
    with pytest.raises(ValueError):
        launch_delay(0.2e-9, period, 0.3e-9 + 0.1e-9, check)
    with pytest.raises(ValueError):
        launch_delay(1.5e-9, period, 0.2e-9, check)


def square(t, rises, high, vdd=1.8, edge=50e-12):
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - high) / edge + 0.5, 0, 1)
    return vdd * v


def divider_wave(delay, ndiv=15, vdd=1.8):
    frequencies = {"main": ndiv * 50e6, "check": ndiv * 50e6 * 0.85}
    t = np.arange(0, 200e-9, 2e-12)
    wave = {"time": t}
    for name, frequency in frequencies.items():
        period = 1 / frequency
        taps = np.arange(0, 200e-9, period)
        wave[f"v(tap_{name})"] = square(t, taps, period / 2, vdd)
        wave[f"v(div_{name})"] = square(t, taps[::ndiv] + delay, 7 * period, vdd)
    return wave, frequencies


@pytest.mark.parametrize("delay", [0.803e-9, 1.62e-9])
def test_measure_divider_known_delay(delay):
    wave, frequencies = divider_wave(delay)
    found, spread = measure_divider(wave, 1.8, frequencies, 15)
    assert found == pytest.approx(delay, abs=0.5e-12)
    assert abs(spread) < 0.5e-12


def test_measure_divider_wrong_ratio():
    wave, frequencies = divider_wave(0.8e-9)
    with pytest.raises(FitFailed):
        measure_divider(wave, 1.8, frequencies, 14)


# PUMP CYCLES

def pump_wave(charges, rz=3.6e3, vdd=1.8, first=10e-9, tau=1.8e-9):
    """VP after each cycle's pulse, an exponential of area charge x rz, and the filter probe."""
    period = blocks.PUMP_PERIOD
    skews = np.concatenate([np.zeros(blocks.PUMP_LEAD), blocks.PUMP_SKEWS])
    t = np.arange(0, first + len(skews) * period, 5e-12)
    wave = {"time": t}
    ref_rises = first + period * np.arange(len(skews))
    lead = np.concatenate([np.zeros(blocks.PUMP_LEAD), np.ones(len(blocks.PUMP_SKEWS))])
    for trim in blocks.PUMP_TRIMS:
        q = np.concatenate([np.zeros(blocks.PUMP_LEAD), charges[trim]]) * lead
        vp = np.full_like(t, vdd / 2)
        for rise, skew, cycle_charge in zip(ref_rises, skews, q):
            after = t >= rise + max(skew, 0) + 200e-12
            vp[after] += cycle_charge * rz / tau * np.exp(-(t[after] - rise - max(skew, 0) - 200e-12) / tau)
        wave[f"v(ref_t{trim})"] = square(t, ref_rises, period / 2, vdd)
        wave[f"v(div_t{trim})"] = square(t, ref_rises + skews, period / 2, vdd)
        wave[f"v(vp_t{trim})"] = vp
        wave[f"v(vmid_t{trim})"] = np.full_like(t, vdd / 2)
    wave["v(vmid_probe)"] = np.full_like(t, vdd / 2)
    wave["v(vp_filter)"] = np.full_like(t, vdd / 2 + blocks.FORCED * rz)
    return wave


def test_measure_pump_known_charges():
    charges = {trim: charge_lines(blocks.PUMP_SKEWS, 20e-6 + 10e-6 * trim, 18e-6 + 9e-6 * trim)
               for trim in blocks.PUMP_TRIMS}
    rz, cycles = measure_pump(pump_wave(charges), 1.8, 10e-9)
    assert rz == pytest.approx(3.6e3)
    for trim in blocks.PUMP_TRIMS:
        skews, measured = cycles[trim]
        assert skews == pytest.approx(blocks.PUMP_SKEWS, abs=0.1e-12)
        assert measured == pytest.approx(charges[trim], rel=2e-3)
        up, down = pump_currents(skews, measured)
        assert up == pytest.approx(20e-6 + 10e-6 * trim, rel=5e-3)
        assert down == pytest.approx(18e-6 + 9e-6 * trim, rel=5e-3)


def test_measure_pump_missing_vector():
    charges = {trim: charge_lines(blocks.PUMP_SKEWS, 20e-6, 18e-6) for trim in blocks.PUMP_TRIMS}
    wave = pump_wave(charges)
    del wave["v(vp_t4)"]
    with pytest.raises(KeyError):
        measure_pump(wave, 1.8, 10e-9)


def test_measure_pump_dead_filter_probe():
    charges = {trim: charge_lines(blocks.PUMP_SKEWS, 20e-6, 18e-6) for trim in blocks.PUMP_TRIMS}
    wave = pump_wave(charges)
    wave["v(vp_filter)"] = wave["v(vmid_probe)"].copy()
    with pytest.raises(FitFailed):
        measure_pump(wave, 1.8, 10e-9)


# SIMULATOR OUTPUT

def test_read_record_missing_file():
    with pytest.raises(FitFailed):
        read_record(WRDATA / "no_such_file.txt", ["v(clk)"], 1e-9)


@pytest.mark.parametrize("name", ["not_a_number.txt", "ragged.txt", "empty.txt", "not_finite.txt"])
def test_read_record_garbled(name):
    with pytest.raises(FitFailed):
        read_record(WRDATA / name, ["v(clk)", "v(clkb)"], 1e-9)


def test_read_record_missing_vector():
    with pytest.raises(FitFailed):
        read_record(WRDATA / "clock_200mhz_named.txt", ["v(clk)", "v(vp_filter)"], 1e-9)


def test_read_record_short():
    assert read_record(WRDATA / "clock_200mhz_named.txt", ["v(clk)"], 15e-9)["time"][-1] == pytest.approx(15e-9)
    with pytest.raises(FitFailed):
        read_record(WRDATA / "clock_200mhz_named.txt", ["v(clk)"], 20e-9)


def test_simulate_broken_deck(tmp_path):
    deck = "broken deck\nvdd vdd 0 1.8\nxmissing vdd 0 no_such_cell\n.tran 1p 1n\n.end\n"
    with pytest.raises(FitFailed):
        blocks.simulate(tmp_path, "broken", deck, ["v(vdd)"], 1e-9)


# PUMP MODEL DEFAULTS

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_value(text, known):
    if text.startswith("{"):
        return eval(text.strip("{}"), {}, dict(known))
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    assert match, text
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def pump_model():
    """Parameters, with their defaults evaluated, and the joined lines of the pump_model subcircuit."""
    text = (ROOT / "model" / "blocks.spice").read_text()
    body = text[text.index(".subckt pump_model"):text.index(".ends pump_model")]
    lines = []
    for line in body.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    params = {}
    for word in lines[0].split()[17:]:
        name, value = word.split("=")
        params[name] = spice_value(value, params)
    return params, lines


def test_pump_model_default_weights_are_linear():
    params, _ = pump_model()
    for side in ("up", "dn"):
        step = (params[f"i{side}15"] - params[f"i{side}0"]) / 15
        for bit in range(4):
            assert params[f"w{side}{bit}"] == pytest.approx(step * 2 ** bit, rel=1e-12)


def source_current(expression, params, trim, steered=1.0):
    expression = re.sub(r"\{(\w+)\}", lambda m: repr(params[m.group(1)]), expression)
    expression = re.sub(r"v\(bit(\d),VSS\)", lambda m: str((trim >> int(m.group(1))) & 1), expression)
    expression = re.sub(r"v\((up|dn)_on,VSS\)", repr(steered), expression)
    return eval(expression)


@pytest.mark.parametrize("source, side", [("bsource_vp", "up"), ("bsink_vp", "dn")])
def test_pump_model_current_is_linear_in_trim(source, side):
    params, lines = pump_model()
    line = next(line for line in lines if line.split()[0] == source)
    expression = line.split("i=", 1)[1].replace(" ", "")
    mid = next(line for line in lines if line.split()[0] == source.replace("_vp", "_mid"))
    mid_expression = mid.split("i=", 1)[1].replace(" ", "")
    low, high = params[f"i{side}0"], params[f"i{side}15"]
    for trim in range(16):
        linear = low + (high - low) / 15 * trim
        assert source_current(expression, params, trim) == pytest.approx(linear, rel=1e-12)
        assert source_current(mid_expression, params, trim, steered=0.0) == pytest.approx(linear, rel=1e-12)
        assert source_current(expression, params, trim, steered=0.0) == 0.0


def test_pump_model_weights_change_one_bit():
    params, lines = pump_model()
    params = dict(params, wup2=100e-6)
    line = next(line for line in lines if line.split()[0] == "bsource_vp")
    expression = line.split("i=", 1)[1].replace(" ", "")
    assert source_current(expression, params, 4) == pytest.approx(params["iup0"] + 100e-6)
    assert source_current(expression, params, 3) == pytest.approx(params["iup0"] + params["wup0"] + params["wup1"])


# FLOP CLOCK TO OUTPUT

def flop_record(skews, delays, vdd=1.8, first=2.5e-9, step=2e-12):
    """One slice: REF at first + k FLOP_PERIOD, DIV skews[k] later, EARLY changing delays[k] after REF
    (None: no change), starting low."""
    t = np.arange(0, first + 4 * blocks.FLOP_PERIOD, step)

    def square(rises):
        v = np.zeros_like(t)
        for rise in rises:
            v[(t >= rise) & (t < rise + blocks.FLOP_PERIOD / 2)] = vdd
        return v

    refs = first + blocks.FLOP_PERIOD * np.arange(4) + 0.5 * step
    early = np.zeros_like(t)
    level = 0.0
    for ref, delay in zip(refs, delays):
        if delay is not None:
            level = vdd - level
            early[t >= ref + delay] = level
    return {"time": t, "v(ref_s0)": square(refs), "v(div_s0)": square(refs + np.asarray(skews)), "v(early_s0)": early}


def test_flop_delays_known_answer():
    skews = [-300e-12, 4e-12, 300e-12, -2e-12]
    wave = flop_record(skews, [290e-12, 640e-12, 305e-12, 700e-12])
    clear, skewed = blocks.flop_delays(wave, 1.8, 2.5e-9, 1)
    assert [d for _, d in clear] == pytest.approx([290e-12, 305e-12], abs=3e-12)
    assert [s for s, _ in skewed] == pytest.approx([4e-12, -2e-12], abs=3e-12)
    assert [d for _, d in skewed] == pytest.approx([640e-12, 700e-12], abs=3e-12)


def test_flop_delays_skip_edges_without_change():
    wave = flop_record([-300e-12, -5e-12, 300e-12, 5e-12], [290e-12, None, 305e-12, None])
    clear, skewed = blocks.flop_delays(wave, 1.8, 2.5e-9, 1)
    assert len(clear) == 2 and skewed == []


def test_flop_delays_garbled_record_fails():
    wave = flop_record([-300e-12, 4e-12, 300e-12, -2e-12], [290e-12, 640e-12, 305e-12, 700e-12])
    wave["v(early_s0)"] = np.where((wave["time"] > 3.5e-9) & (wave["time"] < 3.6e-9), 0.0, wave["v(early_s0)"])
    with pytest.raises(FitFailed):
        blocks.flop_delays(wave, 1.8, 2.5e-9, 1)
    del wave["v(early_s0)"]
    with pytest.raises(KeyError):
        blocks.flop_delays(wave, 1.8, 2.5e-9, 1)


def test_flop_timing_picks_in_either_order():
    clear = [(-300e-12, 290e-12), (300e-12, 310e-12)]
    skewed = [(1e-12, 500e-12), (-1e-12, 650e-12), (40e-12, 900e-12)]
    for order in (1, -1):
        timing = blocks.flop_timing(clear[::order], skewed[::order], -2e-12, 2e-12)
        assert timing.clear_fastest == 290e-12 and timing.clear_slowest == 310e-12
        # 40 ps lies outside the bracket and its margin, so its slow change is not the flip's
        assert timing.near_slowest == 650e-12 and timing.near_skew == -1e-12


def test_flop_timing_without_near_change_fails():
    with pytest.raises(FitFailed):
        blocks.flop_timing([(-300e-12, 290e-12)], [(40e-12, 500e-12)], -2e-12, 2e-12)
