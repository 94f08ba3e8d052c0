import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from aaric import ngspice
from aaric.measure import crossings, read_wrdata

STAGES = 5
ROWS = 51
COARSE_CELLS = STAGES * ROWS
FINE_CELLS = 10
FINE_BITS = 8
BAND_LOW = 475e6
BAND_HIGH = 790e6

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "dco_core.spice"

# Deck drive and load
ENABLE_OHMS = 1e3
EDGE = 100e-12
VP_OHMS = 3e3
VP_FARADS = 0.5e-12
VP_SETTLE = 8e-9

# Time-step control of the decks whose ring frequencies are compared: the code
# sweeps and the loop's transistor decks run trap at STEPS a cycle and at
# trtol 7. That is ngspice's default, at which the sweeps run, but a deck that
# holds an XSPICE device keeps it only through xtrtol.
STEPS = 50
TRTOL = 7


# CODES

@dataclass(frozen=True)
class Code:
    coarse: int
    fine: int = 0
    vp: float = 0.0  # offset of VP from VDD/2, in volts

    def __post_init__(self):
        if not 0 <= self.coarse <= COARSE_CELLS:
            raise ValueError(f"coarse code {self.coarse} outside 0 to {COARSE_CELLS}")
        if not 0 <= self.fine <= FINE_CELLS:
            raise ValueError(f"fine code {self.fine} outside 0 to {FINE_CELLS}")
        if not math.isfinite(self.vp) or abs(self.vp) > 1.0:
            raise ValueError(f"VP offset {self.vp} V is not within 1 V of mid-rail")


def cells_per_stage(code, stages=STAGES):
    """Cells on in each stage for a thermometer code that fills row by row."""
    return np.array([code // stages + (1 if stage < code % stages else 0)
                     for stage in range(stages)])


# PERIOD EQUATION

@dataclass(frozen=True)
class Fit:
    tmax: float       # s, every cell off
    beta: float       # matrix cell current over the main stage current
    q: float          # effective rows, from beta Q = Tmax/Tmin - 1
    beta_fine: float  # the same for one fine cell
    kdp: float        # Hz/V at kdp_code
    kdp_code: Code
    rows: int = ROWS

    def period(self, coarse, fine=0):
        matrix = cells_per_stage(coarse)
        row = cells_per_stage(fine)
        return self.tmax / STAGES * np.sum(1.0 / (1.0 + self.beta * matrix + self.beta_fine * row))

    def frequency(self, coarse, fine=0, vp=0.0):
        return 1.0 / self.period(coarse, fine) + self.kdp * vp


def _period_model(tmax, beta, coarse, fine=None, beta_fine=0.0):
    matrix = np.array([cells_per_stage(k) for k in coarse])
    load = 1.0 + beta * matrix
    if fine is not None:
        load = load + beta_fine * np.array([cells_per_stage(j) for j in fine])
    return tmax / STAGES * np.sum(1.0 / load, axis=1)


def _check_table(table):
    if table is None or len(table) == 0:
        raise ValueError("empty code table")
    clean = []
    for entry in table:
        try:
            code, frequency = entry
        except (TypeError, ValueError):
            raise ValueError(f"table entry {entry!r} is not a (Code, frequency) pair") from None
        if not isinstance(code, Code):
            raise ValueError(f"table entry {entry!r} has no Code")
        frequency = float(frequency)
        if not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"frequency {frequency} of {code} is not a positive number")
        clean.append((code, frequency))
    codes = [code for code, _ in clean]
    if len(set(codes)) != len(codes):
        raise ValueError("a code appears twice in the table")
    return clean


def fit_coarse(table, rows=ROWS):
    """Tmax, beta and Q from the coarse entries of a table (fine 0, VP at mid-rail).

    The entries must include code 0 and the all-on code 5*rows. Q follows from
    beta Q = Tmax/Tmin - 1 with the measured all-on period, so it equals rows
    only as far as the equation holds.
    """
    table = _check_table(table)
    allon = STAGES * rows
    coarse = {code.coarse: f for code, f in table if code.fine == 0 and code.vp == 0.0}
    if 0 not in coarse or allon not in coarse:
        raise ValueError(f"the table needs coarse codes 0 and {allon} at fine 0")
    if len(coarse) < 3:
        raise ValueError("at least three coarse codes are needed")

    codes = np.array(sorted(coarse))
    periods = 1.0 / np.array([coarse[k] for k in codes])

    def coarse_error(x):
        return _period_model(x[0] * periods[0], x[1], codes) / periods - 1.0

    start = (periods[0] / periods[-1] - 1.0) / rows
    result = least_squares(coarse_error, [1.0, start], bounds=([0.5, 1e-4], [2.0, 10.0]))
    if not result.success:
        raise ValueError(f"coarse fit failed: {result.message}")
    tmax, beta = result.x[0] * periods[0], result.x[1]
    return tmax, beta, (tmax * coarse[allon] - 1.0) / beta


def fit(table, rows=ROWS):
    """Fit the period equation to a table of (Code, frequency in Hz).

    Tmax, beta and Q come from fit_coarse. beta_fine is fitted to the ratios
    of the fine entries to fine 0 at the same coarse code, and Kdp is the
    slope of frequency against VP at the one code with VP steps.
    """
    table = _check_table(table)
    tmax, beta, q = fit_coarse(table, rows)
    coarse = {code.coarse: f for code, f in table if code.fine == 0 and code.vp == 0.0}

    # Fine row
    fine = [(code, f) for code, f in table if code.fine > 0 and code.vp == 0.0]
    if not fine:
        raise ValueError("the table has no fine codes")
    if any(code.coarse not in coarse for code, _ in fine):
        raise ValueError("every fine entry needs fine 0 at the same coarse code")
    fine_coarse = np.array([code.coarse for code, _ in fine])
    fine_codes = np.array([code.fine for code, _ in fine])
    ratio = np.array([coarse[code.coarse] / f for code, f in fine])

    def fine_error(x):
        with_fine = _period_model(tmax, beta, fine_coarse, fine_codes, x[0])
        return with_fine / _period_model(tmax, beta, fine_coarse) - ratio

    result = least_squares(fine_error, [beta / 4], bounds=([0.0], [beta * 2]))
    if not result.success:
        raise ValueError(f"fine fit failed: {result.message}")
    beta_fine = result.x[0]

    # Proportional gain
    stepped = [code for code, _ in table if code.vp != 0.0]
    if not stepped:
        raise ValueError("the table has no VP steps")
    base = min({(code.coarse, code.fine) for code in stepped})
    points = [(code.vp, f) for code, f in table if (code.coarse, code.fine) == base]
    if len(points) < 2 or len({vp for vp, _ in points}) < 2:
        raise ValueError("Kdp needs at least two VP values at one code")
    vp, f = np.array(points).T
    kdp = np.polyfit(vp, f, 1)[0]

    return Fit(tmax, beta, q, beta_fine, kdp, Code(base[0], base[1]), rows)


def largest_step(table, window):
    """Largest step between neighbouring coarse codes of the window whose span
    meets 475 to 790 MHz, and the lower code of that step.

    table maps Code to frequency in Hz; window is an ascending run of coarse codes.
    """
    steps = []
    for low, high in zip(window, window[1:]):
        if high != low + 1:
            raise ValueError(f"window skips from {low} to {high}")
        f_low, f_high = table[Code(low)], table[Code(high)]
        if f_high >= BAND_LOW and f_low <= BAND_HIGH:
            steps.append((f_high - f_low, low))
    if not steps:
        raise ValueError("no coarse step meets 475 to 790 MHz")
    return max(steps)


def pick(model, target):
    """Coarse code and fine word (integer part and 8 fractional bits) for a target in Hz.

    The coarse code is the one that puts the target nearest the middle of the
    fine row, so the integral path has room either way.
    """
    if not math.isfinite(target) or target <= 0:
        raise ValueError(f"target {target} is not a positive frequency")
    best = None
    for coarse in range(COARSE_CELLS + 1):
        row = np.array([model.frequency(coarse, j) for j in range(FINE_CELLS + 1)])
        if not row[0] <= target <= row[-1]:
            continue
        distance = abs(target - row[FINE_CELLS // 2])
        if best is None or distance < best[0]:
            best = (distance, coarse, row)
    if best is None:
        raise ValueError(f"{target / 1e6:.1f} MHz is outside the DCO range")
    _, coarse, row = best
    step = min(int(np.searchsorted(row, target, side="right")) - 1, FINE_CELLS - 1)
    word = step + (target - row[step]) / (row[step + 1] - row[step])
    return coarse, round(word * 2 ** FINE_BITS) / 2 ** FINE_BITS


# PRIOR

@dataclass(frozen=True)
class Prior:
    """Expected period equation, used only to size dwell times and pick codes before a run."""
    tmax: float
    beta: float
    beta_fine: float = 0.025

    def frequency(self, code):
        return Fit(self.tmax, self.beta, ROWS, self.beta_fine, 0.0, Code(0)).frequency(code.coarse, code.fine)


# Fits of the schematic at the named corners. A stale prior makes the band
# window miss its ends, which the bench reports as a failure.
PRIORS = {
    "tt": Prior(3.753e-9, 0.110),
    "ss": Prior(5.292e-9, 0.113),
    "ff": Prior(2.724e-9, 0.110),
}


# Fractional speed lost a kelvin. At the slow corner's 1.71 V the threshold
# rise at cold outweighs the mobility gain, and every cell off ran 5% slower
# at -40 C than at 125 C, so its slope is negative.
TEMPERATURE_SLOPE = {"tt": 1.3e-3, "ss": -3.0e-4, "ff": 1.3e-3}


def prior_for(process, vdd, temp):
    """Prior for a process letter, scaled to supply and temperature off the named corners."""
    nominal = {"tt": (1.80, 27), "ss": (1.71, 125), "ff": (1.89, -40)}
    if process not in PRIORS:
        raise ValueError(f"no prior for process {process!r}")
    base = PRIORS[process]
    vdd0, temp0 = nominal[process]
    speed = (vdd / vdd0) ** 1.5 * (1.0 - TEMPERATURE_SLOPE[process] * (temp - temp0))
    return Prior(base.tmax / speed, base.beta, base.beta_fine)


def plan_codes(curve, target=750e6, margin=0.04):
    """Codes for one sweep: every band from just below 475 MHz to just above
    790 MHz, code 0, the middle and the top, every cell on, the fine row at
    the band nearest the target, and VP steps of 100 mV there.

    curve is a Prior or a Curve. Raises ValueError when it can't reach down
    to 475 MHz or up to 790 MHz.
    """
    frequency = [curve.frequency(Code(k)) for k in range(COARSE_CELLS + 1)]
    if frequency[0] > BAND_LOW:
        raise ValueError(f"every cell off runs at {frequency[0] / 1e6:.1f} MHz, above 475 MHz")
    if frequency[-1] < BAND_HIGH:
        raise ValueError(f"every cell on runs at {frequency[-1] / 1e6:.1f} MHz, below 790 MHz")
    below = [k for k in range(COARSE_CELLS + 1) if frequency[k] <= BAND_LOW * (1 - margin)]
    above = [k for k in range(COARSE_CELLS + 1) if frequency[k] >= BAND_HIGH * (1 + margin)]
    window = list(range(max(below, default=0), min(above, default=COARSE_CELLS) + 1))
    coarse = sorted(set(window) | {0, COARSE_CELLS // 2, COARSE_CELLS})
    centre = min(window, key=lambda k: abs(frequency[k] - target))
    codes = [Code(k) for k in coarse] + [Code(COARSE_CELLS, FINE_CELLS)]
    codes += [Code(centre, j) for j in range(1, FINE_CELLS + 1)]
    codes += [Code(centre, 0, -0.1), Code(centre, 0, 0.1)]
    return codes, window, centre


# PLANNING FROM A FIRST SWEEP

# Code 0 and every cell on fix Tmax and Q, and the codes between hold the
# planned curve within about 1% from 475 to 790 MHz. Code 0 takes one of two
# runs alone, and the others fit beside it in the same time.
FIRST_CODES = (0, 48, 96, COARSE_CELLS // 2, 192, COARSE_CELLS)


@dataclass(frozen=True)
class Curve:
    """Coarse curve planned from measured codes: the fitted period equation,
    scaled between neighbouring measured codes to pass through each of them."""
    model: Fit
    codes: tuple  # measured coarse codes, ascending
    scale: tuple  # measured over fitted frequency at each

    def frequency(self, code):
        ratio = np.interp(code.coarse, self.codes, self.scale)
        return float(ratio * self.model.frequency(code.coarse, code.fine))


def first_codes():
    return [Code(k) for k in FIRST_CODES]


def plan_curve(table, rows=ROWS):
    """Curve from a table of (Code, frequency in Hz) that holds at least code
    0, every cell on and one code between, at fine 0 and VP at mid-rail.

    The fine cell is taken at a quarter of the matrix cell, which only sizes
    the dwell of the fine row.
    """
    tmax, beta, q = fit_coarse(table, rows)
    model = Fit(tmax, beta, q, beta / 4, 0.0, Code(0), rows)
    measured = sorted((code.coarse, f) for code, f in _check_table(table) if code.fine == 0 and code.vp == 0.0)
    return Curve(model, tuple(k for k, _ in measured), tuple(f / model.frequency(k) for k, f in measured))


# DECK

@dataclass
class Segment:
    code: Code
    expected: float  # Hz
    start: float
    window: float    # measurement starts here
    end: float


@dataclass
class Sweep:
    codes: list
    frequency: np.ndarray  # Hz
    power: np.ndarray      # W, from VDD of dco_core
    seconds: float         # ngspice wall time, summed over the runs
    decks: list
    step: float = math.nan  # s, the time step of every run


def schedule(codes, guess, skip=0.5, cycles=2, margin=0.85):
    """Segment times. Each window holds at least cycles whole periods when the
    frequency is at least margin times the guess."""
    segments, t, previous = [], 0.0, None
    for code in codes:
        expected = guess(code)
        period = 1.0 / (margin * expected)
        settle = skip * period
        if previous is not None and code.vp != previous.vp:
            settle = max(settle, VP_SETTLE)
        if previous is None:
            settle += 3 * period
        window = t + settle
        segments.append(Segment(code, expected, t, window, window + (cycles + 1) * period))
        t = segments[-1].end
        previous = code
    return segments


def _pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def _levels(segments, value):
    level = value(segments[0].code)
    points = [(0.0, level)]
    for segment in segments[1:]:
        new = value(segment.code)
        if new != level:
            points += [(segment.start, level), (segment.start + EDGE, new)]
            level = new
    return points


def holds_subckt(netlist, name):
    """Whether the netlist file defines the subcircuit name."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s", re.IGNORECASE)
    with open(netlist) as lines:
        return any(pattern.match(line) for line in lines)


def core_lines(netlist, core=CORE):
    """The .include of the core's schematic, unless signoff's netlist holds the
    drawn core (dco_core listed with its layout), whose extraction then stands."""
    if Path(core) == CORE and holds_subckt(netlist, "dco_core"):
        return ["* dco_core: the extracted drawn core from signoff's netlist"]
    return [f".include {core}"]


def deck_head(title, header, netlist, core=CORE):
    """Title, includes and options of a deck around dco_core."""
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *core_lines(netlist, core),
        "* KLU gives the same edges to a tenth of a picosecond, a quarter sooner.",
        ".option method=trap klu",
        "",
    ]


def core_and_buffer(ports, vdd):
    """dco_core with its enables on ports, the buffer's input pair on OUT, and the ring's start."""
    lines = ["* CORE AND BUFFER INPUT", "xdco out vp vdd 0"]
    lines += ["+ " + " ".join(ports[k:k + 10]) for k in range(0, len(ports), 10)]
    lines[-1] += " dco_core"
    return lines + [
        "xbufp out_b out vbuffer vbuffer sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1",
        "xbufn out_b out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1",
        "",
        f".ic v(xdco.stage1)=0 v(xdco.stage2)={vdd} v(xdco.stage3)=0 v(xdco.stage4)={vdd}",
    ]


def deck_tail(step, stop, output, vectors):
    """Saved vectors, transient and the control block that writes them to output."""
    return [
        f".save {vectors}",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        f"wrdata {output} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]


def write_deck(path, header, netlist, vdd, segments, steps_per_cycle=100, core=CORE, cap_hz=850e6, step=None):
    # 100 steps a cycle at the top of the band by default. An early sweep read
    # the coarse step 2% low at 50; the dco bench and the loop's runs now take
    # 50 (benches/dco.py has the comparison). Codes above the band get fewer
    # steps and read up to 0.1% low.
    step = step or step_for(segments, steps_per_cycle, cap_hz)
    half = vdd / 2
    lines = deck_head("dco code sweep", header, netlist, core) + [
        "* SUPPLIES",
        f"vdd vdd 0 {vdd}",
        f"vbuffer vbuffer 0 {vdd}",
        "",
        "* PROPORTIONAL INPUT",
        f"vvp vp_drive 0 PWL({_pwl(_levels(segments, lambda c: half + c.vp))})",
        f"rvp vp_drive vp {VP_OHMS:g}",
        f"cvp vp 0 {VP_FARADS:g}",
        "",
        "* ENABLES",
    ]
    ports = []
    for name, count, field in (("fen", FINE_CELLS, "fine"), ("cen", COARSE_CELLS, "coarse")):
        for k in range(count):
            wave = _levels(segments, lambda c, k=k, field=field: vdd if k < getattr(c, field) else 0.0)
            lines.append(f"v{name}{k} {name}{k}_drive 0 PWL({_pwl(wave)})")
            lines.append(f"r{name}{k} {name}{k}_drive {name}{k} {ENABLE_OHMS:g}")
            ports.append(f"{name}{k}")
    lines += [""] + core_and_buffer(ports, vdd)
    lines += ["* Every vector kept grew a run by 53 kB a step, 3 GB over the slow corner's sweep."]
    lines += deck_tail(step, segments[-1].end, Path(path).with_suffix(".txt"), "v(out) i(vdd)")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def analyse(data, segments, vdd, minimum_cycles=2):
    time_axis, out, current = data["time"], data["v(out)"], data["i(vdd)"]
    rises = crossings(time_axis, out, vdd / 2)
    frequency, power = [], []
    for segment in segments:
        edges = rises[(rises >= segment.window) & (rises <= segment.end)]
        if edges.size < minimum_cycles + 1:
            raise ValueError(f"{segment.code}: {max(edges.size - 1, 0)} whole cycles in its window, "
                             f"{minimum_cycles} needed")
        frequency.append((edges.size - 1) / (edges[-1] - edges[0]))
        inside = (time_axis >= edges[0]) & (time_axis <= edges[-1])
        t = np.concatenate(([edges[0]], time_axis[inside], [edges[-1]]))
        i = np.interp(t, time_axis, current)
        power.append(-vdd * np.trapezoid(i, t) / (edges[-1] - edges[0]))
    return np.array(frequency), np.array(power)


def step_for(segments, steps_per_cycle=100, cap_hz=850e6):
    """Time step: steps_per_cycle a cycle at the fastest expected code, capped at cap_hz."""
    return 1.0 / (steps_per_cycle * min(cap_hz, max(s.expected for s in segments)))


def compared_step(frequency, steps_per_cycle=STEPS):
    """Time step of a deck compared at frequency (Hz): steps_per_cycle a cycle of it."""
    frequency, steps_per_cycle = float(frequency), float(steps_per_cycle)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"{frequency} Hz is not a frequency to step at")
    if not (math.isfinite(steps_per_cycle) and steps_per_cycle >= 1):
        raise ValueError(f"{steps_per_cycle} steps a cycle")
    return 1.0 / (steps_per_cycle * frequency)


def split(codes, guess, runs, skip=0.5, cycles=2):
    """Codes in runs groups of neighbouring expected frequency, with the
    longest run (in simulated time) as short as the grouping allows."""
    ordered = sorted(codes, key=guess)
    count = len(ordered)
    runs = max(1, min(runs, count))
    # length[i][j]: simulated time of a run of ordered[i:j], which is where
    # the run of ordered[i:] reaches the end of its code j - 1.
    length = []
    for i in range(count + 1):
        ends = [segment.end for segment in schedule(ordered[i:], guess, skip, cycles)] if i < count else []
        length.append([0.0] * (i + 1) + ends)
    best = [[math.inf] * (count + 1) for _ in range(runs + 1)]
    cut = [[0] * (count + 1) for _ in range(runs + 1)]
    best[0][0] = 0.0
    for group in range(1, runs + 1):
        for j in range(group, count + 1):
            for i in range(group - 1, j):
                longest = max(best[group - 1][i], length[i][j])
                if longest < best[group][j]:
                    best[group][j], cut[group][j] = longest, i
    groups, j = [], count
    for group in range(runs, 0, -1):
        i = cut[group][j]
        groups.append(ordered[i:j])
        j = i
    return groups[::-1]


def sweep(header, netlist, folder, vdd, codes, guess=None, skip=0.5, cycles=2, core=CORE, steps_per_cycle=100,
          runs=1, compared_at=None):
    """Frequency and power of dco_core at each code.

    With runs = 1 the codes are simulated in the order given, in one
    transient. With more, they are split by expected frequency into that
    many transients, which run one after another, all at the step of the
    fastest code: a step that changed between runs moved the codes on either
    side of a split apart, and read a step 4% large.

    guess maps a Code to an expected frequency in Hz and sets the dwell and the
    time step. The default is the slow-corner prior, which gives long dwells
    and fewer steps a cycle at faster corners. With compared_at (Hz) the step
    is steps_per_cycle a cycle of that frequency instead. Raises RuntimeError
    when ngspice fails and ValueError when a code shows too few cycles.
    """
    if not codes:
        raise ValueError("no codes to sweep")
    codes = [code if isinstance(code, Code) else Code(*code) for code in codes]
    if len(set(codes)) != len(codes):
        raise ValueError("a code appears twice in the sweep")
    guess = guess or PRIORS["ss"].frequency
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    groups = [codes] if runs == 1 else split(codes, guess, runs, skip, cycles)
    if compared_at is None:
        step = step_for(schedule(codes, guess, skip, cycles), steps_per_cycle)
    else:
        step = compared_step(compared_at, steps_per_cycle)

    def one(index, group):
        segments = schedule(group, guess, skip, cycles)
        name = "dco_sweep.sp" if len(groups) == 1 else f"dco_sweep_{index}.sp"
        deck = write_deck(folder / name, header, netlist, vdd, segments, steps_per_cycle, core=core, step=step)
        output = deck.with_suffix(".txt")
        output.unlink(missing_ok=True)
        _, seconds = ngspice.run(deck)
        if not output.exists():
            raise RuntimeError(f"ngspice wrote no {output.name}; see {deck.with_suffix('.log').name}")
        frequency, power = analyse(read_wrdata(output), segments, vdd)
        return deck, seconds, dict(zip(group, zip(frequency, power)))

    results = [one(index, group) for index, group in enumerate(groups, start=1)]
    measured = {}
    for _, _, table in results:
        measured.update(table)
    return Sweep(codes,
                 np.array([measured[code][0] for code in codes]),
                 np.array([measured[code][1] for code in codes]),
                 sum(seconds for _, seconds, _ in results),
                 [deck for deck, _, _ in results],
                 step)
