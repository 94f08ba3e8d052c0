import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aaric import blocks, jitter, loop, model, ngspice, response  # noqa: E402

RATIOS = (10, 15)           # the ends of the output range, 500 and 750 MHz
JITTER_NDIV = 15            # the budget is stated at 750 MHz
JITTER_PROCESS = "tt"       # and at the typical corner alone, so the other corners skip its 2 to 4 CPU-minutes
JITTER_PLOT = "phase_noise.png"
# The bench runs its decks side by side, at a lower priority than the
# benches that run theirs one after another. Its whole-ring decks (the DCO
# sweeps and the jitter's ring runs) take the process's one whole-ring slot in
# turn. Beside them the cells' decks and then the dividers' run one at a time,
# because the pump deck alone holds 0.76 GB and the three model runs start
# with the loop's four (the CI time note, memory bound). The behavioural
# runs, 0.06 GB each, go side by side.
NICENESS = 10
CELL_WORKERS = 1


def log(text):
    print(text, flush=True)


def fits(corner, pool, after_dco):
    """DCO rows at both targets and the behavioural blocks at both ratios, fitted once at this corner.

    after_dco is called with the DCO's fits as soon as they are made, beside the cells' fits.
    """
    targets = [ndiv * loop.FREF for ndiv in RATIOS]
    sweeping = pool.submit(loop.fit_dco_rows, corner, corner.folder / "dco", targets)

    # The PFD model is fitted at the trim of each ratio's band, which the
    # table gives once the DCO is swept; the cells' other decks start at once.
    def trims():
        table = loop.trim_table()
        return {ndiv: loop.trim_for(table, found.coarse) for ndiv, found in zip(RATIOS, sweeping.result())}

    fitting = pool.submit(model.fit_blocks, corner, log, RATIOS, trims=trims, workers=CELL_WORKERS)
    sweeps = dict(zip(RATIOS, sweeping.result()))
    after = after_dco(sweeps)
    stand_ins = fitting.result()
    for ndiv, found in sweeps.items():
        fit = found.model
        log(f"dco fit for N = {ndiv}: Tmax {fit.tmax * 1e9:.4f} ns, beta {fit.beta:.4f}, Q {fit.q:.1f}, "
            f"beta_fine {fit.beta_fine:.5f}, Kdp {fit.kdp / 1e9:.3f} GHz/V, coarse {found.coarse}, fine row "
            f"{found.row[0] / 1e6:.2f} to {found.row[-1] / 1e6:.2f} MHz ({found.seconds:.0f} s with the coarse sweep)")
    for ndiv, fitted in stand_ins.items():
        log(f"behavioural blocks for N = {ndiv}: pfd {fitted.pfd}; pump {fitted.pump}; flop {fitted.flop}; "
            f"divider delay {fitted.div_delay * 1e12:.1f} ps")
    return sweeps, stand_ins, after


def step_response(env, sweeps, stand_ins, osdi, trim):
    """The phase step at one ratio, with its sampled loop and the fit that aaric/trims.py reads."""
    step = model.phase_step(env, sweeps, stand_ins, env.folder / "step", osdi, trim)
    word = loop.word_for(sweeps.row, env.ndiv * loop.FREF)
    sampled, lsb = model.sampled_loop(step.decay.g, step.sigma, sweeps.row, word)
    log(f"N = {env.ndiv}: phase step at trim {trim} from {step.start_error * 1e12:.1f} ps: correction "
        f"{step.decay.g:.4f} a cycle over {step.decay.cycles} cycles, settled rms {step.sigma * 1e12:.2f} ps, fine LSB "
        f"{lsb / 1e6:.3f} MHz, linearised integral gain {sampled.ki:.5f} at k = {model.K_LOCK} ({step.seconds:.0f} s)")
    log(f"N = {env.ndiv}: phase error at the flop, ps: " + " ".join(f"{e * 1e12:.0f}" for e in step.errors))
    model.write_loop_fit(env.folder.parent / f"loop_fit_n{env.ndiv}.csv", os.environ.get("SIGNOFF_CORNER", ""),
                         env.ndiv, sweeps.coarse, trim, step.decay.g, stand_ins)
    return sampled, lsb


def main():
    os.nice(NICENESS)
    corner = loop.Environment.from_signoff(os.environ, ndiv=RATIOS[-1])
    osdi = loop.build(corner.folder)

    # The jitter estimate's decks need the DCO fit alone, and start beside the cells' fits.
    def noise_runs(sweeps):
        if corner.process != JITTER_PROCESS:
            return None
        return pool.submit(jitter.noise_runs, corner.header, corner.netlist,
                           corner.folder / f"n{JITTER_NDIV}" / "jitter", corner.vdd,
                           sweeps[JITTER_NDIV].model.period(0), log=log)

    with ThreadPoolExecutor(max_workers=2 * len(RATIOS) + 3) as pool:
        sweeps, stand_ins, noise = fits(corner, pool, noise_runs)

        # LOOP MODEL AT EACH RATIO
        # The jitter estimate's budget is shaped by the phase step's loop.
        table = loop.trim_table()
        envs = {ndiv: corner.at(ndiv, corner.folder / f"n{ndiv}") for ndiv in RATIOS}
        trims = {ndiv: loop.trim_for(table, sweeps[ndiv].coarse) for ndiv in RATIOS}
        budget = None
        starting = {ndiv: pool.submit(model.cold_start, env, sweeps[ndiv].model, stand_ins[ndiv], env.folder / "cold",
                                      osdi, table) for ndiv, env in envs.items()}
        stepping = {ndiv: pool.submit(step_response, env, sweeps[ndiv], stand_ins[ndiv], osdi, trims[ndiv])
                    for ndiv, env in envs.items()}
        responses = {ndiv: future.result() for ndiv, future in stepping.items()}
        if noise:
            fitted, trim = sweeps[JITTER_NDIV], trims[JITTER_NDIV]
            sources = jitter.sources_at(noise.result(), fitted.model, fitted.coarse, JITTER_NDIV * loop.FREF,
                                        JITTER_NDIV, loop.FREF, stand_ins[JITTER_NDIV].pump_current(trim),
                                        stand_ins[JITTER_NDIV].rz, log=log)
            sampled, lsb = responses[JITTER_NDIV]
            budget = jitter.budget(sources, sampled, JITTER_NDIV * loop.FREF, JITTER_NDIV, lsb, model.K_LOCK, log=log)
        colds = {ndiv: future.result() for ndiv, future in starting.items()}

    for ndiv in RATIOS:
        sampled, _ = responses[ndiv]
        cold = colds[ndiv]
        log(f"N = {ndiv}: cold start: reset released at {cold.release * 1e9:.2f} ns, lock flag "
            f"{cold.lock_time * 1e6:.3f} us later at trim {cold.trim}, rms error over the lock window "
            f"{cold.sigma * 1e12:.2f} ps ({cold.seconds:.0f} s)")
        log(f"N = {ndiv}: cold start peaks, code and VP together: ring {cold.ring_peak / 1e6:.1f} MHz over one "
            f"period, fout/4 {cold.ck4_peak / 1e6:.1f} MHz")
        print(f"bw_mhz_n{ndiv} = {sampled.bandwidth() / 1e6:.3f}")
        print(f"peaking_db_n{ndiv} = {sampled.peaking_db():.3f}")
        print(f"lock_time_us_n{ndiv} = {cold.lock_time * 1e6:.3f}")
    print(f"ring_peak_mhz = {max(cold.ring_peak for cold in colds.values()) / 1e6:.1f}")
    print(f"ck4_peak_mhz = {max(cold.ck4_peak for cold in colds.values()) / 1e6:.1f}")

    # JITTER ESTIMATE
    if budget is None:
        log(f"jitter estimate: not run at process {corner.process}, since the specification states it at typical")
        return
    for name, value in budget.lines:
        log(f"jitter estimate, {name}: {value:.2f} ps rms")
    jitter.plot(budget, corner.folder / JITTER_PLOT)
    print(f"jitter_ps = {budget.total_ps:.2f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (loop.RunFailed, ValueError, response.BadRecord, blocks.FitFailed) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
