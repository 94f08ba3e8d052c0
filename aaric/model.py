import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aaric import blocks as blocks_fit
from aaric import cosim, dco, loop, measure, response

ROOT = Path(__file__).resolve().parents[1]
LOCK_STOP = 25e-6           # simulated length that a cold start may take to its lock flag
SETTLE_CYCLES = 16          # bias settle, the SETTLE register's reset value
LOCK_WINDOW = 64            # reference cycles of the lock watch before the flag
K_LOCK = 10                 # integral gain exponent in lock, the GAIN register's reset value
STEP_MICROSECONDS = 1.6     # phase-step run
STEP = 300e-12
STEP_TOLERANCE = 15e-12
STEP_PROBES = 2             # short runs to the first pump cycle that set the step's offset


# BLOCK PARAMETERS

@dataclass(frozen=True)
class Blocks:
    """Instance parameters of the behavioural blocks, fitted at the corner."""
    pump: str = ""
    flop: str = ""
    pfd: str = ""
    div_delay: float = 0.0
    currents: tuple = ()    # A, effective pump current of each trim, mean of up and down
    rz: float = 0.0         # ohm, filter resistance
    flop_timing: object = None      # blocks.FlopTiming of the transistor flop

    def pump_current(self, trim):
        if len(self.currents) != 16:
            raise ValueError("the pump was not fitted")
        return self.currents[trim]


def fit_blocks(env, log=print, ratios=None, bits=True, *, trims, workers=1):
    """Behavioural pump, flop and divider delay fitted on transistors at this corner.

    The cells are fitted once, and the divider's delay at each ratio (by
    default the run's own). Returns a Blocks a ratio. trims gives the pump
    trim that each ratio's loop runs at, a dict or a function that returns one
    and may wait for it: pfd_model is fitted at each of those trims near zero
    skew, and each ratio's Blocks carries the setting of its own trim. With
    bits False the pump is fitted at the one trim alone (blocks.fit_cells).
    With workers above 1 the cells' decks and the dividers' run side by side,
    that many at a time.
    """
    folder = env.folder / "blocks"
    ratios = tuple(ratios or (env.ndiv,))
    known = {}

    def near_trims():
        known.update(trims() if callable(trims) else trims)
        missing = [ndiv for ndiv in ratios if ndiv not in known]
        if missing:
            raise blocks_fit.FitFailed(f"no pump trim for N = {missing}")
        return tuple(known[ndiv] for ndiv in ratios)

    # With one worker the dividers' decks wait in the pool until the cells' are done.
    with ThreadPoolExecutor(max_workers=max(1, workers - 1)) as pool:
        def divide():
            return {ndiv: pool.submit(blocks_fit.fit_divider, env.header, env.netlist, folder / f"n{ndiv}", env.vdd,
                                      ndiv, log) for ndiv in ratios}

        dividing = divide() if workers > 1 else None
        fitted = blocks_fit.fit_cells(env.header, env.netlist, folder, env.vdd, log, bits, near_trims,
                                      workers=workers)
        dividing = dividing or divide()
        delays = {ndiv: future.result()[0] for ndiv, future in dividing.items()}
    currents = tuple(0.5 * (blocks_fit.trim_current(fitted.iup0, fitted.wup, trim)
                            + blocks_fit.trim_current(fitted.idn0, fitted.wdn, trim)) for trim in range(16))
    return {ndiv: Blocks(pump=fitted.pump_parameters(), flop=fitted.flop_parameters(),
                         pfd=fitted.pfd_parameters(known[ndiv]), div_delay=delay, currents=currents, rz=fitted.rz,
                         flop_timing=fitted.flop_timing)
            for ndiv, delay in delays.items()}


def detector(blocks, bias_enable="bias_en_tie"):
    """Behavioural PFD, pump, bias and flop, with the reference through the transistor buffer."""
    return [
        "* DETECTOR AND PUMP, BEHAVIOURAL",
        "xrefbuffer ref refi vdd 0 buffer",
        "cwire_ref refi 0 12f",
        f"xpfd refi div up upb dn dnb vdd 0 pfd_model {blocks.pfd}".rstrip(),
        f"xbbpd refi div early vdd 0 bbpd_model {blocks.flop}".rstrip(),
        "xpump up upb dn dnb cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_en vp_hold ibias vp vmid vdd 0 pump_model "
        f"{blocks.pump}".rstrip(),
        f"xbias {bias_enable} vmid ibias vdd 0 bias_model",
        "cwire_vmid vmid 0 8f",
        "cvp vp 0 12f",
        "",
    ]


def write_loop_fit(path, corner, ndiv, coarse, trim, g, blocks):
    """The run's band, trim and correction with the pump current of every trim, for aaric/trims.py."""
    rows = [("corner", corner), ("ndiv", ndiv), ("coarse", coarse), ("trim", trim), ("g", f"{g:.6f}")]
    rows += [(f"current_{k}", f"{blocks.pump_current(k):.6e}") for k in range(16)]
    Path(path).write_text("name,value\n" + "".join(f"{name},{value}\n" for name, value in rows))


# COLD START

@dataclass
class ColdStart:
    lock_time: float        # reset release to the lock flag
    release: float
    trim: int               # pump trim at the flag
    sigma: float            # rms phase error at the flop over the lock window
    seconds: float
    ring_peak: float        # Hz, shortest ring period from reset release to the flag, code and VP together
    ck4_peak: float         # Hz, shortest fout/4 period over the same span


def cold_start(env, fit, blocks, folder, osdi, trims, stop=LOCK_STOP):
    """The loop model from reset release, with the logic's bias settle and band search, stopped at the lock flag."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    presets = {"coarse": 0, "fine": "5.0", "gear": 0, "ndiv": env.ndiv, "trim": 8, "manual": 0,
               "settle": SETTLE_CYCLES, "trims": trims}
    image = cosim.build_logic(folder, presets, cells=dco.COARSE_CELLS)
    logic = cosim.logic_deck(os.path.relpath(image, folder), dco.COARSE_CELLS, clock_to_output=loop.LOGIC_DELAY)
    body = (loop._sources(env, loop.REF_EDGE) + logic.splitlines()
            + loop._oscillator_model(fit, env.ndiv, 0.0, blocks.div_delay) + detector(blocks, "bias_en"))
    step = loop.MODEL_STEP
    probes = (["v(rst_n)", "v(lock)", "v(refi)", "v(div)", "v(ph)", "v(ck4)"]
              + [f"v(cp_trim{bit})" for bit in range(4)])
    deck = loop.write_deck(folder / "cold_start.sp", env, body, stop, step, probes, vcd="cold_start.vcd", osdi=osdi,
                           stop_when=f"v(lock) > {0.8 * env.vdd:.3f}")
    wave, seconds = loop.simulate(deck)
    t, level = wave["time"], env.vdd / 2
    released = measure.crossings(t, wave["v(rst_n)"], level)
    locked = measure.crossings(t, wave["v(lock)"], level)
    if released.size == 0:
        raise loop.RunFailed("reset was never released in the cold start")
    if locked.size == 0:
        raise loop.RunFailed(f"no lock flag within {t[-1] * 1e6:.2f} us of the cold start")
    at = int(np.searchsorted(t, locked[0]))
    trim = sum(int(wave[f"v(cp_trim{bit})"][at] > level) << bit for bit in range(4))
    ref_edges = measure.crossings(t, wave["v(refi)"], level)
    div_edges = measure.crossings(t, wave["v(div)"], level)
    window = ref_edges[(ref_edges > locked[0] - LOCK_WINDOW / loop.FREF) & (ref_edges < locked[0])]
    errors = measure.phase_errors(window, div_edges)
    errors = errors[np.isfinite(errors)]
    if errors.size < LOCK_WINDOW // 2:
        raise loop.RunFailed(f"only {errors.size} phase errors in the lock window")
    span = (t >= released[0]) & (t <= locked[0])
    ring_peak = 1 / np.diff(measure.cycle_edges(t[span], wave["v(ph)"][span])[1:]).min()
    ck4_peak = 1 / measure.periods(t[span], wave["v(ck4)"][span], level, skip=1).min()
    return ColdStart(float(locked[0] - released[0]), float(released[0]), trim, float(np.std(errors)), seconds,
                     float(ring_peak), float(ck4_peak))


# PHASE STEP

@dataclass
class StepResponse:
    decay: response.Decay
    errors: np.ndarray      # from the first reference edge that the pump acts on
    sigma: float            # rms phase error over the settled cycles
    start_error: float
    seconds: float


def phase_step(env, sweeps, blocks, folder, osdi, trim, step=STEP, word=None, microseconds=STEP_MICROSECONDS,
               run_start=False):
    """The loop model at the lock gain from the preset band and word, with a reference phase step.

    The first pump cycle lands some tens of picoseconds off the offset asked for,
    so short runs to the first pump cycle correct the offset by their miss, at
    most STEP_PROBES of them, and the whole run starts from the offset of the
    first probe within STEP_TOLERANCE of step, or else from the last correction.
    With run_start the logic starts in its run phase, as in the loop bench's
    transistor decks.
    """
    options = dict(fine_offset=0.0, gear=1, trim=trim, detector=detector(blocks), div_delay=blocks.div_delay,
                   word=word, step=loop.ring_step(env), run_start=run_start)
    offset, seconds = step, 0.0
    for attempt in range(STEP_PROBES):
        start, spent = loop.first_error(env, sweeps, Path(folder) / f"probe{attempt}", osdi, offset=offset, **options)
        seconds += spent
        miss = step - start
        if abs(miss) <= STEP_TOLERANCE:
            break
        offset += miss
    settled = loop.settle(env, sweeps, Path(folder) / "run", osdi, microseconds=microseconds, offset=offset,
                          **options)
    seconds += settled.seconds
    errors = np.asarray(settled.errors, dtype=float)
    errors = errors[np.isfinite(errors)]
    decay = response.fit_decay(errors)
    tail = errors[decay.cycles + 5:]
    if tail.size < 10:
        raise loop.RunFailed(f"only {tail.size} settled cycles after the phase step")
    return StepResponse(decay, errors, float(np.std(tail)), settled.start_error, seconds)


def sampled_loop(g, sigma, row, coarse_word, k=K_LOCK):
    """Linearised loop from a fitted correction, the settled rms error and the fine LSB at the locked word."""
    whole = min(int(coarse_word), dco.FINE_CELLS - 1)
    lsb = float(row[whole + 1] - row[whole])
    fdco = float(np.mean(row))
    ki = response.bang_bang_ki(sigma, lsb, k, fdco, loop.FREF)
    return response.SampledLoop(g, ki, loop.FREF), lsb
