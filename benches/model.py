import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aaric import blocks, jitter, loop, model, ngspice, response  # noqa: E402

JITTER_NDIV = 15            # the budget is stated at 750 MHz
JITTER_PROCESS = "tt"       # and at the typical corner alone, so the other corners skip its 2 to 4 CPU-minutes
JITTER_PLOT = "phase_noise.png"


def log(text):
    print(text, flush=True)


def main():
    env = loop.Environment.from_signoff(os.environ)
    target = env.ndiv * loop.FREF

    # FITS AT THIS CORNER
    osdi = loop.build(env.folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeping = pool.submit(loop.fit_dco_once, env, target, log)
        fitting = pool.submit(model.fit_blocks, env, log)
        sweeps, stand_ins = sweeping.result(), fitting.result()
    fit = sweeps.model
    log(f"dco fit: Tmax {fit.tmax * 1e9:.4f} ns, beta {fit.beta:.4f}, Q {fit.q:.1f}, beta_fine {fit.beta_fine:.5f}, "
        f"Kdp {fit.kdp / 1e9:.3f} GHz/V, coarse {sweeps.coarse}, fine row {sweeps.row[0] / 1e6:.2f} to "
        f"{sweeps.row[-1] / 1e6:.2f} MHz ({sweeps.seconds:.0f} s)")
    log(f"behavioural blocks: pfd {stand_ins.pfd}; pump {stand_ins.pump}; flop {stand_ins.flop}; "
        f"divider delay {stand_ins.div_delay * 1e12:.1f} ps")

    # LOOP MODEL
    table = model.trim_table()
    trim = model.trim_for(table, sweeps.coarse)
    with ThreadPoolExecutor(max_workers=2) as pool:
        starting = pool.submit(model.cold_start, env, fit, stand_ins, env.folder / "cold", osdi, table)
        step = model.phase_step(env, sweeps, stand_ins, env.folder / "step", osdi, trim)
        word = loop.word_for(sweeps.row, target)
        sampled, lsb = model.sampled_loop(step.decay.g, step.sigma, sweeps.row, word)
        log(f"phase step at trim {trim} from {step.start_error * 1e12:.1f} ps: correction {step.decay.g:.4f} a cycle "
            f"over {step.decay.cycles} cycles, settled rms {step.sigma * 1e12:.2f} ps, fine LSB {lsb / 1e6:.3f} MHz, "
            f"linearised integral gain {sampled.ki:.5f} at k = {model.K_LOCK} ({step.seconds:.0f} s)")
        log("phase error at the flop, ps: " + " ".join(f"{e * 1e12:.0f}" for e in step.errors))
        model.write_loop_fit(env.folder / "loop_fit.csv", os.environ.get("SIGNOFF_CORNER", ""), env.ndiv,
                             sweeps.coarse, trim, step.decay.g, stand_ins)
        print(f"bw_mhz = {sampled.bandwidth() / 1e6:.3f}")
        print(f"peaking_db = {sampled.peaking_db():.3f}")

        if env.ndiv == JITTER_NDIV and env.process != JITTER_PROCESS:
            log(f"jitter estimate: not run at process {env.process}, since the specification states it at typical")
        elif env.ndiv == JITTER_NDIV:
            trim_current = stand_ins.pump_current(trim)
            budget = jitter.estimate(env.header, env.netlist, env.folder / "jitter", env.vdd, fit, sweeps.coarse,
                                     sampled, target, env.ndiv, loop.FREF, lsb, model.K_LOCK, trim_current,
                                     stand_ins.rz, log=log)
            for name, value in budget.lines:
                log(f"jitter estimate, {name}: {value:.2f} ps rms")
            jitter.plot(budget, env.folder / JITTER_PLOT)
            print(f"jitter_ps = {budget.total_ps:.2f}")

        cold = starting.result()
    log(f"cold start: reset released at {cold.release * 1e9:.2f} ns, lock flag {cold.lock_time * 1e6:.3f} us later "
        f"at trim {cold.trim}, rms error over the lock window {cold.sigma * 1e12:.2f} ps ({cold.seconds:.0f} s)")
    log(f"cold start peaks, code and VP together: ring {cold.ring_peak / 1e6:.1f} MHz over one period, "
        f"fout/4 {cold.ck4_peak / 1e6:.1f} MHz")
    print(f"lock_time_us = {cold.lock_time * 1e6:.3f}")
    print(f"ring_peak_mhz = {cold.ring_peak / 1e6:.1f}")
    print(f"ck4_peak_mhz = {cold.ck4_peak / 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (loop.RunFailed, ValueError, response.BadRecord, blocks.FitFailed) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
