import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aaric import blocks, loop, measure, model, ngspice, response  # noqa: E402

# Reference periods of the transistor run. The pump first acts on the fifth
# reference edge, and the loop came back from the phase step in six to ten
# periods, so 22 leave the spur window of 13 periods at its end.
CYCLES = 22
SPUR_CYCLES = 12        # whole multiple of the sub-harmonics 2, 3 and 4


def log(text):
    print(text, flush=True)


def main():
    # Every deck of this bench runs one after another, the transistor run
    # first, so that its four runs take one core each.
    env = loop.Environment.from_signoff(os.environ)
    sweeps, settled, open_run = loop.fit_settle_and_open(env, log)
    run, start_error = loop.transistor_loop(env, sweeps, settled, env.folder, CYCLES, log=log, open_run=open_run)

    # The loop's model runs at the transistor loop's trim alone, the one that
    # the logic's table gives at the fitted band.
    trim = loop.table_trim(sweeps.coarse)["trim"]
    stand_ins = model.fit_blocks(env, log, bits=False, trims={env.ndiv: trim}, workers=1)[env.ndiv]

    # Model on the same step, from the settled word at the same trim, both
    # recorded from the first reference edge that the pump acts on. The model
    # runs on the step that the reference delay plans, and again on the
    # transistor run's own start should the two starts lie further apart than
    # the model's own tolerance.
    def model_step(planned, attempt):
        return model.phase_step(env, sweeps, stand_ins, env.folder / f"model_step{attempt}",
                                env.folder / "dco.osdi", trim, step=planned, word=settled.word)

    step = model_step(loop.STEP, 0)
    if abs(step.start_error - start_error) > model.STEP_TOLERANCE:
        log(f"model start {step.start_error * 1e12:.1f} ps against the transistor run's {start_error * 1e12:.1f} ps: "
            "the model runs again from the transistor run's start")
        step = model_step(start_error, 1)
    errors = measure.phase_errors(run.ref_edges, run.div_edges)
    response_errors = errors[run.first:]
    recorded = response_errors[np.isfinite(response_errors)]
    common = response.fit_common(step.errors, recorded)
    agreement = response.agreement_pct(common.g_model, common.g_transistors)
    log(f"phase-step correction a cycle from {common.upper * 1e12:.1f} down to {common.lower * 1e12:.1f} ps above "
        f"each settled offset: transistors {common.g_transistors:.4f} over cycles {common.cycles_transistors.start} "
        f"to {common.cycles_transistors.stop - 1} of {recorded.size} (offset {common.offset_transistors * 1e12:.1f} ps, "
        f"noise {common.noise_transistors * 1e12:.1f} ps), model {common.g_model:.4f} over cycles "
        f"{common.cycles_model.start} to {common.cycles_model.stop - 1} of {step.errors.size} (offset "
        f"{common.offset_model * 1e12:.1f} ps, noise {common.noise_model * 1e12:.1f} ps) from "
        f"{step.start_error * 1e12:.1f} ps ({step.seconds:.0f} s)")
    log("model phase error at the flop, ps: " + " ".join(f"{e * 1e12:.0f}" for e in step.errors))
    locked = measure.locked_cycles(run.ref_edges, run.div_edges, run.dco_edges, env.ndiv)
    static = measure.static_error(run.ref_edges, run.div_edges, last=10)
    # The spur fit keeps the last whole multiple of 12 cycles, so it gets one cycle more.
    window = run.ref_edges[-SPUR_CYCLES - 2:]
    edges = run.dco_edges[(run.dco_edges >= window[0]) & (run.dco_edges <= window[-1])]
    spur, spur_at = measure.spur_dbc(edges, loop.FREF)
    power = loop.supply_power(run.wave, env.vdd, window[1], window[-1])
    log(f"phase error at the flop, ps, the pump acting from edge {run.first + 1}: "
        + " ".join(f"{e * 1e12:.0f}" for e in errors))
    log(f"worst spur at {spur_at / 1e6:.2f} MHz")

    print(f"settle_locked_cycles = {settled.locked}")
    print(f"locked_cycles = {locked}")
    print(f"start_error_ps = {start_error * 1e12:.1f}")
    print(f"static_error_ps = {static * 1e12:.1f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"agreement_pct = {agreement:.1f}")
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
