import argparse
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from aaric import dco, ngspice
from aaric.dco import CORE, FINE_CELLS, STAGES, VP_FARADS, VP_OHMS, COARSE_CELLS, Code, Fit, cells_per_stage
from aaric.measure import crossings, integrate_jitter, read_wrdata
from aaric.response import SampledLoop, bang_bang_ki

BOLTZMANN = 1.380649e-23
BAND = (10e3, 25e6)
OFFSETS = np.geomspace(BAND[0], BAND[1], 241)
LABEL = "estimate"

# Kicked ring transient
KICKS = 31                 # prime, so that kicks spread over the cycle even when the period guess is a few percent off
KICK_CHARGE = 5e-15        # shifts an edge by up to 3 ps at typical
KICK_WIDTH = 20e-12
KICK_NODE = "xdco.stage2"
KICK_INPUT = "xdco.stage1"
RING_NODES = ("out", "xdco.stage1", "xdco.stage2", "xdco.stage3", "xdco.stage4")
STEPS_PER_CYCLE = 200
FIRST_KICK = 5.3           # cycles after the start, once the ring has reached its limit cycle
FIRST_EDGE = 3.0           # cycles; earlier edges are left out of the fit
SETTLE = 1.0e-9            # edges this soon after a kick are left out of the fit
MAX_GAP = 0.15             # of a cycle, between neighbouring kick phases
MAX_RESIDUAL = 0.2         # edge residual rms over the rms kick shift

# Stage noise
BIAS_POINTS = 64
GRID = 256
NOISE_SWEEP = (1e3, 1e10, 4)     # from, to, points a decade
SHAPE_REFERENCE = 1e6            # Hz at which each source's cycle profile is taken
SUM_TOLERANCE = 1e-3

# Proportional path
RESET_PULSE = 196e-12      # both pump halves on for the PFD reset (behavioural PFD fitted at typical)
PUMP_TRIM = 8
VP_SWEEP = (1e3, 1e10, 10)
KIT_RESISTOR = "sky130_fd_pr__res_"

# Reference and modulator
REFERENCE_FLOOR = -145.0   # dBc/Hz of the 50 MHz reference, assumed
MODULATOR_DIVIDE = 4
BANG_BANG_NOISE = 1 - 2 / math.pi   # variance of a sign decision left over from its linear part, Gaussian input

LINE_NAMES = ("ring", "fine-code quantization", "bang-bang dither", "pump, resistor and VMID", "reference")


class BadNoise(ValueError):
    pass


@dataclass
class Budget:
    lines: list            # (source, ps rms)
    total_ps: float
    offsets: np.ndarray    # Hz
    by_source: dict        # source -> L(f) in dBc/Hz
    cpu_seconds: float     # ngspice, summed over the runs
    fdco: float
    figures: dict = field(default_factory=dict)


# TRI-STATE MATRIX

def theta(x, y, beta, stages=STAGES):
    """Period-variance reduction of eq. 28 of "A comprehensive in-depth study of
    tri-state inverter based DCO" (section 3.2): x columns of the matrix
    enabled, y rows in each."""
    if not 0 <= x <= stages or y < 0 or beta < 0:
        raise ValueError(f"no matrix state x = {x}, y = {y}, beta = {beta}")
    return x / stages * (1 - 1 / (1 + beta * y) ** 2)


def theta_at_code(fit, coarse, fine):
    """theta for a ring filled row by row, stage by stage.

    Each stage keeps its own load 1 + beta n + beta_fine m, so eq. 23 of the
    same study becomes a mean over the stages. A fractional fine word is the
    modulator's mix of its two neighbouring codes.
    """
    if not 0 <= coarse <= COARSE_CELLS or not 0 <= fine <= FINE_CELLS:
        raise ValueError(f"no code {coarse}, fine {fine}")
    low = int(math.floor(fine))
    high = min(low + 1, FINE_CELLS)
    weight = fine - low

    def one(word):
        load = 1 + fit.beta * cells_per_stage(coarse) + fit.beta_fine * cells_per_stage(word)
        return float(np.mean(1 - 1 / load ** 2))

    return (1 - weight) * one(low) + weight * one(high)


def fine_word(fit, coarse, fdco):
    """Fractional fine word that puts the fit at fdco with VP at mid-rail."""
    row = np.array([fit.frequency(coarse, j) for j in range(FINE_CELLS + 1)])
    if not row[0] <= fdco <= row[-1]:
        raise ValueError(f"{fdco / 1e6:.2f} MHz lies outside the fine row of coarse {coarse} "
                         f"({row[0] / 1e6:.2f} to {row[-1] / 1e6:.2f} MHz)")
    return float(np.interp(fdco, row, np.arange(FINE_CELLS + 1)))


# PHASE NOISE OF EACH SOURCE

def free_running(sigma2_period, fdco, offsets):
    """L(f) of white period noise: sigma2_period (s^2) a period, independent from period to period."""
    f = np.asarray(offsets, dtype=float)
    return fdco ** 3 * np.asarray(sigma2_period) / f ** 2


def frequency_noise(s_frequency, offsets):
    """L(f) from a one-sided frequency-noise density in Hz^2/Hz."""
    f = np.asarray(offsets, dtype=float)
    return np.asarray(s_frequency) / (2 * f ** 2)


def modulator(lsb_hz, clock, offsets):
    """L(f) of a first-order modulator's quantization, lsb_hz steps held for one clock."""
    f = np.asarray(offsets, dtype=float)
    x = f / clock
    return lsb_hz ** 2 / (3 * clock * f ** 2) * np.sin(np.pi * x) ** 2 * np.sinc(x) ** 2


def dither(loop, lsb_hz, k, fdco, offsets):
    """L(f) of the sign decisions' noise, carried by the integral path alone."""
    f = np.asarray(offsets, dtype=float)
    z = np.exp(2j * np.pi * f / loop.fref)
    step = lsb_hz * 2.0 ** -k / (fdco * loop.fref)      # divided period a decision, in s
    s_decision = 2 * BANG_BANG_NOISE / loop.fref          # one-sided, per Hz
    s_time = np.abs(step * z / (z - 1) ** 2 * loop.error(f)) ** 2 * s_decision
    return (2 * np.pi * fdco) ** 2 * s_time / 2


def reference(loop, ndiv, offsets, floor_dbc=REFERENCE_FLOOR):
    f = np.asarray(offsets, dtype=float)
    return 10 ** (floor_dbc / 10) * ndiv ** 2 * np.abs(loop.transfer(f)) ** 2


def shaped(loop, l_free, offsets):
    """Oscillator-referred noise as it reaches the output."""
    return np.asarray(l_free) * np.abs(loop.error(np.asarray(offsets, dtype=float))) ** 2


def gated(offsets, frequency, s_current, duty, fref):
    """Density at offsets of a noise current switched on for a fraction duty of every reference cycle.

    The switching folds the noise at every harmonic of fref onto each offset,
    weighted by the pulse train's Fourier coefficients d sinc(m d). White
    noise thus keeps duty of its power, and noise much slower than the
    reference, averaged over each cycle, keeps duty squared. s_current is
    held at its last value beyond the data.
    """
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty} outside 0 to 1")
    f = np.asarray(offsets, dtype=float)
    harmonics = np.arange(-int(20 / duty), int(20 / duty) + 1)
    weight = (duty * np.sinc(harmonics * duty)) ** 2
    folded = np.abs(f[:, None] + harmonics[None, :] * fref)
    folded = np.maximum(folded, np.min(frequency))
    return (_loglog(folded.ravel(), frequency, s_current).reshape(folded.shape) * weight).sum(axis=1)


def rss(values):
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) and v >= 0 for v in values):
        raise ValueError(f"no rss of {values}")
    return math.sqrt(sum(v * v for v in values))


def jitter_ps(l_free, offsets, fdco):
    l_free = np.asarray(l_free, dtype=float)
    if not np.all(np.isfinite(l_free)) or np.any(l_free <= 0):
        raise ValueError("phase noise must be positive everywhere in the band")
    return integrate_jitter(offsets, 10 * np.log10(l_free), BAND[0], BAND[1], fdco) * 1e12


# NGSPICE NOISE OUTPUT

def read_noise(path):
    """Densities squared (per Hz) of every noise generator in a wrdata file of a noise1 plot.

    Returns (frequency, totals, flicker), where totals and flicker map each
    device to its output density squared and to its 1/f part. The devices
    must account for onoise_spectrum, so a file with a lost or garbled column
    raises BadNoise, and one that can't be read raises as read_wrdata does.
    """
    data = read_wrdata(path, scale="frequency")
    f = data["frequency"]
    if "onoise_spectrum" not in data:
        raise BadNoise(f"{path}: no onoise_spectrum")
    if f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise BadNoise(f"{path}: frequencies are not positive and rising")
    totals, flicker = {}, {}
    for name in data:
        for suffix in (".1overf", "_1overf"):
            if name + suffix in data:
                totals[name] = data[name] ** 2
                flicker[name] = data[name + suffix] ** 2
    if not totals:
        raise BadNoise(f"{path}: no device with a flicker generator")
    total = data["onoise_spectrum"] ** 2
    mismatch = np.abs(sum(totals.values()) - total) / total
    if np.any(mismatch > SUM_TOLERANCE):
        raise BadNoise(f"{path}: the devices give {100 * mismatch.max():.2f}% more or less than onoise_spectrum")
    for name in totals:
        if np.any(flicker[name] > totals[name] * (1 + SUM_TOLERANCE)):
            raise BadNoise(f"{path}: flicker of {name} exceeds its total")
    return f, totals, flicker


def _loglog(f_new, f, values):
    """Log-log interpolation, held flat outside the data."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(values)))


# ISF FROM KICKS

def kick_schedule(period, kicks=KICKS, charge=KICK_CHARGE):
    """Kick times and charges: one every 1 + 1/kicks periods, of alternating sign,
    so that even-order errors cancel between neighbours."""
    times = period * (FIRST_KICK + np.arange(kicks) * (1 + 1 / kicks))
    charges = charge * np.where(np.arange(kicks) % 2 == 0, 1.0, -1.0)
    return times, charges


def write_ring_deck(path, header, netlist, vdd, period, stop, times=(), charges=(), core=CORE):
    """Ring at every cell off, VP at mid-rail, with charge kicks into one stage node."""
    step = period / STEPS_PER_CYCLE
    pulse = [(0.0, 0.0)]
    for t, q in zip(times, charges):
        pulse += [(t, 0.0), (t + KICK_WIDTH / 2, 2 * q / KICK_WIDTH), (t + KICK_WIDTH, 0.0)]
    pulse.append((stop, 0.0))
    off = ["off"] * (FINE_CELLS + COARSE_CELLS)
    vectors = " ".join(f"v({node})" for node in RING_NODES)
    lines = dco.deck_head("dco at every cell off, kicked for its impulse sensitivity", header, netlist, core) + [
        "* SUPPLIES AND CONTROLS",
        f"vdd vdd 0 {vdd}",
        f"vbuffer vbuffer 0 {vdd}",
        "voff off 0 0",
        f"vvp vp_drive 0 {vdd / 2}",
        f"rvp vp_drive vp {VP_OHMS:g}",
        f"cvp vp 0 {VP_FARADS:g}",
        "",
        "* KICKS",
        "* Current into a node inside the core; ngspice names it as the flattened netlist does.",
        f"ikick 0 {KICK_NODE} PWL(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in pulse) + ")",
        "",
    ]
    lines += dco.core_and_buffer(off, vdd)
    lines += dco.deck_tail(step, stop, Path(path).with_suffix(".txt").name, vectors)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_ring(path, *args, **kwargs):
    deck = write_ring_deck(path, *args, **kwargs)
    output = deck.with_suffix(".txt")
    output.unlink(missing_ok=True)
    _, seconds = ngspice.run(deck)
    if not output.exists():
        raise RuntimeError(f"ngspice wrote no {output.name}; see {deck.with_suffix('.log').name}")
    return read_wrdata(output), seconds


def settled_period(data, vdd, cycles=3):
    """Period of the kicked node over the last cycles of a run."""
    rises = crossings(data["time"], data[f"v({KICK_NODE})"], vdd / 2)
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising edges, {cycles + 1} needed for the period")
    return float((rises[-1] - rises[-1 - cycles]) / cycles)


def fit_shifts(series, kicks, settle=SETTLE, start=0.0):
    """Permanent edge shift that each kick leaves, from edge series of one oscillation.

    series holds arrays of crossing times, one edge a period each (one node,
    one direction). Every edge is a + n T plus the shifts of the kicks before
    it; edges in (start of kick, + settle) are left out. Returns the shifts
    (s, positive for later edges), the period and the residual rms.
    """
    kicks = np.asarray(kicks, dtype=float)
    columns = len(series) + 1 + kicks.size
    rows, edges = [], []
    period = []
    for edges_one in series:
        edges_one = np.asarray(edges_one, dtype=float)
        edges_one = edges_one[edges_one > start]
        if edges_one.size < 3:
            raise ValueError("an edge series has fewer than three edges")
        period.append(np.median(np.diff(edges_one)))
    guess = float(np.median(period))
    for index, edges_one in enumerate(series):
        edges_one = np.asarray(edges_one, dtype=float)
        edges_one = edges_one[edges_one > start]
        steps = np.diff(edges_one) / guess
        if np.any(np.abs(steps - 1) > 0.2):
            raise ValueError("an edge series skips or repeats a period")
        for n, edge in enumerate(edges_one):
            if np.any((edge > kicks) & (edge < kicks + settle)):
                continue
            row = np.zeros(columns)
            row[index] = 1.0
            row[len(series)] = n
            row[len(series) + 1:] = edge >= kicks + settle
            rows.append(row)
            edges.append(edge)
    a, b = np.array(rows), np.array(edges)
    if np.linalg.matrix_rank(a) < columns:
        raise ValueError("some kick has no settled edge before the next one")
    # Centre the times so that the period column does not swamp the shifts.
    x, *_ = np.linalg.lstsq(a, b - b.mean(), rcond=None)
    residual = (b - b.mean()) - a @ x
    return x[len(series) + 1:], float(x[len(series)]), float(np.sqrt(np.mean(residual ** 2)))


@dataclass
class Sensitivity:
    phase: np.ndarray      # kick phase, fraction of a period after the kicked node rises
    isf: np.ndarray        # s/C, edge shift a unit charge
    period: float
    residual: float        # s rms
    reference: float       # a rising edge of the kicked node before the first kick
    data: dict


def sensitivity(data, times, charges, vdd):
    """ISF of the kicked node from a kicked run, checked for fit quality and phase coverage."""
    t = data["time"]
    series = []
    for node in RING_NODES:
        wave = data[f"v({node})"]
        series += [crossings(t, wave, vdd / 2, rising=True), crossings(t, wave, vdd / 2, rising=False)]
    shifts, period, residual = fit_shifts(series, times, start=FIRST_EDGE * period_of(series))
    scatter = float(np.sqrt(np.mean(shifts ** 2)))
    if residual > MAX_RESIDUAL * scatter:
        raise ValueError(f"edge residual {residual * 1e15:.0f} fs against kick shifts of "
                         f"{scatter * 1e15:.0f} fs rms")
    rises = crossings(t, data[f"v({KICK_NODE})"], vdd / 2)
    centre = times + KICK_WIDTH / 2
    phase = []
    for c in centre:
        before = rises[rises < c]
        if before.size == 0:
            raise ValueError("a kick comes before the kicked node first rises")
        phase.append(((c - before[-1]) / period) % 1.0)
    phase = np.array(phase)
    ordered = np.sort(phase)
    gap = np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]])))
    if gap > MAX_GAP:
        raise ValueError(f"kick phases leave {gap:.2f} of a cycle uncovered")
    settled = rises[rises < times[0] - period]
    if settled.size < 1:
        raise ValueError("no settled cycle before the first kick")
    return Sensitivity(phase, shifts / charges, period, residual, float(settled[-1]), data)


def period_of(series):
    return float(np.median([np.median(np.diff(s)) for s in series if len(s) > 2]))


def periodic(phase, values, grid):
    """Linear interpolation of samples at phases in [0, 1) onto grid, wrapping."""
    order = np.argsort(phase)
    p, v = np.asarray(phase)[order], np.asarray(values)[order]
    p = np.concatenate([p - 1, p, p + 1])
    v = np.concatenate([v, v, v])
    return np.interp(grid, p, v)


# STAGE NOISE AT THE CYCLE'S BIAS POINTS

def bias_points(sense, count=BIAS_POINTS):
    """Input and output of the kicked stage at count instants of one settled cycle."""
    t = sense.data["time"]
    start = sense.reference
    instants = start + sense.period * np.arange(count) / count
    vin = np.interp(instants, t, sense.data[f"v({KICK_INPUT})"])
    vout = np.interp(instants, t, sense.data[f"v({KICK_NODE})"])
    return np.arange(count) / count, vin, vout


def write_stage_deck(path, header, netlist, vdd, vin, vout):
    """.noise of one ring stage (main inverter and proportional cell) with its
    output held, at each bias point; the held source's current is the noise."""
    start, stop, points = NOISE_SWEEP
    lines = [
        "* ring stage noise at the bias points of one cycle",
        f".include {header}",
        f".include {netlist}",
        "* KLU gives wrong .noise results in this ngspice, so the Sparse solver is used.",
        ".options sparse",
        f"vdd vdd 0 {vdd}",
        f"vp vp 0 {vdd / 2}",
        f"vin in 0 dc {vdd / 2} ac 1",
        "xinv in out vdd 0 dco_inv",
        "xprop in out vp vdd 0 dco_prop",
        "vsense out held 0",
        f"vheld held 0 {vdd / 2}",
        "hsense sense 0 vsense 1",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    names = []
    for k, (a, b) in enumerate(zip(vin, vout)):
        name = f"{Path(path).stem}_{k:02d}.txt"
        names.append(name)
        lines += [f"alter vin dc = {a:.6f}", f"alter vheld dc = {b:.6f}",
                  f"noise v(sense) vin dec {points} {start:g} {stop:g} 1",
                  "setplot previous", f"wrdata {name} all", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return [Path(path).parent / name for name in names]


def stage_sources(files):
    """Per device and kind (white or flicker): PSD at each bias point against frequency."""
    frequency, devices, sources = None, None, {}
    for index, path in enumerate(files):
        f, totals, flicker = read_noise(path)
        if frequency is None:
            frequency, devices = f, set(totals)
        elif f.shape != frequency.shape or not np.allclose(f, frequency):
            raise BadNoise(f"{path}: frequencies differ from the first bias point")
        elif set(totals) != devices:
            raise BadNoise(f"{path}: devices differ from the first bias point")
        for name in totals:
            for kind, psd in (("white", np.maximum(totals[name] - flicker[name], 0.0)), ("flicker", flicker[name])):
                sources.setdefault((name, kind), np.zeros((len(files), f.size)))[index] = psd
    return frequency, sources


def cycle_variance(isf, noise_phase, sources, frequency, f0, offsets, nodes=STAGES):
    """Period variance (s^2) a cycle, against offset, for a ring of equal nodes.

    Each source is taken as n(t) a(tau): a noise of fixed spectral shape
    times a profile over the cycle, both from the bias points. The product
    of the profile and the ISF is split into harmonics c_k of f0, and each
    gathers noise at k f0, so the sum over k weights the flat part of each
    source by its density where the ISF picks it up. The k = 0 term takes
    the noise at the offset itself, which carries the flicker.
    """
    grid = np.arange(GRID) / GRID
    index = int(np.argmin(np.abs(np.log(frequency / SHAPE_REFERENCE))))
    harmonics = np.arange(1, GRID // 2)
    white = np.zeros(len(offsets))
    total = np.zeros(len(offsets))
    for (name, kind), table in sources.items():
        level = table[:, index]
        if not np.any(level > 0):
            continue
        shape = table.sum(axis=0) / level.sum()
        profile = np.sqrt(np.maximum(periodic(noise_phase, level, grid), 0.0))
        c = np.fft.fft(isf * profile) / GRID
        power = np.abs(c) ** 2
        spread = 2 * np.sum(power[harmonics] * _loglog(harmonics * f0, frequency, shape))
        near = power[0] * _loglog(np.asarray(offsets, dtype=float), frequency, shape)
        part = nodes / (2 * f0) * (near + spread)
        total += part
        if kind == "white":
            white += part
    return total, white


# PROPORTIONAL PATH

def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError(f"the netlist has no subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def kit_resistors(text, name):
    """(instance, node0, node1, model and parameters) of each kit poly resistor in subckt name."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"the netlist has no subckt {name}")
    found = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        models = [k for k, word in enumerate(fields) if word.lower().startswith(KIT_RESISTOR)]
        if models:
            k = models[0]
            found.append((fields[0].lower(), fields[1].lower(), fields[2].lower(), " ".join(fields[k:])))
    return found


def _instance(name, cell, ports, nodes):
    missing = [port for port in ports if port.lower() not in nodes]
    if missing:
        raise ValueError(f"{cell} has ports {missing} that the noise deck does not drive")
    return f"{name} " + " ".join(nodes[port.lower()] for port in ports) + f" {cell}"


def write_vp_deck(path, header, netlist, vdd):
    """.noise of VP with the pump idle and with each half on, and AC transfers
    for the thermal noise of the kit's poly resistors.

    The kit's poly resistor bodies depend on their own voltage, so ngspice
    makes them behavioural sources, which have no noise. Each one gets its
    Norton noise current from the measured resistance of a twin, with its
    transfer to VP from an AC run.
    """
    text = Path(netlist).read_text()
    start, stop, points = VP_SWEEP
    nodes = {"en": "en", "vmid": "vmid", "ibias": "ibias", "vdd": "vdd", "vss": "0",
             "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "hold": "hold", "vp": "vp"}
    nodes.update({f"t{b}": ("vdd" if (PUMP_TRIM >> b) & 1 else "0") for b in range(4)})
    cells = {"xbias": "bias", "xpump": "chargepump"}
    resistors = []
    for instance, cell in cells.items():
        ports = [port.lower() for port in subckt_ports(text, cell)]
        for name, a, b, model in kit_resistors(text, cell):
            flat = [nodes[node] if node in ports else f"{instance}.{node}" for node in (a, b)]
            resistors.append((f"{instance}.{name}", flat[0], flat[1], model))
    lines = [
        "* VP noise of pump, resistor and VMID",
        f".include {header}",
        f".include {netlist}",
        ".options sparse",
        "",
        "* SUPPLIES AND CONTROLS",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vhold hold 0 0",
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        "vinput input 0 dc 0 ac 1",
        "rinput input 0 1k",
        "",
        "* BIAS, PUMP AND THE PROPORTIONAL CELLS ON VP",
        _instance("xbias", "bias", subckt_ports(text, "bias"), nodes),
        _instance("xpump", "chargepump", subckt_ports(text, "chargepump"), nodes),
        "cwire_vmid vmid 0 8f",
        "cwire_vp vp 0 8f",
    ]
    lines += [f"xprop{k} off{k} prop_out{k} vp vdd 0 dco_prop" for k in range(1, STAGES + 1)]
    lines += [f"voff{k} off{k} 0 0" for k in range(1, STAGES + 1)]
    lines += ["", "* RESISTOR BODIES"]
    for k, (name, a, b, model) in enumerate(resistors):
        lines += [f"* {name}", f"inoise{k} {a} {b} dc 0 ac 0",
                  f"xtwin{k} twin{k} 0 0 {model}", f"vtwin{k} twin{k} 0 dc 0.1"]
    twins = " ".join(f"i(vtwin{k})" for k in range(len(resistors)))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        f"wrdata vp_op.txt v(vp) v(vmid) {twins}",
        f"noise v(vp) vinput dec {points} {start:g} {stop:g} 1",
        "setplot previous",
        "wrdata vp_idle.txt all",
        "destroy all",
    ]
    for k in range(len(resistors)):
        lines += [f"alter @inoise{k}[acmag] = 1", f"ac dec {points} {start:g} {stop:g}",
                  f"wrdata vp_resistor_{k}.txt vm(vp)", f"alter @inoise{k}[acmag] = 0", "destroy all"]
    for half, settings in (("up", ("vup", vdd, "vupb", 0)), ("dn", ("vdn", vdd, "vdnb", 0))):
        lines += [f"alter {settings[0]} dc = {settings[1]}", f"alter {settings[2]} dc = {settings[3]}", "op",
                  f"wrdata vp_op_{half}.txt v(vp) v(vmid)",
                  f"noise v(vp) vinput dec {points} {start:g} {stop:g} 1", "setplot previous",
                  f"wrdata vp_{half}.txt all", "destroy all",
                  f"alter {settings[0]} dc = 0", f"alter {settings[2]} dc = {vdd}"]
    lines += ["quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return resistors


def _operating_point(path, names):
    data = read_wrdata(path, columns=names)
    return [float(data[name][0]) for name in names]


def vp_noise(folder, resistors, temperature, pump_current, rz, fref):
    """One-sided VP noise density (V^2/Hz) on the sweep, and its parts."""
    folder = Path(folder)
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    twins = _operating_point(folder / "vp_op.txt", [f"i(vtwin{k})" for k in range(len(resistors))])
    f, totals, flicker = read_noise(folder / "vp_idle.txt")
    devices = list(totals)
    kit = tuple(name for name, *_ in resistors)

    def part(names):
        return sum((totals[n] for n in names), np.zeros_like(f))

    # The kit resistors' heads are counted again in the Norton sources below.
    counted = [n for n in devices if not n.split(".", 1)[-1].startswith(tuple(k + "." for k in kit))]
    idle = part(counted)
    bodies = np.zeros_like(f)
    ohms = []
    for k, (name, *_rest) in enumerate(resistors):
        twin = abs(twins[k])
        if not twin > 0:
            raise BadNoise(f"the twin of {name} draws no current")
        r = 0.1 / twin
        ohms.append(r)
        transfer = read_wrdata(folder / f"vp_resistor_{k}.txt", columns=["vm(vp)"], scale="frequency")
        if transfer["frequency"].shape != f.shape or not np.allclose(transfer["frequency"], f):
            raise BadNoise(f"vp_resistor_{k}.txt: frequencies differ from the noise sweep")
        bodies += kt4 / r * transfer["vm(vp)"] ** 2

    # Pump halves, on together for the PFD reset
    # The VP noise that a half adds while on, over the filter resistor's
    # transimpedance, is its noise current. It scales with the trim's parallel
    # units, so with the current.
    into_vp = [k for k, (_, a, b, _) in enumerate(resistors) if "vp" in (a, b)]
    if len(into_vp) != 1:
        raise BadNoise("no single kit resistor on VP for the pump's transimpedance")
    impedance = read_wrdata(folder / f"vp_resistor_{into_vp[0]}.txt", columns=["vm(vp)"], scale="frequency")["vm(vp)"]
    idle_total = sum(totals.values())
    currents, s_pump = {}, np.zeros_like(f)
    for half in ("up", "dn"):
        vp, vmid = _operating_point(folder / f"vp_op_{half}.txt", ["v(vp)", "v(vmid)"])
        currents[half] = abs(vp - vmid) / rz
        if not currents[half] > 0:
            raise BadNoise(f"no pump current with the {half} half on")
        g, on_totals, _ = read_noise(folder / f"vp_{half}.txt")
        if g.shape != f.shape or not np.allclose(g, f):
            raise BadNoise(f"vp_{half}.txt: frequencies differ from the idle run")
        excess = np.maximum(sum(on_totals.values()) - idle_total, 0.0)
        # A half run no noisier than the idle one did not turn the half on or wrote the
        # wrong plot; fail, since the pump line would otherwise drop out unseen.
        if not np.any(excess > SUM_TOLERANCE * idle_total):
            raise BadNoise(f"vp_{half}.txt: the {half} half adds no noise to the idle run")
        s_pump += pump_current / currents[half] * excess / impedance ** 2
    pump = impedance ** 2 * gated(f, f, s_pump, RESET_PULSE * fref, fref)
    return f, idle + bodies + pump, {"idle": idle, "resistors": bodies, "pump": pump, "ohms": ohms,
                                      "half_currents": currents}


def corner_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError(f"{header} sets no .temp")
    return float(match.group(1))


# BUDGET

@dataclass
class Sources:
    """The free-running noise of the ring and of VP at the locked code, from the simulations of the estimate."""
    ring: np.ndarray        # L(f) of the ring, dBc/Hz as a ratio, on OFFSETS
    ring_white: np.ndarray  # its white part
    vp: np.ndarray          # L(f) of the VP noise through Kdp
    seconds: float
    figures: dict


def estimate(header, netlist, folder, vdd, fit, coarse, loop, fdco, ndiv, fref, lsb_hz, k, pump_current, rz,
             log=print):
    """Random jitter budget, 10 kHz to 25 MHz, at one corner. An estimate: ngspice
    has no periodic noise analysis, so the ring's noise comes from .noise at
    bias points and an ISF from kicks."""
    if not math.isclose(loop.fref, fref, rel_tol=1e-9):
        raise ValueError(f"the loop runs at {loop.fref:g} Hz, not {fref:g}")
    runs = noise_runs(header, netlist, folder, vdd, fit.period(0), log)
    sources = sources_at(runs, fit, coarse, fdco, ndiv, fref, pump_current, rz, log)
    return budget(sources, loop, fdco, ndiv, lsb_hz, k, log)


@dataclass
class NoiseRuns:
    """The estimate's simulations, which need neither the DCO fit nor the loop."""
    sense: object           # the ring's ISF from the kicks
    phase: np.ndarray       # of the stage's bias points
    frequency: np.ndarray   # of the stage .noise sweep
    stage: dict             # the stage's noise sources
    resistors: list         # the kit resistors of the VP deck
    folder: Path
    temperature: float
    seconds: float
    stage_seconds: float
    vp_seconds: float


def noise_runs(header, netlist, folder, vdd, guess, log=print):
    """The ring's period and ISF at every cell off, the stage .noise at its bias points and the VP .noise.

    guess is the ring's period at every cell off to a few percent, which sets
    the length of the run that measures it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temperature = corner_temperature(header)
    seconds = 0.0

    # Ring period at every cell off
    # The fit's Tmax missed the period at code 0 by 3% at typical, which is as
    # much as the kicks' phase step, so the kick schedule takes a measured period.
    data, spent = run_ring(folder / "jitter_period.sp", header, netlist, vdd, guess, (FIRST_KICK + 2) * guess)
    seconds += spent
    period = settled_period(data, vdd)
    log(f"ring period at every cell off: {period * 1e9:.4f} ns ({spent:.1f} s)")

    # Ring ISF
    times, charges = kick_schedule(period)
    data, spent = run_ring(folder / "jitter_ring.sp", header, netlist, vdd, period, times[-1] + 2.5 * period,
                           times, charges)
    seconds += spent
    sense = sensitivity(data, times, charges, vdd)
    log(f"ring transient, {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC: {spent:.1f} s; "
        f"period {sense.period * 1e9:.4f} ns at every cell off, edge residual {sense.residual * 1e15:.0f} fs rms, "
        f"ISF {sense.isf.min() * 1e-3:.2f} to {sense.isf.max() * 1e-3:.2f} ps/fC")

    # Stage noise at the bias points
    phase, vin, vout = bias_points(sense)
    deck = folder / "jitter_stage.sp"
    files = write_stage_deck(deck, header, netlist, vdd, vin, vout)
    for path in files:
        path.unlink(missing_ok=True)
    _, stage_seconds = ngspice.run(deck)
    frequency, stage = stage_sources(files)

    # VP noise
    deck = folder / "jitter_vp.sp"
    resistors = write_vp_deck(deck, header, netlist, vdd)
    _, vp_seconds = ngspice.run(deck)
    return NoiseRuns(sense, phase, frequency, stage, resistors, folder, temperature,
                     seconds + stage_seconds + vp_seconds, stage_seconds, vp_seconds)


def sources_at(runs, fit, coarse, fdco, ndiv, fref, pump_current, rz, log=print):
    """The ring's and VP's free-running noise at the code of the fit that gives fdco."""
    if not math.isclose(fdco, ndiv * fref, rel_tol=0.01):
        raise ValueError(f"{fdco / 1e6:.1f} MHz is not N = {ndiv} times {fref / 1e6:.1f} MHz")
    figures = {}
    sense = runs.sense
    grid = np.arange(GRID) / GRID
    isf = periodic(sense.phase, sense.isf, grid)
    f0 = 1 / sense.period
    sigma2, sigma2_white = cycle_variance(isf, runs.phase, runs.stage, runs.frequency, f0, OFFSETS)
    _, white_only = cycle_variance(isf, runs.phase, runs.stage, runs.frequency, f0, [SHAPE_REFERENCE])
    try:
        word = fine_word(fit, coarse, fdco)
    except ValueError as problem:
        word = 0.0 if fdco < fit.frequency(coarse, 0) else float(FINE_CELLS)
        log(f"{problem}; theta is taken at fine {word:.0f}")
    reduction = theta_at_code(fit, coarse, word)
    figures.update(period_jitter_max_fs=math.sqrt(white_only[0]) * 1e15, theta=reduction, fine_word=word,
                   period_jitter_fs=math.sqrt(white_only[0] * (1 - reduction)) * 1e15)
    log(f"stage .noise at {BIAS_POINTS} bias points: {runs.stage_seconds:.1f} s; period jitter from white noise "
        f"{figures['period_jitter_max_fs']:.0f} fs at every cell off, theta {reduction:.3f} at coarse {coarse} "
        f"fine {word:.2f}, so {figures['period_jitter_fs']:.0f} fs")
    ring = free_running(sigma2 * (1 - reduction), fdco, OFFSETS)

    # VP noise
    resistors = runs.resistors
    f_vp, s_vp, parts = vp_noise(runs.folder, resistors, runs.temperature, pump_current, rz, fref)
    vp = frequency_noise(fit.kdp ** 2 * _loglog(OFFSETS, f_vp, s_vp), OFFSETS)
    log(f"VP .noise and resistor transfers: {runs.vp_seconds:.1f} s; rz {rz / 1e3:.2f} kOhm given, measured "
        + ", ".join(f"{name} {r / 1e3:.2f} kOhm" for (name, *_), r in zip(resistors, parts["ohms"]))
        + "; pump halves " + ", ".join(f"{h} {i * 1e6:.0f} uA" for h, i in parts["half_currents"].items())
        + f"; VP noise at 1 MHz {math.sqrt(_loglog([1e6], f_vp, s_vp)[0]) * 1e9:.1f} nV/rtHz")

    return Sources(ring, free_running(sigma2_white * (1 - reduction), fdco, OFFSETS), vp, runs.seconds, figures)


def budget(sources, loop, fdco, ndiv, lsb_hz, k, log=print):
    """The sources shaped by the loop, with quantization, dither and the reference, line by line."""
    figures = dict(sources.figures)

    # Loop
    free = {
        "ring": sources.ring,
        "fine-code quantization": modulator(lsb_hz, fdco / MODULATOR_DIVIDE, OFFSETS),
        "pump, resistor and VMID": sources.vp,
    }
    by_source = {name: shaped(loop, l, OFFSETS) for name, l in free.items()}
    by_source["bang-bang dither"] = dither(loop, lsb_hz, k, fdco, OFFSETS)
    by_source["reference"] = reference(loop, ndiv, OFFSETS)
    lines = [(name, jitter_ps(by_source[name], OFFSETS, fdco)) for name in LINE_NAMES]
    total = rss(ps for _, ps in lines)
    ring_white = jitter_ps(shaped(loop, sources.ring_white, OFFSETS), OFFSETS, fdco)
    figures.update(ring_white_ps=ring_white, ring_flicker_ps=math.sqrt(max(lines[0][1] ** 2 - ring_white ** 2, 0.0)),
                   bandwidth_hz=loop.bandwidth(), peaking_db=loop.peaking_db())

    log(f"jitter budget ({LABEL}), {BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e6:.0f} MHz at {fdco / 1e6:.1f} MHz, "
        f"loop bandwidth {figures['bandwidth_hz'] / 1e6:.2f} MHz:")
    for name, ps in lines:
        log(f"  {name:<26} {ps:6.2f} ps rms")
    log(f"  {'total (rss)':<26} {total:6.2f} ps rms")
    log(f"  ring white {ring_white:.2f} ps, flicker {figures['ring_flicker_ps']:.2f} ps; "
        f"ngspice {sources.seconds:.1f} s")
    return Budget(lines, total, OFFSETS.copy(), {name: 10 * np.log10(l) for name, l in by_source.items()},
                  sources.seconds, fdco, figures)


def plot(budget, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, ps in budget.lines:
        axes.semilogx(budget.offsets, budget.by_source[name], linewidth=1, label=f"{name}, {ps:.2f} ps")
    total = 10 * np.log10(sum(10 ** (level / 10) for level in budget.by_source.values()))
    axes.semilogx(budget.offsets, total, color="black", linewidth=1.6, label=f"total, {budget.total_ps:.2f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {budget.fdco / 1e6:.0f} MHz, {LABEL} from .noise and kicks", fontsize=10)
    axes.set_ylim(max(total.min() - 40, -190), total.max() + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# STANDALONE RUN AT TYPICAL

TYPICAL_FIT = Fit(3.7042e-9, 0.1076, 51.0, 0.02462, 0.421e9, Code(81))
TYPICAL = dict(coarse=81, fdco=750e6, ndiv=15, fref=50e6, lsb_hz=1.3e6, k=10, pump_current=118e-6, rz=3.44e3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random jitter budget (an estimate) at typical")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("vdd", type=float)
    args = parser.parse_args(argv)
    ki = bang_bang_ki(15e-12, TYPICAL["lsb_hz"], TYPICAL["k"], TYPICAL["fdco"], TYPICAL["fref"])
    loop = SampledLoop(0.25, ki, TYPICAL["fref"])
    budget = estimate(args.header, args.netlist, args.folder, args.vdd, TYPICAL_FIT, loop=loop, **TYPICAL)
    plot(budget, Path(args.folder) / "jitter_budget.png")


if __name__ == "__main__":
    main()
