import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aaric import loop, measure, ngspice  # noqa: E402

STEP_CYCLES = 12        # as the loop bench
LOCK_CYCLES = 13

# One block more on transistors at each step. The reference buffer is on
# transistors throughout, and the oscillator and divider stay models until the
# last two steps.
SETTLING_STEPS = [
    ("models", {"pfd", "chargepump", "bias", "bbpd"}),
    ("pfd", {"chargepump", "bias", "bbpd"}),
    ("chargepump", {"bias", "bbpd"}),
    ("bias", {"bbpd"}),
    ("bbpd", set()),
]


def log(text):
    print(text, flush=True)


def main():
    env = loop.Environment.from_signoff(os.environ)
    osdi = loop.build(env.folder)
    sweeps = loop.fit_dco(env, env.folder / "dco", env.ndiv * loop.FREF)

    # BEHAVIOURAL OSCILLATOR AND DIVIDER
    for name, models in SETTLING_STEPS:
        settled = loop.settle(env, sweeps, env.folder / name, osdi, models=models)
        log(f"{name}: {settled.locked} locked cycles, static error {settled.static_error * 1e12:.1f} ps, "
            f"fine word {settled.word:.4f} ({settled.seconds:.0f} s)")
        print(f"{name}_locked_cycles = {settled.locked}")
        print(f"{name}_static_error_ps = {settled.static_error * 1e12:.1f}")

    # OSCILLATOR ON TRANSISTORS
    ngspice.PROCESS_SLOTS = 2
    for name, divider_model in (("dco", True), ("divider", False)):
        decks = loop.transistor_decks(env, sweeps, settled, env.folder / name, STEP_CYCLES, LOCK_CYCLES,
                                      divider_model=divider_model, log=log)
        run = decks.lock
        locked = measure.locked_cycles(run.ref_edges, run.div_edges, run.dco_edges, env.ndiv)
        static = measure.static_error(run.ref_edges, run.div_edges, last=10)
        print(f"{name}_start_error_ps = {decks.start_error * 1e12:.1f}")
        print(f"{name}_locked_cycles = {locked}")
        print(f"{name}_static_error_ps = {static * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (loop.RunFailed, ValueError) as error:
        print(f"bring-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
