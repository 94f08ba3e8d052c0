import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aaric import loop, measure  # noqa: E402

# Reference periods of the transistor run. A period took 45 to 58 s of ngspice
# time with the three corners and the settling bench running side by side,
# and the loop came back from the phase step in six to eight periods, so 20
# leave the spur window of 13 periods in lock. A corner took 24.5 to 27 minutes
# in the whole sign-off run.
CYCLES = 20
SPUR_CYCLES = 12        # whole multiple of the sub-harmonics 2, 3 and 4


def log(text):
    print(text, flush=True)


def main():
    env = loop.Environment.from_signoff(os.environ)
    sweeps, settled, open_run = loop.fit_settle_and_open(env, log)
    run, start_error = loop.transistor_loop(env, sweeps, settled, env.folder, CYCLES, log=log,
                                            open_run=open_run)
    errors = measure.phase_errors(run.ref_edges, run.div_edges)
    locked = measure.locked_cycles(run.ref_edges, run.div_edges, run.dco_edges, env.ndiv)
    static = measure.static_error(run.ref_edges, run.div_edges, last=10)
    # The spur fit keeps the last whole multiple of 12 cycles, so it gets one cycle more.
    window = run.ref_edges[-SPUR_CYCLES - 2:]
    edges = run.dco_edges[(run.dco_edges >= window[0]) & (run.dco_edges <= window[-1])]
    spur, spur_at = measure.spur_dbc(edges, loop.FREF)
    power = loop.supply_power(run.wave, env.vdd, window[1], window[-1])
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
