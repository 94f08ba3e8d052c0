import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from aaric import measure, ngspice
from aaric.detector_offset import edge_skews, levels_at, window_integrals

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
BITS = 4

# PUMP
PUMP_TRIMS = (0, 1, 2, 4, 8, 15)       # 15 checks that the bits add up
PUMP_PERIOD = 20e-9
PUMP_LEAD = 2                          # zero-skew cycles that bring the PFD to rest
# DIV reaches the PFD about 40 ps after REF at typical, so these give both signs room
# from the nonlinear region about zero skew.
PUMP_SKEWS = np.array([150, -150, 350, -350]) * 1e-12
WINDOW_BEFORE = 3e-9
FORCED = 10e-6                         # into VP of the disabled pump

# PUMP NEAR ZERO SKEW
NEAR_TRIM = 8                          # the near-zero slice's trim by default, mid-range
# DIV reaches the pins 34 to 59 ps after REF over the corners, so these put at
# least two skews within 60 ps of zero on either side at every corner.
NEAR_SKEWS = np.array([-90, -70, -50, -30, -10, 10]) * 1e-12
NEAR_BAND = 60e-12                     # skews that shape the transition
FAR_BAND = 80e-12                      # skews beyond it set the slopes and offsets
# The behavioural PFD's early-side releases and UP release as they stand in
# model/blocks.spice, and how far each is moved to read the model's slopes.
PFD_DEFAULT = (32.4e-12, 22.8e-12, 491e-12)   # tearly_up, tearly_dn and trelease_up
PFD_PROBE = 20e-12
PFD_PASSES = 2
PFD_STEP = 5e-12                       # the behavioural decks' time step

# FLOP
FLOP_PERIOD = 5e-9
FLOP_SLICES = 12
FLOP_COARSE = np.linspace(-70e-12, 95e-12, FLOP_SLICES)   # at the flop's pins
DRIVER_OFFSET = 40e-12                 # DIV's driver is slower than REF's by about this at typical
FLOP_MARGIN = 2e-12                    # fine pass reaches this far past the coarse bracket
FLOP_PASSES = 4
FLOP_FAR = 300e-12                     # skew of the cycles that set the flop's previous decision

# DIVIDER
DIVIDER_CHECK = 0.85                   # the second ring runs this much slower to count whole periods
DIVIDER_SETTLE = 2                     # DIV periods before the edges are measured
DIVIDER_EDGES = 4
RING_OHMS = 2e3
STEPS_PER_CYCLE = 50

SOURCE_EDGE = 100e-12


class FitFailed(RuntimeError):
    pass


# ARITHMETIC

def slope(x, y):
    """Least-squares slope of y against x, from at least two distinct finite x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("x and y must be 1-D and of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a value is not finite")
    if np.unique(x).size < 2:
        raise ValueError("a slope needs two distinct x values")
    return float(np.polyfit(x, y, 1)[0])


def pump_currents(skews, charges):
    """UP and DN currents as the slopes of charge a cycle against skew, DIV lagging and leading.

    A positive skew lengthens the UP pulse and a negative one the DN pulse, so
    both slopes are positive for a working pump.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape:
        raise ValueError(f"{charges.size} charges for {skews.size} skews")
    late, early = skews > 0, skews < 0
    if np.unique(skews[late]).size < 2 or np.unique(skews[early]).size < 2:
        raise ValueError("need two distinct skews of each sign")
    up, down = slope(skews[late], charges[late]), slope(skews[early], charges[early])
    if up <= 0 or down <= 0:
        raise ValueError(f"charge does not rise with skew (UP {up:.3g} A, DN {down:.3g} A)")
    return up, down


@dataclass(frozen=True)
class NearZero:
    """Charge a cycle against skew, a line on each side joined by a tanh of the given width."""
    iup: float                  # A, slope with DIV late
    idn: float                  # A, slope with DIV early
    q_late: float               # C, late side's line at zero skew
    q_early: float              # C, early side's line at zero skew
    centre: float               # s
    width: float                # s
    q_zero: float               # C, charge at zero skew, between the two skews nearest it

    def charge(self, skews):
        s = np.asarray(skews, dtype=float)
        blend = 0.5 * (1 + np.tanh((s - self.centre) / self.width))
        return (1 - blend) * (self.q_early + self.idn * s) + blend * (self.q_late + self.iup * s)


def near_zero(skews, charges):
    """Fit NearZero to the charges of one trim, with two skews a side far out and two near zero.

    The far skews give the line of each side, and with the lines held the
    near ones give the transition's centre and width, in picoseconds and
    femtocoulombs so that the two weigh alike.
    """
    s = np.asarray(skews, dtype=float)
    q = np.asarray(charges, dtype=float)
    if s.ndim != 1 or s.shape != q.shape:
        raise ValueError(f"{q.size} charges for {s.size} skews")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(q))):
        raise ValueError("a skew or charge is not finite")
    groups = {"far early": s < -FAR_BAND, "near early": (s >= -NEAR_BAND) & (s < 0),
              "near late": (s > 0) & (s <= NEAR_BAND), "far late": s > FAR_BAND}
    short = [name for name, inside in groups.items() if np.unique(s[inside]).size < 2]
    if short:
        raise ValueError(f"need two skews {', '.join(short)}, within {NEAR_BAND * 1e12:.0f} ps of zero "
                         f"or beyond {FAR_BAND * 1e12:.0f} ps")
    late, early = groups["far late"], groups["far early"]
    up, q_late = np.polyfit(s[late], q[late], 1)
    down, q_early = np.polyfit(s[early], q[early], 1)
    if up <= 0 or down <= 0:
        raise ValueError(f"charge does not rise with skew (UP {up:.3g} A, DN {down:.3g} A)")

    def residual(x):
        trial = NearZero(up, down, q_late, q_early, x[0] * 1e-12, x[1] * 1e-12, 0.0)
        return (trial.charge(s) - q) * 1e15

    fitted = least_squares(residual, [0.0, 20.0], bounds=([-NEAR_BAND * 1e12, 1.0], [NEAR_BAND * 1e12,
                                                                                    NEAR_BAND * 1e12]))
    if not fitted.success:
        raise ValueError(f"the near-zero fit failed: {fitted.message}")
    below, above = s[s < 0].max(), s[s > 0].min()
    q_zero = float(np.interp(0.0, [below, above], [q[s == below].mean(), q[s == above].mean()]))
    return NearZero(up, down, q_late, q_early, fitted.x[0] * 1e-12, fitted.x[1] * 1e-12, q_zero)


def _features(fit):
    return np.array([fit.q_late, fit.q_early, fit.q_zero])


def charge_slopes(base, *probes, step=PFD_PROBE):
    """The model's two offsets and its charge at zero skew against each of its PFD settings.

    base is the model at some settings, and each probe with one of them step more.
    """
    slopes = np.column_stack([_features(probe) - _features(base) for probe in probes]) / step
    if (slopes.shape != (3, 3) or not slopes[0, 0] > 0 or not slopes[1, 1] < 0
            or abs(np.linalg.det(slopes * 1e6)) < 1e-9):
        raise ValueError("the model's charges do not follow its early releases and UP release")
    return slopes


def pfd_settings(slopes, model, target, settings):
    """PFD settings (tearly_up, tearly_dn, trelease_up) that move the model, measured at settings,
    onto the target's two offsets and charge at zero skew."""
    miss = _features(target) - _features(model)
    up, down, release = np.asarray(settings, dtype=float) + np.linalg.solve(slopes, miss)
    if up < 0 or down < 0:
        raise ValueError(f"early releases of {up * 1e12:.1f} and {down * 1e12:.1f} ps: the model's PFD "
                         "releases its early side too late already")
    return float(up), float(down), float(release)


def bit_weights(currents):
    """Current at trim 0 and the weight of each trim bit, from currents at trims 0, 1, 2, 4 and 8."""
    missing = [trim for trim in (0, *(1 << bit for bit in range(BITS))) if trim not in currents]
    if missing:
        raise ValueError(f"no current at trim {', '.join(map(str, missing))}")
    base = float(currents[0])
    weights = tuple(float(currents[1 << bit]) - base for bit in range(BITS))
    if not all(np.isfinite([base, *weights])):
        raise ValueError("a current is not finite")
    return base, weights


def trim_current(base, weights, trim):
    return base + sum(weight for bit, weight in enumerate(weights) if (trim >> bit) & 1)


def flip_skew(skews, first, second):
    """DIV lag at which the flop's decision turns from early to late.

    Each skew carries two decisions, the first after an early one and the
    second after a late one. The result lies midway between the largest skew
    that is early both times and the smallest that is late both times. Skews
    with split decisions may lie only between those two.
    """
    skews = np.asarray(skews, dtype=float)
    first = np.asarray(first, dtype=bool)
    second = np.asarray(second, dtype=bool)
    if skews.ndim != 1 or skews.size == 0 or first.shape != skews.shape or second.shape != skews.shape:
        raise ValueError("need one pair of decisions for each skew")
    if not np.all(np.isfinite(skews)):
        raise ValueError("a skew is not finite")
    early = skews[first & second]
    late = skews[~first & ~second]
    split = skews[first != second]
    if early.size == 0 or late.size == 0:
        raise ValueError(f"no flip between {skews.min() * 1e12:.1f} and {skews.max() * 1e12:.1f} ps")
    lo, hi = early.max(), late.min()
    if lo >= hi or np.any(split <= lo) or np.any(split >= hi):
        raise ValueError("early and late decisions interleave with skew")
    return 0.5 * (lo + hi), lo, hi


def residues(tap_edges, div_edges):
    """Time from the last rising tap edge before each DIV edge to that DIV edge."""
    tap = np.asarray(tap_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if tap.size < 2 or div.size == 0:
        raise ValueError("need two tap edges and a DIV edge")
    index = np.searchsorted(tap, div) - 1
    if np.any(index < 0):
        raise ValueError("a DIV edge comes before the first tap edge")
    return div - tap[index]


def launch_delay(residue, period, check_residue, check_period, most=4):
    """Delay from the launching tap edge to DIV, with its whole periods.

    The residue at one period gives the delay only to a whole period. The same
    divider at a second period gives a second residue, and the whole counts that
    make the two delays agree are taken. Returns the delay at the first period
    and the difference of the two delays.
    """
    if not (0 <= residue < period and 0 <= check_residue < check_period) or period == check_period:
        raise ValueError("residues must lie within their periods, and the periods must differ")
    pairs = [(abs(residue + k * period - check_residue - j * check_period), k, j)
             for k in range(most) for j in range(most)]
    pairs.sort()
    best, k, j = pairs[0]
    if best > 0.25 * abs(period - check_period):
        raise ValueError(f"the delays at the two periods differ by {best * 1e12:.0f} ps at best")
    delay = residue + k * period
    return delay, check_residue + j * check_period - delay


# DECKS

def _deck_head(title, header, netlist, extra=()):
    return [title, f".include {header}", f".include {netlist}", *(f".include {path}" for path in extra), "",
            *INPUT_LOAD.splitlines(), ""]


def _pwl(times_values):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in times_values)


def _clock_pwl(first, period, skews, vdd):
    """Rising edges at first + k period + skew k, each high for half a period."""
    points = [(0.0, 0.0)]
    for k, skew in enumerate(skews):
        rise = first + k * period + skew
        points += [(rise, 0.0), (rise + SOURCE_EDGE, vdd),
                   (rise + period / 2, vdd), (rise + period / 2 + SOURCE_EDGE, 0.0)]
    return _pwl(points)


INPUT_LOAD = """* The PFD and the flop each take REF and DIV into an inverter of this size, which
* stands in for either cell where the cell itself is not measured.
.subckt input_load in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
+ nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
+ nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1
cout out vss 1f
.ends
"""


def _front(name, ref_source, div_source, pfd=True, flop=True, pfd_cell="pfd"):
    """REF and DIV as the detector gets them: the reference buffer, the divider's
    output driver, their wires, the div counter's input, and the PFD and the
    flop or their input loads."""
    lines = [
        f"rref_{name} {ref_source} ref_in_{name} 100",
        f"rdiv_{name} {div_source} div_in_{name} 100",
        f"xref_{name} ref_in_{name} ref_{name} vdd 0 buffer",
        f"xdiv_{name} div_in_{name} div_{name} vdd 0 div_buf",
        f"cref_{name} ref_{name} 0 12f",
        f"cdiv_{name} div_{name} 0 12f",
        f"xcount_{name} div_{name} count_{name} vdd 0 div_buf",
    ]
    if pfd:
        lines.append(f"xpfd_{name} ref_{name} div_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 {pfd_cell}")
    else:
        lines += [f"xpfd_ref_{name} ref_{name} vdd 0 input_load", f"xpfd_div_{name} div_{name} vdd 0 input_load"]
    if flop:
        lines += [f"xbbpd_{name} ref_{name} div_{name} early_{name} vdd 0 bbpd",
                  f"clogic_{name} early_{name} 0 3f"]
    else:
        lines += [f"xbbpd_ref_{name} ref_{name} vdd 0 input_load", f"xbbpd_div_{name} div_{name} vdd 0 input_load"]
    return lines


def _control(data, stop, step, vectors, options="method=trap trtol=1 reltol=1e-4"):
    return [
        f".option {options}",
        ".control",
        f"save {' '.join(vectors)}",
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]


def pump_deck(header, netlist, vdd, trims=PUMP_TRIMS, skews=PUMP_SKEWS, models=None, data="pump.txt", step=100e-12,
              near_trim=NEAR_TRIM):
    """One detector slice a trim, each driven through the same skews.

    With models, a list of (pfd parameters, pump parameters), each pair is a
    slice of the behavioural PFD, pump and bias at trim near_trim instead.
    """
    schedule = [0.0] * PUMP_LEAD + list(skews)
    first = PUMP_PERIOD / 2
    stop = first + len(schedule) * PUMP_PERIOD
    slices = ([(f"t{trim}", trim, "pfd", "chargepump", "bias", "") for trim in trims] if models is None else
              [(f"m{k}", near_trim, f"pfd_model {pfd}", "pump_model", "bias_model", pump)
               for k, (pfd, pump) in enumerate(models)])
    title = (f"trims {', '.join(map(str, trims))}" if models is None
             else f"behavioural blocks at trim {near_trim}")
    extra = [ROOT / "model" / "blocks.spice"] if models is not None else []
    lines = _deck_head(f"pump of AARIC, charge a cycle against skew, {title}", header, netlist, extra)
    lines += [
        "* SOURCES",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vhold hold 0 0",
        f"vref ref_source 0 pulse(0 {vdd} {first:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} "
        f"{PUMP_PERIOD / 2 - SOURCE_EDGE:.6e} {PUMP_PERIOD:.6e})",
        f"vdiv div_source 0 pwl({_clock_pwl(first, PUMP_PERIOD, schedule, vdd)})",
        "",
    ]
    initial = []
    for name, trim, pfd, pump, bias, parameters in slices:
        bits = " ".join("vdd" if (trim >> bit) & 1 else "0" for bit in range(BITS))
        lines += [f"* SLICE {name.upper()}, TRIM {trim}",
                  *_front(name, "ref_source", "div_source", flop=False, pfd_cell=pfd),
                  f"xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} {bits} en hold ibias_{name} vp_{name} "
                  f"vmid_{name} vdd 0 {pump} {parameters}".rstrip(),
                  f"xbias_{name} en vmid_{name} ibias_{name} vdd 0 {bias}",
                  f"cvp_{name} vp_{name} 0 20f",
                  f"cvmid_{name} vmid_{name} 0 8f", ""]
        initial += [f"v(vp_{name})={vdd / 2}", f"v(vmid_{name})={vdd / 2}"]
    filter_pump, filter_bias = ("chargepump", "bias") if models is None else (f"pump_model {models[0][1]}",
                                                                             "bias_model")
    lines += [
        "* FILTER RESISTANCE",
        "* The pump is disabled, VMID held by a source and a fixed current forced into VP.",
        f"vmid_probe vmid_probe 0 {vdd / 2}",
        f"xbias_filter en vmid_filter ibias_filter vdd 0 {filter_bias}",
        f"xcp_filter 0 vdd 0 vdd 0 0 0 0 0 0 ibias_filter vp_filter vmid_probe vdd 0 {filter_pump}",
        f"iforce_filter 0 vp_filter {FORCED:g}",
        "",
        "* The DC solution can put VP and VMID of the transistor pump far outside the rails.",
        f".ic {' '.join(initial)} v(vp_filter)={vdd / 2}",
    ]
    vectors = [f"v({node}_{name})" for name, *_ in slices for node in ("ref", "div", "vp", "vmid")]
    vectors += ["v(vp_filter)", "v(vmid_probe)"]
    lines += _control(data, stop, step, vectors)
    return "\n".join(lines) + "\n", vectors, first, stop


def flop_deck(header, netlist, vdd, skews, data="flop.txt"):
    """One slice a skew, each run at FAR early, skew, FAR late, skew."""
    first = FLOP_PERIOD / 2
    lines = _deck_head(f"sampling flop of AARIC, decisions at {len(skews)} skews", header, netlist)
    lines += [
        "* SOURCES",
        f"vdd vdd 0 {vdd}",
        f"vref ref_source 0 pulse(0 {vdd} {first:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} "
        f"{FLOP_PERIOD / 2 - SOURCE_EDGE:.6e} {FLOP_PERIOD:.6e})",
        "",
    ]
    for k, skew in enumerate(skews):
        name = f"s{k}"
        schedule = [-FLOP_FAR, skew, FLOP_FAR, skew]
        lines += [f"* SKEW {skew * 1e12:.2f} PS",
                  f"vdiv_{name} div_source_{name} 0 pwl({_clock_pwl(first, FLOP_PERIOD, schedule, vdd)})",
                  *_front(name, "ref_source", f"div_source_{name}", pfd=False), ""]
    stop = first + 4 * FLOP_PERIOD
    vectors = [f"v({node}_s{k})" for k in range(len(skews)) for node in ("ref", "div", "early")]
    lines += _control(data, stop, 20e-12, vectors)
    return "\n".join(lines) + "\n", vectors, first, stop


def divider_deck(header, netlist, vdd, ndiv):
    """The output buffer and divider behind a ring stand-in at ndiv x 50 MHz, and again slower."""
    if not 8 <= ndiv <= 15:
        raise ValueError(f"division ratio {ndiv} outside 8 to 15")
    code = ndiv - 8
    frequencies = {"main": ndiv * FREF, "check": ndiv * FREF * DIVIDER_CHECK}
    lines = _deck_head(f"output buffer and divider of AARIC, N = {ndiv}", header, netlist,
                       [ROOT / "spice" / "divider.spice"])
    lines += ["* SOURCES", f"vdd vdd 0 {vdd}", ""]
    for name, frequency in frequencies.items():
        period = 1 / frequency
        edge = min(150e-12, period / 5)
        bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))
        lines += [
            f"* RING AT {frequency / 1e6:.1f} MHZ",
            f"vring_{name} ring_{name} 0 pulse(0 {vdd} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})",
            f"rring_{name} ring_{name} tap_{name} {RING_OHMS:g}",
            f"xbuffer_{name} tap_{name} clk_{name} vdd 0 buffer",
            f"cclk_{name} clk_{name} 0 60f",
            f"xprescaler_{name} clk_{name} ck4_{name} vdd 0 prescaler",
            f"xsdm_{name} ck4_{name} sdm_{name} vdd 0 div_buf",
            f"xfine_{name} ck4_{name} fine_{name} vdd 0 div_buf",
            f"cck4_{name} ck4_{name} 0 5f",
            f"xdivider_{name} clk_{name} div_{name} {bits} vdd 0 divider",
            "* DIV LOADS",
            f"cdiv_{name} div_{name} 0 12f",
            f"xpfd_div_{name} div_{name} vdd 0 input_load",
            f"xbbpd_div_{name} div_{name} vdd 0 input_load",
            f"xcount_{name} div_{name} count_{name} vdd 0 div_buf",
            "",
        ]
    stop = (DIVIDER_SETTLE + DIVIDER_EDGES + 1.5) * ndiv / frequencies["check"]
    step = 1 / (frequencies["main"] * STEPS_PER_CYCLE)
    vectors = [f"v({node}_{name})" for name in frequencies for node in ("tap", "div")]
    # The TSPC stages float at DC, and the operating point does not converge without a shunt.
    lines += _control("divider.txt", stop, step, vectors, options="method=trap rshunt=1e12")
    return "\n".join(lines) + "\n", vectors, frequencies, stop


# RUNS

def simulate(folder, name, text, vectors, stop):
    """Run one deck and read its vectors; a failed run, a missing or garbled file, or a short record raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    try:
        _, seconds = ngspice.run(deck)
    except ngspice.Failed as error:
        raise FitFailed(str(error)) from None
    return read_record(data, vectors, stop), seconds


def read_record(path, vectors, stop):
    try:
        wave = measure.read_wrdata(path, columns=vectors)
    except FileNotFoundError:
        raise FitFailed(f"ngspice wrote no {path}") from None
    except ValueError as error:
        raise FitFailed(str(error)) from None
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise FitFailed(f"{path} ends at {wave['time'][-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
    return wave


def measure_pump(wave, vdd, first, slices=None, count=len(PUMP_SKEWS)):
    """Filter resistance, and the skews and charges of the measured cycles of every slice.

    Slices are named by trim, or given as a mapping of key to slice name.
    """
    slices = slices or {trim: f"t{trim}" for trim in PUMP_TRIMS}
    t = wave["time"]
    end = t[-1] - 1e-9
    rz = (np.interp(end, t, wave["v(vp_filter)"]) - np.interp(end, t, wave["v(vmid_probe)"])) / FORCED
    if not rz > 0:
        raise FitFailed(f"filter resistance {rz:.4g} ohm")
    edges = first + PUMP_PERIOD * np.arange(PUMP_LEAD, PUMP_LEAD + count)
    cycles = {}
    for key, name in slices.items():
        skew = edge_skews(t, wave[f"v(ref_{name})"], wave[f"v(div_{name})"], vdd / 2, edges)
        area = window_integrals(t, wave[f"v(vp_{name})"] - wave[f"v(vmid_{name})"], edges - WINDOW_BEFORE,
                                PUMP_PERIOD)
        cycles[key] = (skew, area / rz)
    return rz, cycles


def measure_flop(wave, vdd, first, count):
    """Skew at the flop's pins and its two decisions, for each slice."""
    t = wave["time"]
    edges = first + FLOP_PERIOD * np.arange(4)
    skews, decisions = [], []
    for k in range(count):
        name = f"s{k}"
        skew = edge_skews(t, wave[f"v(ref_{name})"], wave[f"v(div_{name})"], vdd / 2, edges)
        early = levels_at(t, wave[f"v(early_{name})"], edges + 0.8 * FLOP_PERIOD, vdd / 2)
        if not (early[0] and not early[2]):
            raise FitFailed(f"the flop of slice {k} missed a decision at {FLOP_FAR * 1e12:.0f} ps")
        skews.append(0.5 * (skew[1] + skew[3]))
        decisions.append((bool(early[1]), bool(early[3])))
    return np.array(skews), np.array(decisions)


def flop_delays(wave, vdd, first, count):
    """Clock-to-output of each slice's output changes: (skew, delay) for the cycles at FLOP_FAR and at their skews.

    A delay runs from REF at the flop's pin to EARLY's crossing of mid-rail,
    for every edge after which EARLY changes within the cycle.
    """
    t = wave["time"]
    level = vdd / 2
    clear, skewed = [], []
    for k in range(count):
        name = f"s{k}"
        refs = measure.crossings(t, wave[f"v(ref_{name})"], level)
        skews = edge_skews(t, wave[f"v(ref_{name})"], wave[f"v(div_{name})"], level, first + FLOP_PERIOD * np.arange(4))
        changes = np.sort(np.concatenate([measure.crossings(t, wave[f"v(early_{name})"], level, rising=edge)
                                          for edge in (True, False)]))
        for index in range(4):
            start = first + index * FLOP_PERIOD
            ref = refs[(refs > start - FLOP_PERIOD / 4) & (refs < start + FLOP_PERIOD / 4)]
            if ref.size != 1:
                raise FitFailed(f"slice {k} of the flop has {ref.size} reference edges about {start * 1e9:.2f} ns")
            after = changes[(changes > ref[0]) & (changes < ref[0] + 0.8 * FLOP_PERIOD)]
            if after.size > 1:
                raise FitFailed(f"the flop of slice {k} changed {after.size} times after one reference edge")
            if after.size:
                (clear if index % 2 == 0 else skewed).append((float(skews[index]), float(after[0] - ref[0])))
    return clear, skewed


@dataclass(frozen=True)
class FlopTiming:
    clear_fastest: float        # s, clock-to-output of a decision at FLOP_FAR either way
    clear_slowest: float
    near_slowest: float         # s, slowest change after a skew within the flip's bracket and FLOP_MARGIN
    near_skew: float            # s, the skew of that change

    def describe(self):
        return (f"clock to output {self.clear_fastest * 1e12:.0f} to {self.clear_slowest * 1e12:.0f} ps at "
                f"{FLOP_FAR * 1e12:.0f} ps of skew, {self.near_slowest * 1e12:.0f} ps at {self.near_skew * 1e12:.2f} "
                "ps, the slowest near the flip")


def flop_timing(clear, skewed, low, high):
    """FlopTiming from flop_delays' records and the bracket of the flip."""
    near = [(skew, delay) for skew, delay in skewed if low - FLOP_MARGIN <= skew <= high + FLOP_MARGIN]
    if not clear or not near:
        raise FitFailed("the flop's records hold no output change at a clear decision or near the flip")
    delays = [delay for _, delay in clear]
    skew, slowest = max(near, key=lambda pair: pair[1])
    return FlopTiming(min(delays), max(delays), slowest, skew)


def measure_divider(wave, vdd, frequencies, ndiv):
    t = wave["time"]
    found = {}
    for name, frequency in frequencies.items():
        tap = measure.crossings(t, wave[f"v(tap_{name})"], vdd / 2)
        div = measure.crossings(t, wave[f"v(div_{name})"], vdd / 2)[DIVIDER_SETTLE:]
        if div.size < DIVIDER_EDGES:
            raise FitFailed(f"only {div.size} DIV edges after {DIVIDER_SETTLE} at {frequency / 1e6:.1f} MHz")
        div = div[:DIVIDER_EDGES]
        ratio = np.diff(div) * frequency
        if np.any(np.abs(ratio - ndiv) > 0.25):
            raise FitFailed(f"the divider counts {', '.join(f'{r:.2f}' for r in ratio)} at "
                            f"{frequency / 1e6:.1f} MHz, not {ndiv}")
        values = residues(tap, div)
        # Residues near a whole period wrap; take them about their circular mean.
        angle = np.angle(np.exp(2j * np.pi * values * frequency).mean())
        centre = (angle / (2 * np.pi) % 1) / frequency
        values = centre + (values - centre + 0.5 / frequency) % (1 / frequency) - 0.5 / frequency
        if np.ptp(values) > 10e-12:
            raise FitFailed(f"the DIV edges wander by {np.ptp(values) * 1e12:.1f} ps at {frequency / 1e6:.1f} MHz")
        found[name] = (float(np.mean(values)) % (1 / frequency), 1 / frequency)
    (residue, period), (check_residue, check_period) = found["main"], found["check"]
    try:
        return launch_delay(residue, period, check_residue, check_period)
    except ValueError as error:
        raise FitFailed(str(error)) from None


# FIT

@dataclass
class BlockFit:
    iup: dict                   # A, effective UP current at each trim simulated
    idn: dict
    iup0: float
    idn0: float
    wup: tuple                  # A, weight of each trim bit, bit 0 first
    wdn: tuple
    rz: float                   # ohm
    tflip: float                # s, DIV lag at which EARLY falls
    tflip_bracket: tuple        # s, skews last early and first late
    flop_timing: FlopTiming
    div_delay: float            # s, ring tap to DIV
    div_spread: float           # s, delay at the slower check ring less div_delay
    near: dict                  # NearZero of the transistor PFD and pump at each near-zero trim
    model_near: dict            # NearZero of pfd_model and pump_model at each near-zero trim with its setting
    pfd_setting: dict           # s, pfd_model's tearly_up, tearly_dn and trelease_up at each near-zero trim
    seconds: float              # ngspice time, all runs added
    wall: float                 # s, from first run to last
    lines: list = field(default_factory=list)

    def additivity(self, side):
        """Measured current at trim 15 less the sum of the fitted bits, in percent."""
        base, weights, measured = ((self.iup0, self.wup, self.iup[15]) if side == "up"
                                   else (self.idn0, self.wdn, self.idn[15]))
        return 100 * (measured - trim_current(base, weights, 15)) / measured

    def pump_parameters(self):
        return self.pump_words(self.iup0, self.wup, self.idn0, self.wdn, self.rz)

    @staticmethod
    def pump_words(iup0, wup, idn0, wdn, rz):
        words = [f"iup0={iup0 * 1e6:.3f}u"] + [f"wup{b}={w * 1e6:.3f}u" for b, w in enumerate(wup)]
        words += [f"idn0={idn0 * 1e6:.3f}u"] + [f"wdn{b}={w * 1e6:.3f}u" for b, w in enumerate(wdn)]
        words.append(f"rz={rz:.1f}")
        return " ".join(words)

    def flop_parameters(self):
        return f"tflip={self.tflip * 1e12:.2f}p"

    def pfd_parameters(self, trim):
        """pfd_model's instance parameters for a loop that runs at trim, one of the near-zero trims."""
        if trim not in self.pfd_setting:
            raise FitFailed(f"pfd_model was fitted at trims {sorted(self.pfd_setting)}, not at {trim}")
        return pfd_parameters(*self.pfd_setting[trim])


def pfd_parameters(up, down, release):
    return f"tearly_up={up * 1e12:.2f}p tearly_dn={down * 1e12:.2f}p trelease_up={release * 1e12:.2f}p"


def _flop_search(header, netlist, folder, vdd, log):
    """Coarse pass over FLOP_COARSE, then a fine pass over the bracket it finds.

    The skew at the pins differs from the source's by the difference of the two
    drivers, which the coarse pass measures.
    """
    skews, decisions, seconds = [], [], 0.0
    clear, skewed = [], []
    targets = FLOP_COARSE
    offset = DRIVER_OFFSET
    fine = False
    for attempt in range(FLOP_PASSES):
        sources = targets - offset
        text, vectors, first, stop = flop_deck(header, netlist, vdd, sources, f"flop{attempt}.txt")
        wave, spent = simulate(folder, f"flop{attempt}", text, vectors, stop)
        seconds += spent
        measured, pairs = measure_flop(wave, vdd, first, len(sources))
        delays = flop_delays(wave, vdd, first, len(sources))
        clear += delays[0]
        skewed += delays[1]
        offset = float(np.mean(measured - sources))
        skews += list(measured)
        decisions += list(pairs)
        values, pairs = np.array(skews), np.array(decisions)
        early = pairs[:, 0] & pairs[:, 1]
        late = ~pairs[:, 0] & ~pairs[:, 1]
        log(f"flop pass {attempt}: {len(sources)} skews from {measured.min() * 1e12:.1f} to "
            f"{measured.max() * 1e12:.1f} ps, {int(early.sum())} early and {int(late.sum())} late so far "
            f"({spent:.0f} s)")

        # Every decision late puts the flip below the skews run, every one early above them.
        if not early.any():
            targets = targets - np.ptp(FLOP_COARSE)
            continue
        if not late.any():
            targets = targets + np.ptp(FLOP_COARSE)
            continue
        if fine:
            break
        try:
            _, lo, hi = flip_skew(values, pairs[:, 0], pairs[:, 1])
        except ValueError as error:
            raise FitFailed(str(error)) from None
        targets = np.linspace(lo - FLOP_MARGIN, hi + FLOP_MARGIN, FLOP_SLICES)
        fine = True
    else:
        raise FitFailed(f"no flip of the flop found in {FLOP_PASSES} passes")
    try:
        flip = flip_skew(values, pairs[:, 0], pairs[:, 1])
    except ValueError as error:
        raise FitFailed(str(error)) from None
    return flip, flop_timing(clear, skewed, flip[1], flip[2]), seconds


def _flop(header, netlist, folder, vdd, log):
    try:
        return _flop_search(header, netlist, folder / "flop", vdd, log)
    except (ValueError, KeyError) as error:
        raise FitFailed(f"flop: {error}") from None


def _near_skews():
    return np.concatenate([PUMP_SKEWS, NEAR_SKEWS])


def _pump_near_zero(header, netlist, folder, vdd, trim=NEAR_TRIM):
    """Transistor slice at one trim over the pump's skews and those near zero, with the filter resistance."""
    skews = _near_skews()
    text, vectors, first, stop = pump_deck(header, netlist, vdd, trims=(trim,), skews=skews, data="near.txt")
    wave, seconds = simulate(folder, "near", text, vectors, stop)
    rz, cycles = measure_pump(wave, vdd, first, slices={trim: f"t{trim}"}, count=skews.size)
    return cycles[trim], rz, seconds


def _model_near_zero(header, netlist, folder, vdd, pump, releases, name, trim=NEAR_TRIM):
    """Behavioural slices over the same skews, one for each setting of the PFD model."""
    skews = _near_skews()
    models = [(pfd_parameters(*setting), pump) for setting in releases]
    text, vectors, first, stop = pump_deck(header, netlist, vdd, skews=skews, models=models, data=f"{name}.txt",
                                           step=PFD_STEP, near_trim=trim)
    wave, seconds = simulate(folder, name, text, vectors, stop)
    _, cycles = measure_pump(wave, vdd, first, slices={k: f"m{k}" for k in range(len(models))}, count=skews.size)
    return [cycles[k] for k in range(len(models))], seconds


def _describe(fit):
    return (f"offsets {fit.q_late * 1e15:+.2f} fC late and {fit.q_early * 1e15:+.2f} fC early, "
            f"{fit.q_zero * 1e15:+.2f} fC at zero skew, slopes "
            f"{fit.iup * 1e6:.1f} and {fit.idn * 1e6:.1f} uA, transition {fit.width * 1e12:.1f} ps wide "
            f"at {fit.centre * 1e12:+.1f} ps")


def _fit_pfd(header, netlist, folder, vdd, pump, near, trim):
    """pfd_model's settings that, with pump_model, meet the transistors' near-zero fit at trim.

    The two early releases set the model's offsets, and the UP release the
    charge of two pulses released together, which is its charge at zero skew.
    The model is read at its present settings and with each moved by
    PFD_PROBE, the settings are solved for the transistors' three charges,
    and each check at the solution is solved from again with the same slopes.
    Returns the setting, the model's near-zero fit and record there, and the
    ngspice time.
    """
    seconds = 0.0
    try:
        settings = [PFD_DEFAULT] + [tuple(value + PFD_PROBE * (k == j) for j, value in enumerate(PFD_DEFAULT))
                                    for k in range(len(PFD_DEFAULT))]
        records, spent = _model_near_zero(header, netlist, folder, vdd, pump, settings, "pfd_model_lines", trim)
        seconds += spent
        fits = [near_zero(*record) for record in records]
        slopes = charge_slopes(*fits)
        model_near, setting = fits[0], PFD_DEFAULT
        for attempt in range(PFD_PASSES):
            setting = pfd_settings(slopes, model_near, near, setting)
            records, spent = _model_near_zero(header, netlist, folder, vdd, pump, [setting],
                                              f"pfd_model_check{attempt}", trim)
            seconds += spent
            model_near = near_zero(*records[0])
    except (ValueError, KeyError) as error:
        raise FitFailed(f"pfd model at trim {trim}: {error}") from None
    return setting, model_near, records[0], seconds


def fit_cells(header, netlist, folder, vdd, log=print, bits=True, near_trims=(NEAR_TRIM,), workers=1):
    """Fit pump_model, pfd_model and bbpd_model to the transistor cells at one corner.

    header and netlist are the corner's model header and cell netlist, as
    signoff writes them. The pump deck and the flop's search start first, then
    a near-zero slice at each of near_trims, up to workers of them side by
    side, and the PFD model's runs at each trim follow the pump. Each keeps
    its own folder, because ngspice.run rewrites the start-up file beside its
    deck. The divider's delay is not fitted here, so it reads NaN until
    fit_divider gives it.

    near_trims are the trims that the loop runs at, or a function that gives
    them and may wait for them (the model bench knows its bands only once the
    DCO is swept): pfd_model's settings are solved at each, as the loop runs
    each trim with its own. With bits False the pump deck of every trim bit is
    not run, and the pump model carries the currents of the one near-zero
    slice at every trim, for a run that uses that trim alone.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []

    def say(text):
        lines.append(text)
        log(text)

    started = time.monotonic()
    pump_text, pump_vectors, pump_first, pump_stop = pump_deck(header, netlist, vdd)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pumping = (pool.submit(simulate, folder / "pump", "pump", pump_text, pump_vectors, pump_stop)
                   if bits else None)
        flopping = pool.submit(_flop, header, netlist, folder, vdd, say)
        trims = tuple(sorted(set(near_trims() if callable(near_trims) else near_trims)))
        if not trims or (not bits and len(trims) != 1):
            raise FitFailed(f"near-zero trims {trims}: one or more are needed, and one alone without the trim bits")
        nearing = {trim: pool.submit(_pump_near_zero, header, netlist, folder / f"near{trim}", vdd, trim)
                   for trim in trims}
        (tflip, lo, hi), flop_timing_fit, flop_seconds = flopping.result()
        pump_wave, pump_seconds = pumping.result() if bits else (None, 0.0)
        nears = {trim: future.result() for trim, future in nearing.items()}

        # PUMP
        try:
            near = {trim: near_zero(*record) for trim, (record, _, _) in nears.items()}
            if bits:
                rz, cycles = measure_pump(pump_wave, vdd, pump_first)
                iup, idn = {}, {}
                for trim, (skews, charges) in cycles.items():
                    iup[trim], idn[trim] = pump_currents(skews, charges)
                iup0, wup = bit_weights(iup)
                idn0, wdn = bit_weights(idn)
            else:
                (trim,) = trims
                rz, cycles = nears[trim][1], {}
                iup, idn = {trim: near[trim].iup}, {trim: near[trim].idn}
                iup0, wup, idn0, wdn = near[trim].iup, (0.0,) * BITS, near[trim].idn, (0.0,) * BITS
        except (ValueError, KeyError) as error:
            raise FitFailed(f"pump: {error}") from None
        pump = BlockFit.pump_words(iup0, wup, idn0, wdn, rz)

        # PFD MODEL NEAR ZERO SKEW, AT EACH TRIM
        solving = {trim: pool.submit(_fit_pfd, header, netlist, folder / f"pfd_model{trim}", vdd, pump, near[trim],
                                     trim) for trim in trims}
        solved = {trim: future.result() for trim, future in solving.items()}
    wall = time.monotonic() - started
    near_seconds = sum(seconds for _, _, seconds in nears.values())
    model_seconds = sum(seconds for *_, seconds in solved.values())

    result = BlockFit(iup=iup, idn=idn, iup0=iup0, idn0=idn0, wup=wup, wdn=wdn, rz=rz, tflip=tflip,
                      tflip_bracket=(lo, hi), flop_timing=flop_timing_fit, div_delay=math.nan, div_spread=math.nan,
                      near=near, model_near={trim: entry[1] for trim, entry in solved.items()},
                      pfd_setting={trim: entry[0] for trim, entry in solved.items()},
                      seconds=pump_seconds + near_seconds + flop_seconds + model_seconds,
                      wall=wall, lines=lines)
    for trim, (skews, charges) in cycles.items():
        say(f"pump trim {trim:2d}, schematic: UP {iup[trim] * 1e6:7.2f} uA, DN {idn[trim] * 1e6:7.2f} uA; charge "
            + ", ".join(f"{q * 1e15:.2f} fC at {s * 1e12:.0f} ps" for s, q in zip(skews, charges)))
    if bits:
        for side, base, weights in (("UP", iup0, wup), ("DN", idn0, wdn)):
            say(f"pump {side}: {base * 1e6:.2f} uA at trim 0, bits "
                + ", ".join(f"{w * 1e6:.2f}" for w in weights)
                + f" uA; trim 15 {result.additivity(side.lower()):+.2f}% from the sum of its bits")
    else:
        say(f"pump at trim {trims[0]} alone, from the near-zero slice: UP {iup0 * 1e6:.2f} uA, "
            f"DN {idn0 * 1e6:.2f} uA at every trim")
    say(f"filter resistance, schematic: {rz:.1f} ohm ({pump_seconds if bits else near_seconds:.0f} s)")
    for trim in trims:
        (skews, charges), _, seconds = nears[trim]
        setting, model_near, record, spent = solved[trim]
        say(f"pump near zero skew at trim {trim}, schematic: {_describe(near[trim])}; charge "
            + ", ".join(f"{q * 1e15:.2f} fC at {s * 1e12:.0f} ps" for s, q in zip(skews, charges))
            + f" ({seconds:.0f} s)")
        say(f"pfd_model at trim {trim}: early releases {setting[0] * 1e12:.2f} ps (UP) and {setting[1] * 1e12:.2f} "
            f"ps (DN), UP release {setting[2] * 1e12:.2f} ps; behavioural PFD and pump: {_describe(model_near)}; "
            "charge " + ", ".join(f"{q * 1e15:.2f} fC at {s * 1e12:.0f} ps" for s, q in zip(*record))
            + f" ({spent:.0f} s)")
    say(f"flop, schematic: flips at a DIV lag of {tflip * 1e12:.2f} ps (early at {lo * 1e12:.2f}, "
        f"late at {hi * 1e12:.2f} ps), {flop_timing_fit.describe()} ({flop_seconds:.0f} s)")
    say(f"cell fit: {result.seconds:.0f} s of ngspice, {wall:.0f} s wall")
    return result


def fit_divider(header, netlist, folder, vdd, ndiv, log=print):
    """Delay from the ring tap to DIV at ndiv: the delay, its spread at the slower check, the line logged and
    the ngspice time."""
    try:
        text, vectors, frequencies, stop = divider_deck(header, netlist, vdd, ndiv)
        wave, seconds = simulate(Path(folder) / "divider", "divider", text, vectors, stop)
        delay, spread = measure_divider(wave, vdd, frequencies, ndiv)
    except (ValueError, KeyError) as error:
        raise FitFailed(f"divider: {error}") from None
    line = (f"ring tap to DIV at N = {ndiv}, schematic: {delay * 1e12:.1f} ps at {ndiv * FREF / 1e6:.0f} MHz, "
            f"{spread * 1e12:+.1f} ps at {ndiv * FREF * DIVIDER_CHECK / 1e6:.1f} MHz ({seconds:.0f} s)")
    log(line)
    return delay, spread, line, seconds
