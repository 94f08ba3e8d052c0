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
    assert level[0] == pytest.approx(750e6 ** 3 * 1e-26 / 1e8, rel=1e-12, abs=0)
    expected = math.sqrt(2 * 750e6 ** 3 * 1e-26 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 750e6)
    assert expected == pytest.approx(6.16e-12, rel=1e-3, abs=0)
    assert jitter.jitter_ps(level, offsets, 750e6) == pytest.approx(expected * 1e12, rel=1e-6)


def test_cycle_variance_of_a_flat_isf_and_flat_noise():
    # h = 0.5 ps/fC and 1e-22 A^2/Hz all cycle long: sigma^2 = nodes h^2 S / 2 T
    frequency = np.geomspace(1e3, 1e10, 29)
    table = np.full((8, frequency.size), 1e-22)
    isf = np.full(jitter.GRID, 0.5e-12 / 1e-15)
    total, white = jitter.cycle_variance(isf, np.arange(8) / 8, {("m1", "white"): table}, frequency, 250e6, [1e6])
    expected = 5 * (0.5e3) ** 2 * 1e-22 / 2 / 250e6
    assert total[0] == pytest.approx(expected, rel=1e-9, abs=0)
    assert white[0] == pytest.approx(expected, rel=1e-9, abs=0)


def test_cycle_variance_takes_flicker_through_the_isf_mean_only():
    # An ISF of zero mean picks up no slow noise; a constant one does.
    frequency = np.geomspace(1e3, 1e10, 29)
    flicker = np.outer(np.ones(8), 1e-12 / frequency)
    grid = np.arange(jitter.GRID) / jitter.GRID
    sources = {("m1", "flicker"): flicker}
    odd, _ = jitter.cycle_variance(1e3 * np.sin(2 * np.pi * grid), np.arange(8) / 8, sources, frequency, 250e6, [1e4])
    flat, white = jitter.cycle_variance(np.full(jitter.GRID, 1e3), np.arange(8) / 8, sources, frequency, 250e6, [1e4])
    assert flat[0] == pytest.approx(5 * 1e6 * 1e-16 / (2 * 250e6), rel=1e-6, abs=0)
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
    assert jitter.frequency_noise(s_frequency, [1e6])[0] == pytest.approx(17.64 / 2e12, rel=1e-12, abs=0)


def test_gated_pump_keeps_duty_of_white_and_duty_squared_of_slow_noise():
    frequency = np.geomspace(1e3, 1e11, 81)
    white = jitter.gated([1e6], frequency, np.full(frequency.size, 1e-22), 0.01, 50e6)[0]
    assert white == pytest.approx(0.01 * 1e-22, rel=0.01, abs=0)
    # noise that has died out well below the reference is only averaged
    slow = 1e-22 / (1 + (frequency / 1e6) ** 4)
    assert jitter.gated([1e3], frequency, slow, 0.01, 50e6)[0] == pytest.approx(1e-4 * 1e-22, rel=0.01, abs=0)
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
    assert fitted == pytest.approx(period, rel=1e-9, abs=0)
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


RING_LAG = 0.6             # cycles from one node to the next: an inversion and a tenth of a period
ISF_PEAK = 0.3             # cycle after the kicked node rises
ISF_MEAN = 400.0           # s/C
ISF_DEPTH = 0.5


def ring_isf(phase):
    return ISF_MEAN * (1 + ISF_DEPTH * np.cos(2 * np.pi * (np.asarray(phase) - ISF_PEAK)))


def kicked_ring(period, vdd, ramp=0.3e-9):
    """Sine waves on the ring nodes, each kick of the schedule moving every later edge by q ring_isf(phase)."""
    times, charges = jitter.kick_schedule(period)
    t = np.arange(0.0, times[-1] + 2.5 * period, period / jitter.STEPS_PER_CYCLE)
    kicked = jitter.RING_NODES.index(jitter.KICK_NODE) * RING_LAG
    delay = np.zeros_like(t)
    moved = 0.0
    for centre, charge in zip(times + jitter.KICK_WIDTH / 2, charges):
        shift = charge * ring_isf(((centre - moved) / period - kicked) % 1.0)
        u = np.clip((t - centre) / ramp, 0.0, 1.0)
        delay += shift * u * u * (3 - 2 * u)
        moved += shift
    data = {"time": t}
    for k, node in enumerate(jitter.RING_NODES):
        data[f"v({node})"] = vdd / 2 * (1 + np.sin(2 * np.pi * ((t - delay) / period - k * RING_LAG)))
    return data, times, charges


def test_isf_of_a_kicked_ring_peaks_where_the_kicks_move_the_edges_most():
    period, vdd = 3.7e-9, 1.8
    sense = jitter.sensitivity(*kicked_ring(period, vdd), vdd)
    assert sense.period == pytest.approx(period, rel=1e-9, abs=0)
    assert sense.isf == pytest.approx(ring_isf(sense.phase), rel=1e-3)

    # Peak from the first harmonic's phase
    isf = jitter.periodic(sense.phase, sense.isf, np.arange(jitter.GRID) / jitter.GRID)
    peak = -np.angle(np.fft.fft(isf)[1]) / (2 * np.pi)
    assert abs((peak - ISF_PEAK + 0.5) % 1.0 - 0.5) < 1 / 64

    # Bias points start on the kicked node's rising edge
    phase, _, vout = jitter.bias_points(sense)
    assert phase[16] == 0.25
    assert vout[0] == pytest.approx(vdd / 2, abs=1e-3)
    assert vout[16] == pytest.approx(vdd, abs=1e-3)


def test_noise_at_the_isf_peak_counts_more_than_half_a_cycle_away():
    # h0 (1 + m cos 2 pi (x - xp)) against S (1 + cos 2 pi (x - xn)):
    # sigma^2 = nodes h0^2 S (1 + m^2 / 2 + m cos 2 pi (xn - xp)) / 2 f0, a ratio of 2.6 for m = 0.5
    period, vdd, level = 3.7e-9, 1.8, 1e-22
    sense = jitter.sensitivity(*kicked_ring(period, vdd), vdd)
    isf = jitter.periodic(sense.phase, sense.isf, np.arange(jitter.GRID) / jitter.GRID)
    phase, _, _ = jitter.bias_points(sense)
    frequency = np.geomspace(1e3, 1e10, 29)

    def variance(centre):
        table = np.outer(level * (1 + np.cos(2 * np.pi * (phase - centre))), np.ones(frequency.size))
        return jitter.cycle_variance(isf, phase, {("m1", "white"): table}, frequency, 1 / sense.period, [1e6])[0][0]

    def closed(lag):
        return (jitter.STAGES * ISF_MEAN ** 2 * level * period / 2
                * (1 + ISF_DEPTH ** 2 / 2 + ISF_DEPTH * math.cos(2 * math.pi * lag)))

    ratio = closed(0) / closed(0.5)
    assert ratio == pytest.approx(2.6)
    assert variance(ISF_PEAK) == pytest.approx(closed(0), rel=0.01, abs=0)
    assert variance(ISF_PEAK) / variance(ISF_PEAK + 0.5) == pytest.approx(ratio, rel=0.01)

    # A sixteenth of a cycle off moves the ratio by 8%, well outside the tolerance.
    skewed = variance(ISF_PEAK + 1 / 16) / variance(ISF_PEAK + 1 / 16 + 0.5)
    assert skewed < 0.95 * ratio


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


# VP NOISE

VP_FREQUENCY = np.geomspace(1e3, 1e10, 71)
VP_FILES = ("vp_op.txt", "vp_idle.txt", "vp_resistor_0.txt", "vp_op_up.txt", "vp_up.txt", "vp_op_dn.txt", "vp_dn.txt")
FILTER_OHMS = 3.44e3
FILTER_FARADS = 2e-12
HEAD_OHMS = 300.0          # in series with the body, inside the kit resistor
CELSIUS = 27.0
KT = jitter.BOLTZMANN * (CELSIUS + 273.15)
PUMP_CURRENT = 118e-6
FREF = 50e6
VMID_NOISE = 4e-18         # V^2/Hz, white
VMID_FLICKER = 1e-13       # V^2, over f
OFF_NOISE = 1e-27          # A^2/Hz of each pump half while off
HALVES = {"up": ("onoise.m.xpump.xm3.msky130_fd_pr__pfet_01v8", 110e-6, 0.25),    # device, current, overdrive
          "dn": ("onoise.m.xpump.xm4.msky130_fd_pr__nfet_01v8", 95e-6, 0.2)}
FILTER_RESISTOR = [("xpump.xr1", "vp", "vmid", "sky130_fd_pr__res_xhigh_po W=0.69 L=10")]


def filter_impedance(f):
    """|Z|^2 at VP of the resistor to VMID beside the capacitance on VP."""
    return FILTER_OHMS ** 2 / (1 + (2 * np.pi * np.asarray(f) * FILTER_OHMS * FILTER_FARADS) ** 2)


def channel_noise(current, overdrive):
    """4 k T gamma gm of the pump's on units, gamma = 2/3 and gm = 2 I / Vov."""
    return 4 * KT * (2 / 3) * 2 * current / overdrive


def write_table(path, names, columns):
    rows = [" " + " ".join(f"{name:<22}" for name in names)]
    rows += [" " + " ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def write_noise(path, devices):
    names, columns = ["frequency"], [VP_FREQUENCY]
    for name, (white, flicker) in devices.items():
        names += [name, name + (".1overf" if name.startswith("onoise.") else "_1overf")]
        columns += [np.sqrt(white + flicker), np.sqrt(flicker)]
    total = sum(white + flicker for white, flicker in devices.values())
    write_table(path, names + ["onoise_spectrum"], columns + [np.sqrt(total)])


def write_vp_case(folder, scale=1.0):
    """VP files of ngspice for FILTER_OHMS beside FILTER_FARADS, with the pump halves
    measured at scale times their HALVES currents."""
    z2 = filter_impedance(VP_FREQUENCY)
    divider = z2 / FILTER_OHMS ** 2
    none = np.zeros_like(VP_FREQUENCY)
    vmid = (VMID_NOISE * divider, VMID_FLICKER / VP_FREQUENCY * divider)
    idle = {"onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": vmid,
            "onoise_r.xpump.xr1.rhead": (4 * KT * HEAD_OHMS * divider, none)}
    idle.update({device: (OFF_NOISE * z2, none) for device, _, _ in HALVES.values()})
    write_noise(folder / "vp_idle.txt", idle)
    write_table(folder / "vp_op.txt", ["v-sweep", "v(vp)", "v(vmid)", "i(vtwin0)"],
                [[0.0], [0.9], [0.9], [-0.1 / FILTER_OHMS]])
    write_table(folder / "vp_resistor_0.txt", ["frequency", "vm(vp)"], [VP_FREQUENCY, np.sqrt(z2)])
    for (half, (device, current, overdrive)), sign in zip(HALVES.items(), (1, -1)):
        on = dict(idle)
        on[device] = (OFF_NOISE * z2 + channel_noise(scale * current, overdrive) * z2, none)
        write_noise(folder / f"vp_{half}.txt", on)
        write_table(folder / f"vp_op_{half}.txt", ["v-sweep", "v(vp)", "v(vmid)"],
                    [[0.0], [0.9 + sign * scale * current * FILTER_OHMS], [0.9]])


def vp_case_noise(folder, pump_current=PUMP_CURRENT):
    return jitter.vp_noise(folder, FILTER_RESISTOR, CELSIUS, pump_current, FILTER_OHMS, FREF)


def test_vp_noise_is_the_filter_resistor_and_the_gated_pump_through_the_filter(tmp_path):
    # S = S_vmid |Z / R|^2 + 2 S_off |Z|^2 + 4kT / R |Z|^2 + d |Z|^2 sum(4kT gamma gm), d = t_reset fref.
    # The twin's R takes in the heads, so their own noise in the ngspice run must stay out.
    write_vp_case(tmp_path)
    f, total, parts = vp_case_noise(tmp_path)
    z2 = filter_impedance(f)
    resistor = 4 * KT / FILTER_OHMS * z2
    pump = z2 * jitter.RESET_PULSE * FREF * sum(channel_noise(PUMP_CURRENT, v) for _, _, v in HALVES.values())
    expected = (VMID_NOISE + VMID_FLICKER / f) * z2 / FILTER_OHMS ** 2 + 2 * OFF_NOISE * z2 + resistor + pump
    at = [0, 20, 40, 50, 55, 60, 70]     # 1 kHz to 10 GHz, past the filter corner at 23 MHz
    assert f[at] == pytest.approx(VP_FREQUENCY[at])
    assert total[at] == pytest.approx(expected[at], rel=0.01, abs=0)
    assert parts["resistors"][at] == pytest.approx(resistor[at], rel=0.01, abs=0)
    assert parts["pump"][at] == pytest.approx(pump[at], rel=0.01, abs=0)
    assert parts["ohms"] == pytest.approx([FILTER_OHMS])
    currents = {half: current for half, (_, current, _) in HALVES.items()}
    assert parts["half_currents"] == pytest.approx(currents, rel=1e-9, abs=0)


def test_vp_pump_noise_scales_with_the_pump_current(tmp_path):
    # The trim adds units in parallel, so the pump's noise power goes with its current and not with
    # the current the deck happened to run at.
    write_vp_case(tmp_path)
    _, single, one = vp_case_noise(tmp_path)
    _, double, two = vp_case_noise(tmp_path, 2 * PUMP_CURRENT)
    assert two["pump"] == pytest.approx(2 * one["pump"], rel=1e-9, abs=0)
    assert double - single == pytest.approx(one["pump"], rel=1e-9, abs=0)
    assert two["resistors"] == pytest.approx(one["resistors"], rel=1e-12, abs=0)

    other = tmp_path / "other"
    other.mkdir()
    write_vp_case(other, scale=1.5)
    assert vp_case_noise(other)[2]["pump"] == pytest.approx(one["pump"], rel=1e-6, abs=0)


def cut_mid_row(text):
    lines = text.splitlines()
    return "\n".join(lines[:-1] + [lines[-1][:len(lines[-1]) // 2]]) + "\n"


def cut_at_row(text):
    lines = text.splitlines()
    return "\n".join(lines[:max(len(lines) - 3, 1)]) + "\n"


def non_numeric_row(text):
    lines = text.splitlines()
    middle = len(lines) // 2
    return "\n".join(lines[:middle] + [lines[middle].replace("e", "x")] + lines[middle + 1:]) + "\n"


def shifted_sweep(text):
    lines = text.splitlines()
    rows = [line.split() for line in lines[1:]]
    return "\n".join(lines[:1] + [" ".join([f"{1.01 * float(row[0]):.10e}"] + row[1:]) for row in rows]) + "\n"


@pytest.mark.parametrize("name", VP_FILES)
def test_missing_vp_file_fails(tmp_path, name):
    write_vp_case(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FileNotFoundError, match=name.replace(".", r"\.")):
        vp_case_noise(tmp_path)


@pytest.mark.parametrize("garble", [cut_mid_row, cut_at_row, non_numeric_row])
@pytest.mark.parametrize("name", VP_FILES)
def test_garbled_vp_file_fails(tmp_path, name, garble):
    write_vp_case(tmp_path)
    path = tmp_path / name
    path.write_text(garble(path.read_text()))
    with pytest.raises(ValueError):
        vp_case_noise(tmp_path)


@pytest.mark.parametrize("name", ["vp_idle.txt", "vp_resistor_0.txt", "vp_up.txt", "vp_dn.txt"])
def test_vp_files_on_different_sweeps_fail(tmp_path, name):
    write_vp_case(tmp_path)
    path = tmp_path / name
    path.write_text(shifted_sweep(path.read_text()))
    with pytest.raises(jitter.BadNoise, match="frequencies differ"):
        vp_case_noise(tmp_path)


@pytest.mark.parametrize("half", ["up", "dn"])
def test_vp_half_no_noisier_than_idle_fails(tmp_path, half):
    write_vp_case(tmp_path)
    (tmp_path / f"vp_{half}.txt").write_text((tmp_path / "vp_idle.txt").read_text())
    with pytest.raises(jitter.BadNoise, match="adds no noise"):
        vp_case_noise(tmp_path)
