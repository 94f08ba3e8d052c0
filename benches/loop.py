import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aaric import loop, measure  # noqa: E402

STEP = 370e-12          # divided edge after the first reference edge
CYCLES = 28             # reference periods of the transistor run
SPUR_CYCLES = 12        # whole multiple of the sub-harmonics 2, 3 and 4


def log(text):
    print(text, flush=True)


def reference_delay(open_run):
    """Delay of the reference source that puts its first edge STEP ahead of the first divided edge.

    The pump acts from the first reference edge, and until then the closed run
    follows the open-loop run, whose fine word is the closed run's integer part.
    """
    delay = open_run.div_edges[0] - STEP - open_run.ref_latency
    if delay < 0.5e-9:
        raise loop.RunFailed(f"the first divided edge at {open_run.div_edges[0] * 1e9:.2f} ns is too early "
                             "for the phase step")
    return delay


def main():
    env = loop.Environment.from_signoff(os.environ)
    target = env.ndiv * loop.FREF
    vvp, sweeps, settled = loop.fit_and_settle(env, log)
    model_row = np.array([sweeps.model.frequency(sweeps.coarse, j) for j in range(len(sweeps.row))])
    offset = loop.row_frequency(model_row, settled.word) - target
    log(f"the behavioural loop settled {offset / 1e3:+.1f} kHz from {target / 1e6:.0f} MHz")

    # TRANSISTOR PRESET
    whole = min(int(math.floor(loop.word_for(sweeps.row, target + offset))), len(sweeps.row) - 2)
    open_run = loop.open_loop(env, sweeps.coarse, whole, env.folder / "open", vvp)
    row = sweeps.row + (open_run.frequency - sweeps.row[whole])
    word = loop.word_for(row, target + offset)
    delay = reference_delay(open_run)
    log(f"open loop at fine {whole}: {open_run.frequency / 1e6:.3f} MHz against {sweeps.row[whole] / 1e6:.3f} MHz "
        f"on dco_core alone; preset word {word:.4f}, reference delay {delay * 1e9:.3f} ns ({open_run.seconds:.0f} s)")

    # TRANSISTOR LOOP
    idle = loop.pfd_idle(env, env.folder / "closed", open_run.div_high)
    run = loop.closed_loop(env, sweeps.coarse, word, env.folder / "closed", vvp, delay, CYCLES, idle)
    errors = measure.phase_errors(run.ref_edges, run.div_edges)
    start_error = run.div_edges[0] - run.ref_edges[0]
    if not 0 <= start_error < 0.5 / loop.FREF:
        raise loop.RunFailed(f"the first divided edge is {start_error * 1e9:.2f} ns from the first reference edge")
    locked = measure.locked_cycles(run.ref_edges, run.div_edges, run.dco_edges, env.ndiv)
    static = measure.static_error(run.ref_edges, run.div_edges, last=10)
    # The spur fit keeps the last whole multiple of 12 cycles, so it gets one cycle more.
    window = run.ref_edges[-SPUR_CYCLES - 2:]
    edges = run.dco_edges[(run.dco_edges >= window[0]) & (run.dco_edges <= window[-1])]
    spur, spur_at = measure.spur_dbc(edges, loop.FREF)
    power = loop.supply_power(run.wave, env.vdd, window[1], window[-1])
    log(f"transistor run: {CYCLES} reference periods in {run.seconds:.0f} s, "
        f"{run.seconds / CYCLES:.1f} s a period")
    log("phase error at the flop, ps: " + " ".join(f"{e * 1e12:.0f}" for e in errors))
    log(f"worst spur at {spur_at / 1e6:.2f} MHz")

    print(f"locked_cycles = {locked}")
    print(f"start_error_ps = {start_error * 1e12:.1f}")
    print(f"static_error_ps = {static * 1e12:.1f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.RunFailed, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
