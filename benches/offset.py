import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aaric.detector_offset import (decision_delay, edge_skews, flip_point, levels_at,  # noqa: E402
                                   window_integrals, zero_crossing)
from aaric import ngspice  # noqa: E402
from aaric.measure import read_wrdata  # noqa: E402

PERIOD = 20e-9
FIRST_EDGE = 10e-9
LEAD_CYCLES = 4
SOURCE_EDGE = 100e-12
WINDOW_BEFORE = 3e-9
COARSE = np.arange(-160, 161, 20) * 1e-12
FINE_STEP = 1e-12
TRIMS = (0, 15)

DECK = """detector zero offset, trim {trim}
* skew = DIV edge minus REF edge at the pins, positive when REF leads
* offset_ps = skew of zero net pump charge minus skew at which the flop decision flips
.include {header}
.include {netlist}

.subckt offset_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends

* drivers stand for the reference buffer tree and the last divider cell
vdd vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {first} {edge} {edge} {high} {period})
vdiv div_source 0 pwl({div_pwl})
rref ref_source ref_drive 100
rdiv div_source div_drive 100
xref_driver ref_drive REF vdd 0 offset_driver
xdiv_driver div_drive DIV vdd 0 offset_driver

xpfd REF DIV UP UPB DN DNB vdd 0 pfd
xcp UP UPB DN DNB T0 T1 T2 T3 EN HOLD IBIAS VP VMID vdd 0 chargepump
xbias EN VMID IBIAS vdd 0 bias
xbbpd REF DIV EARLY vdd 0 bbpd
* load estimates: five proportional-cell gates of the DCO, one logic input
cgates VP 0 12f
clogic EARLY 0 3f

ven EN 0 {{vdd}}
vhold HOLD 0 0
{trim_sources}
* The DC solution can put VP and VMID far outside the rails, so both start at mid-rail.
.ic v(VP)={{vdd/2}} v(VMID)={{vdd/2}}

.option method=trap trtol=1 reltol=1e-4
.tran 100p {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(REF) v(DIV) v(VP) v(VMID) v(EARLY)
.endc
.end
"""


def div_pwl(skews, vdd):
    points = [(0.0, 0.0)]
    for k, skew in enumerate(skews):
        rise = FIRST_EDGE + k * PERIOD + skew
        points += [(rise, 0.0), (rise + SOURCE_EDGE, vdd),
                   (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + SOURCE_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck_text(trim, schedule, env, data):
    vdd = float(env["SIGNOFF_VDD"])
    trim_sources = "\n".join(f"vt{bit} T{bit} 0 {{vdd*{(trim >> bit) & 1}}}" for bit in range(4))
    return DECK.format(trim=trim, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                       first=FIRST_EDGE, edge=SOURCE_EDGE, high=PERIOD / 2 - SOURCE_EDGE,
                       period=PERIOD, div_pwl=div_pwl(schedule, vdd), trim_sources=trim_sources,
                       stop=FIRST_EDGE + len(schedule) * PERIOD, data=data)


def simulate(name, trim, skews, env):
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    schedule = [0.0] * LEAD_CYCLES + list(skews)
    data = work / f"{name}.txt"
    path = work / f"{name}.sp"
    path.write_text(deck_text(trim, schedule, env, data))
    data.unlink(missing_ok=True)
    ngspice.run(path)
    if not data.exists():
        raise RuntimeError(f"ngspice wrote no {data.name}, see {path.with_suffix('.log')}")

    wave = read_wrdata(data, columns=["v(ref)", "v(div)", "v(vp)", "v(vmid)", "v(early)"])
    t = wave["time"]
    edges = FIRST_EDGE + PERIOD * np.arange(LEAD_CYCLES, len(schedule))
    skew = edge_skews(t, wave["v(ref)"], wave["v(div)"], vdd / 2, edges)
    # VP returns to VMID within each cycle, so the integral of their difference is R times the net charge
    charge = window_integrals(t, wave["v(vp)"] - wave["v(vmid)"], edges - WINDOW_BEFORE, PERIOD)
    early = levels_at(t, wave["v(early)"], edges + PERIOD / 2, vdd / 2)
    return {"t": t, "wave": wave, "edges": edges, "skew": skew, "charge": charge, "early": early}


def main():
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    report = []

    # COARSE SWEEPS
    zeros = {}
    coarse = {}
    for trim in TRIMS:
        run = simulate(f"coarse_trim{trim}", trim, COARSE, env)
        coarse[trim] = run
        zeros[trim] = zero_crossing(run["skew"], run["charge"])
        for s, q, e in zip(run["skew"], run["charge"], run["early"]):
            report.append(f"trim {trim:2d}  skew {s * 1e12:8.2f} ps  R*charge {q:.4e} V*s  early {int(e)}")

    # FINE FLOP SWEEP
    center = flip_point(coarse[TRIMS[0]]["skew"], coarse[TRIMS[0]]["early"])
    fine_skews = center + np.arange(-12, 12.5) * FINE_STEP
    fine = simulate("fine_flop", TRIMS[0], fine_skews, env)
    flip = flip_point(fine["skew"], fine["early"])
    order = np.argsort(fine["skew"])
    first_late = order[np.flatnonzero(~fine["early"][order])[0]]
    resolve = decision_delay(fine["t"], fine["wave"]["v(ref)"], fine["wave"]["v(early)"], vdd / 2,
                             fine["edges"][first_late])
    for s, e in zip(fine["skew"], fine["early"]):
        report.append(f"fine     skew {s * 1e12:8.2f} ps  early {int(e)}")
    (work / "offset_cycles.txt").write_text("\n".join(report) + "\n")

    # FIGURES
    for trim in TRIMS:
        print(f"pump_zero_trim{trim}_ps = {zeros[trim] * 1e12:.2f}")
    print(f"flop_flip_ps = {flip * 1e12:.2f}")
    print(f"flop_resolve_ps = {resolve * 1e12:.1f}")
    for trim in TRIMS:
        print(f"offset_ps = {(zeros[trim] - flip) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
