import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aaric import blocks, loop, measure, model, ngspice, response  # noqa: E402

# Reference edges that each transistor deck records from the first on which
# the pump acts in full. The step's fit keeps the cycles from its start down
# to four times the noise, the first eleven or twelve at typical and N = 15
# in the runs of the former single deck, with the settled error held at the
# one that both decks give, fitted with one decay.
STEP_CYCLES = 12
# Twelve periods of the lock deck, a whole multiple of the sub-harmonics 2,
# 3 and 4, make the spur window.
SPUR_CYCLES = 12
LOCK_CYCLES = SPUR_CYCLES + 1


def log(text):
    print(text, flush=True)


def main():
    # The step and lock decks run side by side, each in a whole-ring slot of
    # its own; every other deck runs alone.
    ngspice.PROCESS_SLOTS = 2
    env = loop.Environment.from_signoff(os.environ)

    # The loop's model runs at the transistor decks' trim alone, the one that
    # the logic's table gives at the fitted band. Its fits and its step, from
    # the settled word at the same trim and from the logic's run phase, run
    # beside the open-loop run and the two transistor decks, on the step that
    # their placement plans.
    def model_step(sweeps, stand_ins, word, planned, attempt):
        trim = loop.table_trim(sweeps.coarse)["trim"]
        return model.phase_step(env, sweeps, stand_ins, env.folder / f"model_step{attempt}",
                                env.folder / "dco.osdi", trim, step=planned, word=word, run_start=True)

    def model_side(sweeps, settling):
        trim = loop.table_trim(sweeps.coarse)["trim"]
        stand_ins = model.fit_blocks(env, log, bits=False, trims={env.ndiv: trim}, workers=1)[env.ndiv]
        return stand_ins, model_step(sweeps, stand_ins, settling.result().word, loop.STEP, 0)

    sweeps, settled, open_run, modelled = loop.fit_settle_and_open(env, log, model_side)
    decks = loop.transistor_decks(env, sweeps, settled, env.folder, STEP_CYCLES, LOCK_CYCLES, log=log,
                                  open_run=open_run)
    stand_ins, step = modelled.result()

    # LOCK DECK
    # The spur and power are read over its last SPUR_CYCLES periods, and the
    # static error over its last ten edges. The window's settling, the phase
    # error's drift across it by a straight line through its errors, is
    # printed beside the spur.
    run = decks.lock
    lock_errors = measure.phase_errors(run.ref_edges, run.div_edges, first_pair=True)
    locked = measure.locked_cycles(run.ref_edges, run.div_edges, run.dco_edges, env.ndiv)
    static = measure.static_error(run.ref_edges, run.div_edges, last=10)
    window = run.ref_edges[run.first + LOCK_CYCLES - SPUR_CYCLES - 1:run.first + LOCK_CYCLES]
    if window.size != SPUR_CYCLES + 1:
        raise loop.RunFailed(f"the lock deck holds {window.size - 1} of the spur window's {SPUR_CYCLES} periods")
    # Two ring periods past the window's end keep its last whole reference
    # cycle in the spur's record, which takes the last whole multiple of 12.
    edges = run.dco_edges[(run.dco_edges >= window[0]) & (run.dco_edges <= window[-1] + 2 / (env.ndiv * loop.FREF))]
    spur, spur_at = measure.spur_dbc(edges, loop.FREF)
    power = loop.supply_power(run.wave, env.vdd, window[0], window[-1])
    # The window's last edge has no error where its divided edge leads it,
    # since the record ends before the next one.
    inside = lock_errors[run.first + LOCK_CYCLES - SPUR_CYCLES - 1:run.first + LOCK_CYCLES]
    judged = np.isfinite(inside)
    if judged.sum() < SPUR_CYCLES or not judged[:-1].all():
        raise loop.RunFailed("the spur window of the lock deck lacks a phase error")
    drift = np.polyfit(np.flatnonzero(judged), inside[judged], 1)[0] * SPUR_CYCLES
    inside = inside[judged]
    log(f"lock deck phase error at the flop, ps, the pump acting from edge {run.first + 1}: "
        + " ".join(f"{e * 1e12:.0f}" for e in lock_errors))
    log(f"worst spur at {spur_at / 1e6:.2f} MHz over the lock deck's last {SPUR_CYCLES} periods, whose phase "
        f"error spans {(inside.max() - inside.min()) * 1e12:.1f} ps and drifts {drift * 1e12:+.1f} ps")

    # STEP DECK
    # Both records start from the first reference edge that the pump acts on
    # in full. The model runs again from the step deck's own start should the
    # two starts lie further apart than the model's own tolerance.
    if abs(step.start_error - decks.start_error) > model.STEP_TOLERANCE:
        log(f"model start {step.start_error * 1e12:.1f} ps against the step deck's {decks.start_error * 1e12:.1f} ps: "
            "the model runs again from the step deck's start")
        step = model_step(sweeps, stand_ins, settled.word, decks.start_error, 1)
    run = decks.step
    errors = measure.phase_errors(run.ref_edges, run.div_edges, first_pair=True)
    recorded = errors[run.first:]
    recorded = recorded[np.isfinite(recorded)]
    near_lock = lock_errors[decks.lock.first:]
    settled_error, joint_g, joint_rms = response.settled_offset(recorded, near_lock[np.isfinite(near_lock)])
    common = response.fit_common(step.errors, recorded, offset_transistors=settled_error)
    agreement = response.agreement_pct(common.g_model, common.g_transistors)
    step_locked = measure.locked_cycles(run.ref_edges, run.div_edges, run.dco_edges, env.ndiv)
    log(f"phase-step correction a cycle from {common.upper * 1e12:.1f} down to {common.lower * 1e12:.1f} ps above "
        f"each settled offset: step deck {common.g_transistors:.4f} over cycles {common.cycles_transistors.start} "
        f"to {common.cycles_transistors.stop - 1} of {recorded.size} (offset {common.offset_transistors * 1e12:.1f} "
        f"ps, settled error of both decks, noise {common.noise_transistors * 1e12:.1f} ps), model "
        f"{common.g_model:.4f} over cycles {common.cycles_model.start} to {common.cycles_model.stop - 1} of "
        f"{step.errors.size} (offset "
        f"{common.offset_model * 1e12:.1f} ps, noise {common.noise_model * 1e12:.1f} ps) from "
        f"{step.start_error * 1e12:.1f} ps ({step.seconds:.0f} s)")
    log(f"settled error of both decks fitted with one decay: {settled_error * 1e12:.1f} ps, {joint_g:.4f} a cycle, "
        f"{joint_rms * 1e12:.1f} ps rms about the fit")
    log("model phase error at the flop, ps: " + " ".join(f"{e * 1e12:.0f}" for e in step.errors))
    log(f"step deck phase error at the flop, ps, the pump acting from edge {run.first + 1}: "
        + " ".join(f"{e * 1e12:.0f}" for e in errors))

    print(f"settle_locked_cycles = {settled.locked}")
    print(f"start_error_ps = {decks.start_error * 1e12:.1f}")
    print(f"agreement_pct = {agreement:.1f}")
    print(f"step_locked_cycles = {step_locked}")
    print(f"locked_cycles = {locked}")
    print(f"static_error_ps = {static * 1e12:.1f}")
    print(f"settled_error_ps = {settled_error * 1e12:.1f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"spur_drift_ps = {drift * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    timing = stand_ins.flop_timing
    print(f"flop_clock_to_output_fast_ps = {timing.clear_fastest * 1e12:.1f}")
    print(f"flop_clock_to_output_ps = {timing.clear_slowest * 1e12:.1f}")
    print(f"flop_clock_to_output_near_ps = {timing.near_slowest * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (loop.RunFailed, ValueError, response.BadRecord, blocks.FitFailed) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
