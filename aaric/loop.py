import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from aaric import cosim, dco, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
REF_EDGE = 10e-9            # first reference edge
# aaric_logic, started in manual mode with no bias settle, releases its reset on the
# second reference edge, enables the bias on the third and the pump and integral path
# on the fourth, and launches the preset word on the fifth, where the pump first acts.
LAUNCH_EDGE = 5
PUMP_EDGE = 5
LOGIC_DELAY = 300e-12       # d_cosim output delay, register and line driver
STEP = 370e-12              # divided edge after the reference edge that the pump first acts on
# RUN-PHASE START
# The transistor decks, and the model's step beside them, start the logic in
# its run phase: reset is released at 0.3 ns (RUN_RESET), and a clock burst of
# cosim_top from RUN_AT (fourteen 100 ps cycles) takes it through its
# sequencer, enables the pump 0.6 ns after the burst starts and hands the
# preset word to the modulator, whose enables reach the ring RUN_WORD after it
# starts. The pump then acts in full on the first reference edge at the pins,
# which must come RUN_READY or more after the burst starts.
RUN_RESET = (0.05e-9, 0.3e-9)      # reset asserted, released
MANUAL_RESET = (0.2e-9, 2.05e-9)
RUN_AT = 0.5e-9
RUN_WORD = 0.75e-9 + LOGIC_DELAY
RUN_READY = 3.0e-9
# The open-loop run measures the ring in place from 5 to 40 ns and ends at
# 45 ns. The divided edges that the pump's first reference edge is placed
# against are its first or second, and later ones are carried on from its
# last divided edge at the ring's frequency over its last 25 ns. Against the
# edges of runs to 108 ns at the three corners (signoff run on a clean clone
# of a07a998, 2026-12-24) carried edges came 0.3 to 6.8 ps off, where the
# frequency from 5 to 40 ns put them up to 16 ps off.
OPEN_STOP = 45e-9
OPEN_LATE = 25e-9
# Time step of the runs with the oscillator model. The model makes no waveform
# at fout, so its fastest is fout/4, which the flow's ck4 clock of 250 MHz
# bounds in acquisition: 50 steps a cycle of that. The phase step takes
# ring_step instead (see there).
MODEL_STEP = 1 / (50 * 250e6)
MODELS = {"pfd": "pfd_model", "chargepump": "pump_model", "bias": "bias_model", "bbpd": "bbpd_model"}


class RunFailed(RuntimeError):
    pass


# DCO FIT

COARSE_EVERY = 51                   # global coarse codes 0, 51, ... 255 for Tmax and beta
LOCAL_CODES = (-5, 0, 5)            # coarse codes about the prior's pick, measured with the global ones
ROW_CYCLES = 3                      # whole periods a fine code, once the stage pattern, which repeats every three
ROW_CODES = (0, 5, 10)              # fine codes measured, none, one and two a stage; the local fit fills in the rest
# The coarse codes are swept in two transients, split at this frequency, each
# at the step of its own fastest code. Tmax and beta come from a fit to a
# percent or two, which the split's step does not move. Each run of dco_core
# holds 1.34 GB, so the sweeps of a fit run one after another, in the one
# whole-ring slot that a bench process holds (aaric/ngspice.py).
COARSE_SPLIT = 600e6
# Steps a DCO cycle in the fit's sweeps, at the fastest code of each. The
# transistor decks take the row sweep's own time step and trtol, because the
# open-loop run measures the row's offset in place against it.
FIT_STEPS = dco.STEPS


def fit_dco(env, folder, target):
    """Fit the period equation at this corner, and measure the fine row at the coarse code for target.

    Two short sweeps of dco_core: six coarse codes from 0 to 255 and five codes
    about the prior's pick give Tmax and beta, and the fine row with VP steps
    at the chosen code gives beta_fine, Kdp and the frequencies that the
    presets are read from.
    """
    return fit_dco_rows(env, folder, (target,))[0]


def fit_dco_rows(env, folder, targets, side_by_side=False):
    """fit_dco at several targets, from the global and local codes swept once and a row sweep a target.

    Each target's row sweeps keep a folder of their own under folder where
    there are several targets. With side_by_side the two coarse sweeps run at
    once, and then the targets' row sweeps.
    """
    folder = Path(folder)
    vdd = env.vdd
    prior = dco.prior_for(env.process, vdd, env.temp)
    guesses = [min(range(dco.COARSE_CELLS + 1), key=lambda k: abs(prior.frequency(dco.Code(k)) - target))
               for target in targets]
    locals_ = [{min(max(guess + d, 0), dco.COARSE_CELLS) for d in LOCAL_CODES} for guess in guesses]
    coarse_codes = sorted(set(range(0, dco.COARSE_CELLS + 1, COARSE_EVERY)) | {dco.COARSE_CELLS}
                          | set().union(*locals_))
    # Fastest first in each, since the first code also carries the ring's start.
    codes = [dco.Code(k) for k in reversed(coarse_codes)]
    groups = {"fast": [code for code in codes if prior.frequency(code) >= COARSE_SPLIT],
              "slow": [code for code in codes if prior.frequency(code) < COARSE_SPLIT]}
    def coarse_sweep(name, codes):
        return dco.sweep(env.header, env.netlist, folder / f"coarse_{name}", vdd, codes, guess=prior.frequency,
                         steps_per_cycle=FIT_STEPS)

    workers = 2 if side_by_side else 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = list(pool.map(coarse_sweep, *zip(*[(name, codes) for name, codes in groups.items() if codes])))
    table = {code: frequency for sweep in sweeps for code, frequency in zip(sweep.codes, sweep.frequency)}
    tmax, beta, q = dco.fit_coarse(list(table.items()), rows=dco.ROWS)

    names = [folder] if len(targets) == 1 else [folder / f"{target / 1e6:.0f}mhz" for target in targets]
    seconds = sum(sweep.seconds for sweep in sweeps)

    def row_at(target, local, name):
        return _fit_row_at(env, name, target, local, dict(table), (tmax, beta, q), seconds)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(row_at, targets, locals_, names))


def _fit_row_at(env, folder, target, local, table, coarse_fit, seconds):
    """The row sweeps of fit_dco at one target, from the global fit and the table of the first sweep."""
    # Global curve first, with the quarter-width fine cell at beta/4. The
    # global fit is good to a percent or two, so Tmax is scaled to the codes
    # measured about the target before the code is picked. Should the target
    # still miss the inside of the row, the row is measured again at a
    # corrected code.
    tmax, beta, q = coarse_fit
    model = dco.Fit(tmax, beta, q, beta_fine=beta / 4, kdp=0.0, kdp_code=dco.Code(0))
    scale = np.mean([model.frequency(k, 0) / table[dco.Code(k)] for k in sorted(local)])
    model = replace(model, tmax=model.tmax * scale)
    for attempt in range(4):
        coarse, _ = dco.pick(model, target)
        row_codes = [dco.Code(coarse, j) for j in ROW_CODES]
        row_codes += [dco.Code(coarse, 0, -0.1), dco.Code(coarse, 0, 0.1)]
        second = dco.sweep(env.header, env.netlist, folder / f"row{attempt}", env.vdd, row_codes,
                           guess=lambda code: model.frequency(code.coarse, code.fine), cycles=ROW_CYCLES,
                           steps_per_cycle=FIT_STEPS)
        seconds += second.seconds
        measured = dict(zip(second.codes, second.frequency))
        row = np.array([measured[dco.Code(coarse, j)] for j in ROW_CODES])
        table.update(measured)
        model = dco.fit(list(table.items()), rows=dco.ROWS)
        model = replace(model, tmax=model.tmax * model.frequency(coarse, 0) / row[0])

        # The loop runs at one coarse code, so the model is fitted to its row
        # there, which also smooths the few cycles that each code was measured over.
        local_fit = _fit_row(model, coarse, row)
        smooth = np.array([local_fit.frequency(coarse, j) for j in range(dco.FINE_CELLS + 1)])
        if smooth[1] <= target <= smooth[-2]:
            break
    else:
        raise RunFailed(f"no coarse code puts {target / 1e6:.1f} MHz inside its fine row")
    return Sweeps(model=local_fit, coarse=coarse, row=smooth, measured=row, seconds=seconds, rows=attempt + 1,
                  step=second.step)


@dataclass
class Sweeps:
    model: dco.Fit
    coarse: int
    row: np.ndarray         # Hz at fine codes 0 to 10, VP at mid-rail, from the local fit
    measured: np.ndarray    # Hz at the fine codes ROW_CODES, as simulated
    seconds: float
    rows: int = 1           # row sweeps that it took
    step: float = math.nan  # s, time step of the row sweep, which the transistor decks take


def _fit_row(model, coarse, row):
    """Model with Tmax and beta_fine refitted to the fine row measured at ROW_CODES of one coarse code."""

    def error(x):
        trial = replace(model, tmax=model.tmax * x[0], beta_fine=x[1])
        return np.array([trial.frequency(coarse, j) for j in ROW_CODES]) / row - 1.0

    result = least_squares(error, [1.0, model.beta_fine], bounds=([0.8, 0.0], [1.25, model.beta]))
    if not result.success:
        raise RunFailed(f"fine row fit failed: {result.message}")
    return replace(model, tmax=model.tmax * result.x[0], beta_fine=result.x[1])


def word_for(row, target, bits=8):
    """Fine word (integer and fractional part) whose dithered mean frequency is target on this row."""
    row = np.asarray(row, dtype=float)
    if row.size != dco.FINE_CELLS + 1 or not np.all(np.isfinite(row)) or np.any(np.diff(row) <= 0):
        raise ValueError("the fine row must rise through eleven codes")
    if not row[0] <= target <= row[-1]:
        raise ValueError(f"{target / 1e6:.3f} MHz is outside the fine row "
                         f"({row[0] / 1e6:.3f} to {row[-1] / 1e6:.3f} MHz)")
    step = min(int(np.searchsorted(row, target, side="right")) - 1, dco.FINE_CELLS - 1)
    word = step + (target - row[step]) / (row[step + 1] - row[step])
    return round(word * 2 ** bits) / 2 ** bits


def row_frequency(row, word):
    """Dithered mean frequency of a fine word on a measured row."""
    if not 0 <= word <= dco.FINE_CELLS:
        raise ValueError(f"fine word {word} outside 0 to {dco.FINE_CELLS}")
    whole = min(int(math.floor(word)), dco.FINE_CELLS - 1)
    fraction = word - whole
    return row[whole] + fraction * (row[whole + 1] - row[whole])


# DECKS

@dataclass
class Environment:
    header: str
    netlist: str
    folder: Path
    vdd: float
    temp: float
    process: str
    ndiv: int

    @classmethod
    def from_signoff(cls, environ, ndiv=None):
        """The run's corner and folder from signoff's variables, at the ratio of SIGNOFF_NDIV or at ndiv."""
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
        if ndiv is None:
            names.append("SIGNOFF_NDIV")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise RunFailed(f"{', '.join(missing)} not set")
        given = environ["SIGNOFF_NDIV"] if ndiv is None else ndiv
        ratio = float(given)     # --at gives it as 15.0
        if ratio != round(ratio) or not 8 <= ratio <= 15:
            raise RunFailed(f"division ratio {given} is not a whole number from 8 to 15")
        return cls(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], Path(environ["SIGNOFF_DIR"]),
                   float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]),
                   environ["SIGNOFF_PROCESS"], int(round(ratio)))

    def at(self, ndiv, folder):
        """The same corner at another ratio, working in folder."""
        return replace(self, ndiv=ndiv, folder=Path(folder))


def _sources(env, ref_delay, run_start=False):
    fall, release = RUN_RESET if run_start else MANUAL_RESET
    return [
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        "vbias_en bias_en_tie 0 {vdd}",
        "",
        "* REFERENCE AND RESET",
        f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 100p 100p {0.5 / FREF - 100e-12:.6e} {1 / FREF:.6e})",
        "rref ref_source ref 50",
        "cref ref 0 30f",
        f"vrst rst_source 0 pwl(0 {{vdd}} {fall * 1e9:g}n {{vdd}} {(fall + 50e-12) * 1e9:g}n 0 "
        f"{(release - 50e-12) * 1e9:g}n 0 {release * 1e9:g}n {{vdd}})",
        "rrst rst_source rst_n 1k",
        "crst rst_n 0 5f",
        "",
    ]


def _oscillator_model(model, ndiv, phase0, div_delay=0.0):
    lines = [
        "* OSCILLATOR AND DIVIDER MODEL",
        f"ndco n1 n2 n3 n4 n5 m1 m2 m3 m4 m5 vp vmid {'div_tap' if div_delay else 'div'} ck4_dco ph dco",
        f".model dco dco tmax={model.tmax:.9e} beta={model.beta:.6g} beta_fine={model.beta_fine:.6g} "
        f"kdp={model.kdp:.6g} ndiv={ndiv} vdd={{vdd}} phase0={phase0:.6f}",
        "cdiv div 0 20f",
        "rck4 ck4_dco ck4 200",
        "cck4 ck4 0 10f",
    ]
    if div_delay:
        # The divider's delay is a line, because OpenVAF's absdelay compiles but
        # is wrong. It is matched at both ends, to the model's 100-ohm output and
        # to a 100-ohm load whose half swing a gain of 2 restores, so that no
        # wave returns: open at its end, each bend of one end's wave set a
        # breakpoint at the other a delay later, and these multiplied until runs
        # stalled on steps of about 1e-17 s (doc/failures/model-line-breakpoints.rst).
        lines += [f"tdivider div_tap 0 div_far 0 z0=100 td={div_delay:.6e}",
                  "rdivider_end div_far 0 100",
                  "ediv div 0 div_far 0 2"]
    return lines + [""]


def _detector(models=()):
    """The blocks of spice/detector.spice, each on transistors unless it is named in models."""
    cell = {block: MODELS[block] if block in models else block for block in MODELS}
    return [
        "* DETECTOR AND PUMP",
        "xrefbuffer ref refi vdd 0 buffer",
        "cwire_ref refi 0 12f",
        f"xpfd refi div up upb dn dnb vdd 0 {cell['pfd']}",
        f"xbbpd refi div early vdd 0 {cell['bbpd']}",
        f"xpump up upb dn dnb cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_en vp_hold ibias vp vmid vdd 0 {cell['chargepump']}",
        f"xbias bias_en_tie vmid ibias vdd 0 {cell['bias']}",
        "cwire_vmid vmid 0 8f",
        "cvp vp 0 12f",
        "",
    ]


def _pll(vdd, pump, trim, ndiv, divider_model=False):
    """The PLL on transistors, or with the divider and prescaler as XSPICE counters.

    The pump is off with pump False, and with pump True it follows the
    logic's cp_en, as in the product. The second takes the blocks of
    spice/aaric_pll.spice one by one, so its nets carry no xpll prefix.
    """
    enables = [f"fe{k}" for k in range(dco.FINE_CELLS)] + [f"ce{k}" for k in range(dco.COARSE_CELLS)]
    held = {"hold_off": 0.0} | ({} if pump else {"pump_en": 0.0})
    held |= {f"trim{bit}": vdd * ((trim >> bit) & 1) for bit in range(4)}
    held |= {f"ratio{bit}": vdd * (((ndiv - 8) >> bit) & 1) for bit in range(3)}
    lines = [
        "* PLL ON TRANSISTORS",
        "vdd_pll vdd_pll 0 {vdd}",
        "* The run starts with the bias enabled, VP released and the trim and ratio",
        "* set, as the sequencer leaves them in a manual start. These lines do not",
        "* move during the run, and d_cosim holds its outputs low at the operating",
        "* point, so they are held here to start the analog blocks at their final",
        "* state. The pump's enable is the logic's cp_en, which it raises after its",
        "* fourth reference edge, or held off.",
    ]
    for net, level in held.items():
        lines += [f"v{net} {net}_source 0 {level:g}", f"r{net} {net}_source {net} 1k"]
    pump_enable = "cp_en" if pump else "pump_en"
    controls = f"trim0 trim1 trim2 trim3 ratio0 ratio1 ratio2 {pump_enable} hold_off bias_en_tie"
    wrapped = ["+ " + " ".join(enables[k:k + 10]) for k in range(0, len(enables), 10)]
    if divider_model:
        high = ndiv // 2
        lines += ["xdco ring vp vdd_pll 0", *wrapped]
        lines[-1] += " dco_core"
        lines += [
            "xbuffer ring clk_out vdd_pll 0 buffer",
            f"xdetector ref div early vp vmid trim0 trim1 trim2 trim3 {pump_enable} hold_off bias_en_tie vdd_pll 0 "
            "detector",
            "cwire_clk clk_out 0 10f",
            "cwire_div div 0 12f",
            "cwire_vp vp 0 8f",
            "* DIVIDER AND PRESCALER MODELS",
            "aclock [clk_out] [d_clock] clock_in",
            ".model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
            "adivider d_clock d_div divider",
            f".model divider d_fdiv div_factor={ndiv} high_cycles={high} i_count=0 rise_delay=60p fall_delay=60p",
            "aprescaler d_clock d_ck4 prescaler",
            ".model prescaler d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay=60p fall_delay=60p",
            "acounts [d_div d_ck4] [div_source ck4_source] counts_out",
            ".model counts_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p",
            "rdiv div_source div 200",
            "rck4 ck4_source ck4 200",
            "cck4 ck4 0 5f",
        ]
        prefix = ""
    else:
        lines += [f"xpll ref clk_out div ck4 early vp vmid {controls} vdd_pll 0", *wrapped]
        lines[-1] += " aaric_pll"
        prefix = "xpll."
    lines += [
        "cclk_out clk_out 0 50f",
        f".ic v({prefix}xdco.stage1)=0 v({prefix}xdco.stage2)={vdd} v({prefix}xdco.stage3)=0 "
        f"v({prefix}xdco.stage4)={vdd}",
        "",
    ]
    return lines, prefix


def write_deck(path, env, body, stop, step, probes, vcd=None, osdi=None, stop_when=None, trtol=None):
    lines = [
        f"AARIC loop, N = {env.ndiv}",
        f".include {env.header}",
        f".include {env.netlist}",
        *dco.core_lines(env.netlist),
        f".include {ROOT / 'spice' / 'aaric_pll.spice'}",
        f".include {ROOT / 'model' / 'blocks.spice'}",
        "* The TSPC nodes float at DC, and the kit resistor admits a false operating",
        "* point with VP and VMID beyond the rails, so both are steered here.",
        ".option rshunt=1e12",
        ".ic v(vp)={vdd/2} v(vmid)={vdd/2}",
        "",
        *body,
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        # KLU runs the whole loop about a fifth faster than the default solver,
        # with edges within a picosecond of it over 70 ns.
        "option method=trap klu",
        f"save {' '.join(probes)}",
        *([f"stop when {stop_when}"] if stop_when else []),
        # ngspice holds a deck with XSPICE devices at trtol 1 unless xtrtol
        # says otherwise, and the transistor decks must run as the code sweeps do.
        *([f"set xtrtol={trtol}"] if trtol else []),
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {Path(path).with_suffix('.txt').name} {' '.join(probes)}",
    ]
    if vcd:
        lines.append(f"eprvcd d_gear d_clamped {' '.join(f'd_fw{k}' for k in range(15, -1, -1))} > {vcd}")
    lines += ["quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def simulate(deck):
    data = deck.with_suffix(".txt")
    data.unlink(missing_ok=True)
    try:
        text, seconds = ngspice.run(deck)
    except ngspice.Failed as error:
        raise RunFailed(str(error)) from None
    if not data.exists() or "unable to open" in text.lower():
        raise RunFailed(f"ngspice gave no results for {deck}; see {deck.with_suffix('.log')}")
    return measure.read_wrdata(data), seconds


def build(folder):
    """Compile the Verilog-A DCO. Each run compiles its own logic image, because its
    presets are reset values of the logic."""
    return cosim.build_dco(Path(folder))


# SETTLING RUN

@dataclass
class Settled:
    locked: int
    start_error: float
    static_error: float
    word: float
    gear_at: float
    seconds: float
    errors: np.ndarray = None   # phase error at each reference edge from the first that the pump acts on


def settle(env, sweeps, folder, osdi, microseconds=2.5, **options):
    """Behavioural oscillator and divider, transistor detector, pump and bias, logic in d_cosim.

    Starts from the preset codes with a frequency error of fine_offset LSB (or
    from word) and the divided edge offset after the reference edge at which
    the pump starts. The detector blocks named in models run as their
    behavioural stand-ins, and detector, where given, replaces the detector's
    lines whole. options are those of _settling_run.
    """
    folder = Path(folder)
    wave, seconds = _settling_run(env, sweeps, folder, osdi, microseconds, **options)
    ref_edges, div_edges, dco_edges, enabled = _edges(wave, env.vdd, ref="v(refi)")
    errors = measure.phase_errors(ref_edges, div_edges, first_pair=True)
    first = int(np.searchsorted(ref_edges, enabled[0]))
    trace = cosim.read_fine_word(folder / "settle.vcd")
    geared = [at for at, gear, _ in trace if gear]
    final = [w for at, _, w in trace if at > microseconds * 1e-6 - 1e-6 and not math.isnan(w)]
    if not final:
        raise RunFailed("the fine word was not traced over the last microsecond")
    return Settled(locked=measure.locked_cycles(ref_edges, div_edges, dco_edges, env.ndiv),
                   start_error=errors[first], static_error=measure.static_error(ref_edges, div_edges, last=20),
                   word=float(np.mean(final)), gear_at=geared[0] if geared else math.nan, seconds=seconds,
                   errors=errors[first:])


def first_error(env, sweeps, folder, osdi, **options):
    """Phase error at the first reference edge that the pump acts on, and the ngspice time, from a settling run
    stopped one reference period after that edge."""
    stop = REF_EDGE + _pump_edge(options.get("run_start", False)) / FREF
    wave, seconds = _settling_run(env, sweeps, Path(folder), osdi, stop * 1e6, **options)
    ref_edges, div_edges, _, enabled = _edges(wave, env.vdd, ref="v(refi)")
    first = int(np.searchsorted(ref_edges, enabled[0]))
    errors = measure.phase_errors(ref_edges, div_edges, first_pair=True)
    if first >= errors.size or not np.isfinite(errors[first]):
        raise RunFailed(f"no phase error at the first reference edge that the pump acts on within {stop * 1e9:.0f} ns")
    return float(errors[first]), seconds


def ring_step(env):
    """50 time steps a DCO cycle at the target.

    The behavioural PFD and flop see DIV through bridges that fire at the
    first time point past their threshold, so the phase step, whose fitted
    correction sets the bandwidth rows and the agreement, keeps this step:
    at MODEL_STEP its correction read 5 to 9% low at typical, N = 15.
    """
    return 1 / (env.ndiv * FREF * 50)


def _pump_edge(run_start):
    """The reference edge, counted from 1, on which the pump first acts in full."""
    return 1 if run_start else PUMP_EDGE


def _settling_run(env, sweeps, folder, osdi, microseconds, offset=400e-12, fine_offset=1.0, models=(),
                  gear=0, trim=None, detector=None, div_delay=0.0, word=None, step=MODEL_STEP, run_start=False):
    """With trim None, the logic carries the trim table and its cp_trim gives the trim of the preset band.

    With run_start the logic starts in its run phase (RUN_AT), as in the
    transistor decks, and the pump acts from the first reference edge.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = env.ndiv * FREF
    if word is None:
        word = word_for(sweeps.row, target) + fine_offset
    start = row_frequency(sweeps.row, min(word, dco.FINE_CELLS))
    integer_frequency = sweeps.row[int(word)]

    # Until d_cosim first drives the enables the DCO runs all-off, then at the
    # integer preset until the modulator's enables carry the word launched at
    # LAUNCH_EDGE: after two synchronizer stages, the capture and two registers,
    # four to five fout/4 cycles later. The pump first acts at PUMP_EDGE.
    if run_start:
        word_at = RUN_AT + RUN_WORD
    else:
        word_at = REF_EDGE + (LAUNCH_EDGE - 1) / FREF + 4.5 * 4 / start + LOGIC_DELAY
    edge = REF_EDGE + (_pump_edge(run_start) - 1) / FREF + 100e-12 + offset - div_delay
    phase = (LOGIC_DELAY / sweeps.model.tmax + integer_frequency * (word_at - LOGIC_DELAY)
             + start * (edge - word_at))
    phase0 = -phase % env.ndiv

    plusargs = {"coarse": sweeps.coarse, "fine": f"{word:.6f}", "gear": gear, "ndiv": env.ndiv}
    plusargs |= table_trim(sweeps.coarse) if trim is None else {"trim": trim}
    if run_start:
        plusargs["run_at"] = RUN_AT
    image = cosim.build_logic(folder, plusargs, cells=dco.COARSE_CELLS)
    logic = cosim.logic_deck(os.path.relpath(image, folder), dco.COARSE_CELLS, clock_to_output=LOGIC_DELAY)
    body = (_sources(env, REF_EDGE, run_start) + logic.splitlines()
            + _oscillator_model(sweeps.model, env.ndiv, phase0, div_delay)
            + (detector if detector is not None else _detector(models)))
    deck = write_deck(folder / "settle.sp", env, body, microseconds * 1e-6, step,
                      ["v(ref)", "v(div)", "v(ph)", "v(vp)", "v(cp_en)", "v(refi)"],
                      vcd="settle.vcd", osdi=osdi)
    return simulate(deck)


def _edges(wave, vdd, ref):
    """Reference, divided and DCO edges of a run with the oscillator model, and the pump's enable.

    The model's DCO edges are the whole cycles of its phase.
    """
    t = wave["time"]
    level = vdd / 2
    enabled = measure.crossings(t, wave["v(cp_en)"], level)
    if enabled.size == 0:
        raise RunFailed("the pump was never enabled")
    return (measure.crossings(t, wave[ref], level), measure.crossings(t, wave["v(div)"], level),
            measure.cycle_edges(t, wave["v(ph)"]), enabled)


# TRIM TABLE

TRIM_PACKAGE = ROOT / "rtl" / "aaric_trim_pkg.sv"


def trim_table(package=TRIM_PACKAGE):
    """The 32-bit pump trim table, band group 0 in its low nibble, from the logic's package."""
    text = Path(package).read_text()
    match = re.search(r"TRIM_TABLE\s*=\s*32'h([0-9a-fA-F_]+)", text)
    if not match:
        raise RunFailed(f"{package} holds no TRIM_TABLE")
    return int(match.group(1).replace("_", ""), 16)


def trim_for(table, coarse, cells=dco.COARSE_CELLS):
    """Trim of the band group that holds a coarse code: the top three of the code's bits, as the logic's cp_trim."""
    bits = max(1, math.ceil(math.log2(cells + 1)))
    group = coarse >> (bits - 3)
    return (table >> (4 * group)) & 0xF


def table_trim(coarse):
    """Presets of the logic with the trim table, and the trim that its cp_trim gives at a coarse code.

    The transistor runs hold the pump's trim lines at that trim from the
    operating point, since d_cosim drives its outputs low until its first
    step, and the closed run checks them against the logic's cp_trim.
    """
    table = trim_table()
    return {"trims": table, "trim": trim_for(table, coarse)}


# TRANSISTOR RUNS

def _pll_body(env, plusargs, ref_delay, folder, pump, pfd_state=None, divider_model=False):
    image = cosim.build_logic(folder, plusargs, cells=dco.COARSE_CELLS)
    logic = cosim.logic_deck(os.path.relpath(image, folder), dco.COARSE_CELLS, load_c=1e-15,
                             clock_to_output=LOGIC_DELAY, counts=False)
    pll, prefix = _pll(env.vdd, pump, plusargs["trim"], env.ndiv, divider_model)
    lines = _sources(env, ref_delay, "run_at" in plusargs) + logic.splitlines() + pll
    if pfd_state:
        lines += ["* The PFD starts idle, as between two edges in lock."]
        lines += [f".ic v({prefix}xdetector.{node})={value:.6f}" for node, value in pfd_state.items()]
    return lines, prefix


def pfd_idle(env, folder, div_high):
    """Node voltages of the PFD at rest after a reset, with REF low and DIV at the level given.

    The operating point of the loop leaves the PFD's latches in an arbitrary
    state, so the closed run starts them from this one.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pfd_idle.sp"
    deck.write_text(pfd_idle_deck(env, div_high))
    raw = folder / "pfd_idle.raw"
    raw.unlink(missing_ok=True)
    try:
        ngspice.run(deck)
    except ngspice.Failed as error:
        raise RunFailed(str(error)) from None
    if not raw.exists():
        raise RunFailed(f"ngspice wrote no {raw.name}")
    names, values = _last_point(raw)
    state = {}
    for name, value in zip(names, values):
        if name.startswith("v(xpfd.") and "#" not in name:
            state["xpfd." + name[7:-1]] = value
        elif name in ("v(up)", "v(upb)", "v(dn)", "v(dnb)"):
            state[name[2:-1]] = value
    if state.get("up", 1.0) > 0.1 or state.get("dn", 1.0) > 0.1:
        raise RunFailed("the PFD did not come to rest")
    return state


def pfd_idle_deck(env, div_high):
    fall = "20n" if div_high else "3n"
    return "\n".join([
        "PFD at rest",
        f".include {env.header}",
        f".include {env.netlist}",
        "vdd vdd 0 {vdd}",
        "vref ref 0 pulse(0 {vdd} 1n 100p 100p 3n 40n)",
        f"vdiv div 0 pulse(0 {{vdd}} 1.2n 100p 100p {fall} 40n)",
        "xpfd ref div up upb dn dnb vdd 0 pfd",
        "cup up 0 10f",
        "cdn dn 0 10f",
        ".control",
        "set filetype=ascii",
        "tran 10p 8n",
        "write pfd_idle.raw",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def _last_point(raw):
    """Variable names and the values of the last point of an ASCII raw file."""
    lines = Path(raw).read_text().splitlines()
    names, at, points = [], None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            at = index + 1
        elif line.startswith("Values:"):
            names = [entry.split()[1] for entry in lines[at:index]]
            values = [field for entry in lines[index + 1:] for field in entry.split()]
            break
    else:
        raise RunFailed(f"{raw}: no values")
    width = len(names) + 1      # each point starts with its index
    if points is None or len(values) < width or len(values) != points * width:
        raise RunFailed(f"{raw}: truncated")
    return names, [float(v) for v in values[-width + 1:]]


@dataclass
class OpenLoop:
    frequency: float
    div_edges: np.ndarray
    div_high: bool      # DIV at the operating point
    ref_latency: float  # source edge to the detector's reference node
    seconds: float
    whole: int          # the integer fine word that it ran at
    late_frequency: float = math.nan    # over the last OPEN_LATE of the run
    ndiv: int = 0

    def divided(self, until, shift=0.0, since=LOGIC_DELAY):
        """The divided edges of the run, then carried on every ndiv periods at late_frequency up to until.

        With shift, the edges of the same start with the ring shift Hz faster
        from since (by default the moment the logic first drives its enables).
        """
        if self.div_edges.size == 0 or not self.late_frequency > 0 or self.ndiv < 1:
            raise RunFailed("the open-loop run gave no divided edge or late frequency to carry on")
        count = max(0, int(math.ceil((until - self.div_edges[-1]) * self.late_frequency / self.ndiv)))
        ahead = self.div_edges[-1] + np.arange(1, count + 1) * self.ndiv / self.late_frequency
        edges = np.concatenate((self.div_edges, ahead))
        return edges - shift * np.maximum(edges - since, 0.0) / (self.late_frequency + shift)


def _check_step(step):
    if not (math.isfinite(step) and 0 < step < 1e-9):
        raise RunFailed(f"time step {step} s: the transistor decks take the row sweep's step")
    return step


def open_loop(env, coarse, whole, folder, step, stop=OPEN_STOP, settle_time=5e-9, measure_until=40e-9,
              divider_model=False):
    """Whole PLL on transistors with the pump off and an integer fine word, at the time step of the fit's row sweep.

    Gives the DCO frequency in place, with its real loads, bias and VP, from
    the DCO edges between settle_time and measure_until, and the divided edges
    of the start up to stop, which the closed run repeats until the pump acts.
    """
    _check_step(step)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = {"coarse": coarse, "fine": f"{whole:.6f}", "gear": 1, "ndiv": env.ndiv, "hold": 1} | table_trim(coarse)
    body, prefix = _pll_body(env, plusargs, REF_EDGE, folder, False, divider_model=divider_model)
    deck = write_deck(folder / "open_loop.sp", env, body, stop, step,
                      ["v(div)", "v(clk_out)", f"v({prefix}xdetector.refi)"], trtol=dco.TRTOL)
    wave, seconds = simulate(deck)
    t = wave["time"]
    refi = measure.crossings(t, wave[f"v({prefix}xdetector.refi)"], env.vdd / 2)
    if refi.size == 0:
        raise RunFailed("no reference edge reached the detector in the open-loop run")
    latency = float(np.mean(refi - (REF_EDGE + np.round((refi - REF_EDGE) * FREF) / FREF)))
    rises = measure.crossings(t, wave["v(clk_out)"], env.vdd / 2)
    frequencies = []
    for start, end in ((settle_time, measure_until), (stop - OPEN_LATE, stop)):
        edges = rises[(rises >= start) & (rises <= end)]
        if edges.size < 10:
            raise RunFailed(f"only {edges.size} DCO edges from {start * 1e9:g} to {end * 1e9:g} ns "
                            "in the open-loop run")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return OpenLoop(frequencies[0], measure.crossings(t, wave["v(div)"], env.vdd / 2),
                    bool(wave["v(div)"][0] > env.vdd / 2), latency, seconds, whole, frequencies[1], env.ndiv)


@dataclass
class ClosedLoop:
    wave: dict
    ref_edges: np.ndarray
    div_edges: np.ndarray
    dco_edges: np.ndarray
    seconds: float
    first: int          # index of the first reference edge that the pump acts on


def closed_loop(env, coarse, word, folder, ref_delay, cycles, pfd_state, step, divider_model=False, start=None,
                run_at=None, first=None):
    """Whole PLL on transistors, locked gear, from the preset word, at the time step of the fit's row sweep.

    Until the modulator takes the word, start fine cells are on (by default the
    word's integer part). With run_at the logic starts in its run phase from
    its clock burst there, the pump acts in full from reference edge first
    (counted from 0), and the run records cycles reference edges from it on;
    otherwise the logic starts from its pins and the run lasts cycles
    reference periods.
    """
    _check_step(step)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = {"coarse": coarse, "fine": f"{word:.6f}", "gear": 1, "ndiv": env.ndiv} | table_trim(coarse)
    if start is not None:
        plusargs["start"] = int(start)
    if run_at is None:
        stop, pump_edge = ref_delay + cycles / FREF, PUMP_EDGE - 1
    else:
        # A quarter period past the last edge holds its divided edge.
        plusargs["run_at"] = run_at
        stop, pump_edge = ref_delay + (first + cycles - 0.75) / FREF, first
    body, prefix = _pll_body(env, plusargs, ref_delay, folder, True, pfd_state, divider_model)
    probes = ["v(ref)", f"v({prefix}xdetector.refi)", "v(div)", "v(clk_out)", "v(vp)", "v(vmid)", "i(vdd_pll)",
              "v(cp_en)"] + [f"v(cp_trim{bit})" for bit in range(4)]
    deck = write_deck(folder / "closed_loop.sp", env, body, stop, step, probes, trtol=dco.TRTOL)
    wave, seconds = simulate(deck)
    wave["refi"] = wave.pop(f"v({prefix}xdetector.refi)")
    t, level = wave["time"], env.vdd / 2
    ref_edges = measure.crossings(t, wave["refi"], level)
    div_edges = measure.crossings(t, wave["v(div)"], level)
    if ref_edges.size < 2 or div_edges.size < 2:
        raise RunFailed("the closed run holds fewer than two reference or divided edges")
    # The PFD pairs the first reference edge with the first divided edge,
    # which may lead it by the loop's own small error and by no more.
    ahead = div_edges[div_edges < ref_edges[0]]
    if ahead.size > 1 or ahead.size and ref_edges[0] - ahead[0] > 0.25 / FREF:
        raise RunFailed(f"a divided edge came {(ref_edges[0] - ahead[0]) * 1e9:.2f} ns before the first reference "
                        "edge")
    enabled = measure.crossings(t, wave["v(cp_en)"], level)
    if enabled.size == 0:
        raise RunFailed("the pump was never enabled in the closed run")
    acted = int(np.searchsorted(ref_edges, enabled[0]))
    if acted != pump_edge:
        raise RunFailed(f"the pump was enabled at {enabled[0] * 1e9:.2f} ns, before reference edge {acted + 1}, "
                        f"where the logic's start puts it before edge {pump_edge + 1}")
    # The pump's trim lines are held at the table's trim from the start; the
    # logic's own cp_trim must give the same from the pump's first edge on.
    acting = t >= enabled[0]
    for bit in range(4):
        wanted = (plusargs["trim"] >> bit) & 1
        driven = wave[f"v(cp_trim{bit})"][acting] > level
        if not np.all(driven == bool(wanted)):
            raise RunFailed(f"the logic's cp_trim bit {bit} left {wanted} while the pump acted, against the held trim "
                            f"{plusargs['trim']}")
    return ClosedLoop(wave, ref_edges, div_edges, measure.crossings(t, wave["v(clk_out)"], level), seconds, acted)


def supply_power(wave, vdd, start, stop):
    """Mean power drawn from the PLL supply between start and stop."""
    t, current = wave["time"], wave["i(vdd_pll)"]
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError("the power window leaves the record")
    inside = (t > start) & (t < stop)
    x = np.concatenate(([start], t[inside], [stop]))
    y = np.interp(x, t, current)
    return -vdd * np.trapezoid(y, x) / (stop - start)


# BENCH START

def fit_settle_and_open(env, log=print, beside=None):
    """Fit the DCO at this corner, then run the open-loop run of the transistor PLL and the behavioural
    settling run side by side.

    The open-loop run takes the integer part of the word for the target. The
    settled offset moves the word by a small fraction of an LSB, and should it
    cross an integer, transistor_decks runs the open loop again at the new one.
    beside, where given, is called with the fit and the settling run's future
    once the fit is made, and runs beside the rest of the bench; its future is
    returned last.
    """
    osdi, sweeps = _fit(env, log)
    whole = _whole(sweeps.row, env.ndiv * FREF)
    log(f"pump trim {table_trim(sweeps.coarse)['trim']}, the logic's table at coarse {sweeps.coarse}")
    pool = ThreadPoolExecutor(max_workers=3)
    try:
        settling = pool.submit(settle, env, sweeps, env.folder / "settle", osdi)
        extra = pool.submit(beside, sweeps, settling) if beside else None
        open_run = open_loop(env, sweeps.coarse, whole, env.folder / "open", sweeps.step)
        settled = settling.result()
    finally:
        pool.shutdown(wait=False)
    _log_settled(settled, log)
    return sweeps, settled, open_run, extra


def _fit(env, log):
    target = env.ndiv * FREF
    osdi = build(env.folder)
    sweeps = fit_dco(env, env.folder / "dco", target)
    model = sweeps.model
    log(f"dco fit: Tmax {model.tmax * 1e9:.4f} ns, beta {model.beta:.4f}, beta_fine {model.beta_fine:.5f}, "
        f"Kdp {model.kdp / 1e9:.3f} GHz/V, coarse {sweeps.coarse}, fine row "
        f"{sweeps.row[0] / 1e6:.2f} to {sweeps.row[-1] / 1e6:.2f} MHz, {sweeps.rows} row sweep(s) "
        f"({sweeps.seconds:.0f} s)")
    return osdi, sweeps


def _log_settled(settled, log):
    log(f"settling run: {settled.locked} locked cycles, gear changed at {settled.gear_at * 1e6:.3f} us, "
        f"fine word {settled.word:.4f}, static error {settled.static_error * 1e12:.1f} ps ({settled.seconds:.0f} s)")


def _whole(row, frequency):
    return min(int(math.floor(word_for(row, frequency))), dco.FINE_CELLS - 1)


# TRANSISTOR LOOP FROM THE SETTLED STATE

@dataclass(frozen=True)
class Placement:
    delay: float        # s, first edge of the reference source
    first: int          # reference edges before the one that the pump first acts on in full
    run_at: float       # s, start of the logic's clock burst


def place_reference(open_run, error, shift):
    """Reference and burst that put the edge on which the pump first acts error ahead of its divided edge.

    Until the modulator's enables carry the preset word the closed run's ring
    follows the open-loop run's, and from then on it runs shift Hz faster.
    The PFD pairs the first reference edge with the first divided edge, so
    that divided edge takes the pump's first edge, which must come RUN_READY
    after the burst starts. Where the first divided edge comes earlier, a
    reference edge one period ahead of the pump's first is paired with it
    while the pump is still off, and the burst starts after that edge's high
    phase, so that the logic sees it never and the pins' reference low.
    """
    lead = error + open_run.ref_latency

    def divided(run_at):
        return open_run.divided(run_at + RUN_READY + lead + 2.5 / FREF, shift, run_at + RUN_WORD)

    edges = divided(RUN_AT)
    if edges[0] - lead >= RUN_AT + RUN_READY:
        return Placement(float(edges[0] - lead), 0, RUN_AT)
    for _ in range(3):
        paired = edges[1] - lead - 1 / FREF
        run_at = max(RUN_AT, paired + 0.5 / FREF + 200e-12)
        moved = divided(run_at)
        if abs(moved[1] - edges[1]) < 1e-15:
            break
        edges = moved
    if not paired > 50e-12 or edges[1] - lead < run_at + RUN_READY:
        raise RunFailed(f"no reference can be paired with the divided edges at {edges[0] * 1e9:.3f} and "
                        f"{edges[1] * 1e9:.3f} ns of the open-loop run")
    return Placement(float(paired), 1, float(run_at))


@dataclass
class Decks:
    step: ClosedLoop
    lock: ClosedLoop
    start_error: float      # s, of the step deck where the pump first acts in full


def transistor_decks(env, sweeps, settled, folder, step_cycles, lock_cycles, divider_model=False, log=print,
                     open_run=None):
    """The step deck and the lock deck on transistors, side by side, both from the settled word in place.

    The settled word is turned into the frequency offset that the behavioural
    loop found, an open-loop run measures the DCO in place at the integer part
    of the word on dco_core alone (open_run, when it ran at that integer), and
    both decks start from the word that gives that offset in place, with the
    logic in its run phase and the ring on the open-loop run's integer until
    the modulator carries the word. The step deck places the divided edge
    STEP behind the reference edge on which the pump first acts and records
    step_cycles edges from it; the lock deck places it at the settling run's
    static error and records lock_cycles.
    """
    folder = Path(folder)
    target = env.ndiv * FREF
    model_row = np.array([sweeps.model.frequency(sweeps.coarse, j) for j in range(dco.FINE_CELLS + 1)])
    offset = row_frequency(model_row, settled.word) - target
    alone = _whole(sweeps.row, target + offset)
    if open_run is None or open_run.whole != alone:
        open_run = open_loop(env, sweeps.coarse, alone, folder / "open", sweeps.step, divider_model=divider_model)
    row = sweeps.row + (open_run.frequency - sweeps.row[alone])
    word = word_for(row, target + offset)
    shift = float(row_frequency(row, word) - row[alone])
    plans = {"step": place_reference(open_run, STEP, shift),
             "lock": place_reference(open_run, settled.static_error, shift)}
    log(f"open loop at fine {alone}: {open_run.frequency / 1e6:.3f} MHz against {sweeps.row[alone] / 1e6:.3f} MHz "
        f"on dco_core alone; preset word {word:.4f} for {offset / 1e3:+.1f} kHz, {shift / 1e6:+.3f} MHz once the "
        f"modulator carries it ({open_run.seconds:.0f} s)")
    for name, plan in plans.items():
        log(f"{name} deck: reference from {plan.delay * 1e9:.3f} ns, the pump acting in full from its edge "
            f"{plan.first + 1}, the logic's burst at {plan.run_at * 1e9:.2f} ns")
    idle = pfd_idle(env, folder / "pfd", open_run.div_high)

    def run(name, cycles):
        plan = plans[name]
        return closed_loop(env, sweeps.coarse, word, folder / name, plan.delay, cycles, idle, sweeps.step,
                           divider_model, start=alone, run_at=plan.run_at, first=plan.first)

    with ThreadPoolExecutor(max_workers=2) as pool:
        step_run = pool.submit(run, "step", step_cycles)
        lock_run = pool.submit(run, "lock", lock_cycles)
        decks = Decks(step_run.result(), lock_run.result(), math.nan)
    errors = measure.phase_errors(decks.step.ref_edges, decks.step.div_edges, first_pair=True)
    decks.start_error = float(errors[decks.step.first])
    if not 0 <= decks.start_error < 0.5 / FREF:
        raise RunFailed(f"the divided edge is {decks.start_error * 1e9:.2f} ns from the reference edge that the "
                        "pump first acts on in the step deck")
    for name, cycles, deck in (("step", step_cycles, decks.step), ("lock", lock_cycles, decks.lock)):
        log(f"{name} deck: {cycles} reference edges in {deck.seconds:.0f} s, "
            f"{deck.seconds / (cycles + deck.first):.1f} s a period")
    return decks
