import math
from pathlib import Path

import numpy as np
import pytest

from aaric import jitter
from aaric.dco import Code, Fit
from aaric.response import SampledLoop, bang_bang_ki

CASES = Path(__file__).parent / "cases" / "jitter"
FIT = Fit(3.7042e-9, 0.1076, 51.0, 0.02462, 0.421e9, Code(81))


# WHITE PERIOD NOISE

def test_white_period_noise_integrates_to_its_closed_form():
    # 100 fs a period at 750 MHz: L = f0^3 sigma^2 / f^2 = 4.22 / f^2
    offsets = np.geomspace(1e4, 25e6, 101)
    level = jitter.free_running(1e-26, 750e6, offsets)
    assert level[0] == pytest.approx(750e6 ** 3 * 1e-26 / 1e8)
    expected = math.sqrt(2 * 750e6 ** 3 * 1e-26 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 750e6)
    assert expected == pytest.approx(6.16e-12, rel=1e-3)
    assert jitter.jitter_ps(level, offsets, 750e6) == pytest.approx(expected * 1e12, rel=1e-6)


def test_cycle_variance_of_a_flat_isf_and_flat_noise():
    # h = 0.5 ps/fC and 1e-22 A^2/Hz all cycle long: sigma^2 = nodes h^2 S / 2 T
    frequency = np.geomspace(1e3, 1e10, 29)
    table = np.full((8, frequency.size), 1e-22)
    isf = np.full(jitter.GRID, 0.5e-12 / 1e-15)
    total, white = jitter.cycle_variance(isf, np.arange(8) / 8, {("m1", "white"): table}, frequency, 250e6, [1e6])
    expected = 5 * (0.5e3) ** 2 * 1e-22 / 2 / 250e6
    assert total[0] == pytest.approx(expected, rel=1e-9)
    assert white[0] == pytest.approx(expected, rel=1e-9)


def test_cycle_variance_takes_flicker_through_the_isf_mean_only():
    # An ISF of zero mean picks up no slow noise; a constant one does.
    frequency = np.geomspace(1e3, 1e10, 29)
    flicker = np.outer(np.ones(8), 1e-12 / frequency)
    grid = np.arange(jitter.GRID) / jitter.GRID
    sources = {("m1", "flicker"): flicker}
    odd, _ = jitter.cycle_variance(1e3 * np.sin(2 * np.pi * grid), np.arange(8) / 8, sources, frequency, 250e6, [1e4])
    flat, white = jitter.cycle_variance(np.full(jitter.GRID, 1e3), np.arange(8) / 8, sources, frequency, 250e6, [1e4])
    assert flat[0] == pytest.approx(5 * 1e6 * 1e-16 / (2 * 250e6), rel=1e-6)
    assert odd[0] < 1e-3 * flat[0]
    assert white[0] == 0


# MODULATOR, DITHER, REFERENCE AND VP

def test_first_order_modulator_level_and_total():
    lsb, clock = 1e6, 100e6
    low = jitter.modulator(lsb, clock, [1e3])[0]
    assert 10 * math.log10(low) == pytest.approx(-114.83, abs=0.01)
    # Phase of a held, first-order shaped step: variance 2 pi^2 lsb^2 / (9 clock^2) over all offsets
    f = np.linspace(1e3, 200 * clock, 2_000_001)
    total = np.trapezoid(2 * jitter.modulator(lsb, clock, f), f)
    assert total == pytest.approx(2 * math.pi ** 2 * lsb ** 2 / (9 * clock ** 2), rel=1e-2)


def test_dither_is_the_decision_noise_referred_to_the_input_below_the_integral_corner():
    sigma, lsb, k, fdco, fref = 15e-12, 1.3e6, 10, 750e6, 50e6
    loop = SampledLoop(0.25, bang_bang_ki(sigma, lsb, k, fdco, fref), fref)
    level = jitter.dither(loop, lsb, k, fdco, [100.0])[0]
    referred = sigma ** 2 * math.pi / 2 * 2 * (1 - 2 / math.pi) / fref
    assert level == pytest.approx((2 * math.pi * fdco) ** 2 * referred / 2, rel=1e-2)
    # Twice the step doubles the output noise above the loop, where the input no longer follows.
    high = jitter.dither(loop, lsb, k, fdco, [5e6])[0]
    assert jitter.dither(loop, 2 * lsb, k, fdco, [5e6])[0] == pytest.approx(4 * high, rel=1e-9)


def test_reference_floor_is_raised_by_n_inside_the_loop():
    loop = SampledLoop(0.25, 0.0018, 50e6)
    level = jitter.reference(loop, 15, [1e3], floor_dbc=-145.0)[0]
    assert 10 * math.log10(level) == pytest.approx(-145 + 20 * math.log10(15), abs=0.01)


def test_vp_noise_to_phase_noise():
    # 10 nV/rtHz on 0.42 GHz/V is 4.2 Hz/rtHz, so L = 17.64 / (2 f^2)
    s_frequency = 0.42e9 ** 2 * (10e-9) ** 2
    assert jitter.frequency_noise(s_frequency, [1e6])[0] == pytest.approx(17.64 / 2e12)


def test_gated_pump_keeps_duty_of_white_and_duty_squared_of_slow_noise():
    frequency = np.geomspace(1e3, 1e11, 81)
    white = jitter.gated([1e6], frequency, np.full(frequency.size, 1e-22), 0.01, 50e6)[0]
    assert white == pytest.approx(0.01 * 1e-22, rel=0.01)
    # noise that has died out well below the reference is only averaged
    slow = 1e-22 / (1 + (frequency / 1e6) ** 4)
    assert jitter.gated([1e3], frequency, slow, 0.01, 50e6)[0] == pytest.approx(1e-4 * 1e-22, rel=0.01)
    with pytest.raises(ValueError):
        jitter.gated([1e6], frequency, slow, 1.5, 50e6)


# MATRIX

def test_theta_of_the_study():
    assert jitter.theta(0, 30, 0.1) == 0
    assert jitter.theta(5, 16, 0.1) == pytest.approx(1 - 1 / 2.6 ** 2)
    assert jitter.theta(3, 10, 0.1076) == pytest.approx(0.6 * (1 - 1 / 2.076 ** 2))
    with pytest.raises(ValueError):
        jitter.theta(6, 10, 0.1)


def test_theta_at_code_matches_the_study_for_whole_rows():
    plain = Fit(3.7e-9, 0.1076, 51.0, 0.0, 0.42e9, Code(81))
    assert jitter.theta_at_code(plain, 0, 0) == 0
    assert jitter.theta_at_code(plain, 80, 0) == pytest.approx(jitter.theta(5, 16, 0.1076))
    # a fine cell on each stage adds beta_fine to each stage's load
    assert jitter.theta_at_code(FIT, 80, 5) == pytest.approx(1 - 1 / (1 + 0.1076 * 16 + 0.02462) ** 2)
    # a partial row lies between its neighbours
    assert jitter.theta_at_code(FIT, 78, 0) < jitter.theta_at_code(FIT, 79, 0) < jitter.theta_at_code(FIT, 80, 0)


def test_fine_word_lands_on_the_frequency():
    word = jitter.fine_word(FIT, 81, 750e6)
    assert 7 < word < 8
    assert jitter.fine_word(FIT, 81, FIT.frequency(81, 4)) == pytest.approx(4)
    with pytest.raises(ValueError):
        jitter.fine_word(FIT, 81, 800e6)


# LOOP SHAPING AND SUMS

def test_proportional_loop_gives_the_high_pass_corner():
    # |z - 1| / |z - 1 + g| = 1/sqrt(2) where cos(w) = 1 - g^2 / (2 (1 + g))
    g, fref = 0.25, 50e6
    corner = fref / (2 * math.pi) * math.acos(1 - g ** 2 / (2 * (1 + g)))
    assert corner == pytest.approx(1.784e6, rel=1e-3)
    loop = SampledLoop(g, 0.0, fref)
    level = jitter.shaped(loop, [1.0, 1.0, 1.0], [corner, corner / 10, 10e6 * 2.4])
    assert level[0] == pytest.approx(0.5, rel=1e-6)
    # a decade below, about (w / g)^2: 20 dB a decade
    w = 2 * math.pi * corner / 10 / fref
    assert level[1] == pytest.approx((w / g) ** 2, rel=0.02)
    assert level[2] > 0.9


def test_rss_in_either_order():
    assert jitter.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert jitter.rss([4.0, 3.0]) == pytest.approx(5.0)
    assert jitter.rss([1.0, 0.0, 2.0]) == pytest.approx(math.sqrt(5))
    with pytest.raises(ValueError):
        jitter.rss([])
    with pytest.raises(ValueError):
        jitter.rss([1.0, float("nan")])


# KICKED TRANSIENT

def test_shifts_from_edges_with_known_kicks():
    period = 3.8e-9
    kicks = np.array([5.3, 6.35, 7.4]) * period
    shifts = np.array([2e-12, -1.5e-12, 0.7e-12])
    series = []
    for offset in (0.0, 0.4 * period, 0.9 * period):
        edges = offset + period * np.arange(12)
        edges = edges + sum(s * (edges > k + 0.5e-9) for k, s in zip(kicks, shifts))
        series.append(edges)
    found, fitted, residual = jitter.fit_shifts(series, kicks, settle=0.5e-9)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert residual < 1e-16
    # the same edges with the kicks' signs swapped give the signs swapped
    flipped = [s - 2 * sum(x * (s > k + 0.5e-9) for k, x in zip(kicks, shifts)) for s in series]
    assert jitter.fit_shifts(flipped, kicks, settle=0.5e-9)[0] == pytest.approx(-shifts, abs=1e-16)


def test_shifts_need_an_edge_after_every_kick():
    period = 3.8e-9
    series = [period * np.arange(12)]
    with pytest.raises(ValueError):
        jitter.fit_shifts(series, np.array([5.3, 5.4]) * period, settle=0.5e-9)


def test_periodic_interpolation_wraps():
    grid = np.array([0.0, 0.95])
    values = jitter.periodic([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], grid)
    assert values[0] == pytest.approx(1.5)
    assert values[1] == pytest.approx(1.75)


# NGSPICE NOISE FILES

def test_stage_noise_file_reads_and_adds_up():
    f, totals, flicker = jitter.read_noise(CASES / "stage_noise.txt")
    assert f[0] == pytest.approx(1e3)
    assert len(totals) == 8
    assert all(np.all(flicker[name] <= totals[name] * 1.001) for name in totals)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter.read_noise(tmp_path / "absent.txt")


def test_garbled_noise_file_fails():
    with pytest.raises(ValueError):
        jitter.read_noise(CASES / "stage_noise_garbled.txt")


def test_noise_file_with_a_lost_device_fails(tmp_path):
    lines = (CASES / "stage_noise.txt").read_text().splitlines()
    header = lines[0].split()
    drop = [k for k, name in enumerate(header) if name.startswith("onoise.m.xinv.xm2")]
    cut = ["  ".join(w for k, w in enumerate(line.split()) if k not in drop) for line in lines]
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(jitter.BadNoise):
        jitter.read_noise(path)


def test_noise_file_without_total_fails(tmp_path):
    lines = (CASES / "stage_noise.txt").read_text().splitlines()
    path = tmp_path / "renamed.txt"
    path.write_text("\n".join([lines[0].replace("onoise_spectrum", "onoise_other")] + lines[1:]) + "\n")
    with pytest.raises(jitter.BadNoise):
        jitter.read_noise(path)


def test_kit_resistors_are_found_with_their_nodes():
    text = (".subckt bias EN VMID VDD VSS\nXR1 a VMID VSS sky130_fd_pr__res_xhigh_po W=0.69\n+ L=50 m=1\n"
            "XM1 a b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n")
    assert jitter.kit_resistors(text, "bias") == [("xr1", "a", "vmid", "sky130_fd_pr__res_xhigh_po W=0.69 L=50 m=1")]
    assert jitter.subckt_ports(text, "bias") == ["EN", "VMID", "VDD", "VSS"]
    with pytest.raises(ValueError):
        jitter.kit_resistors(text, "chargepump")
