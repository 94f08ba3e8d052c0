import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aaric.detector_offset import (decision_delay, edge_skews, levels_at,  # noqa: E402
                                   window_integrals, zero_crossing)
from aaric import blocks, ngspice  # noqa: E402
from aaric.measure import crossings, read_wrdata  # noqa: E402

PERIOD = 20e-9
FIRST_EDGE = 10e-9
LEAD_CYCLES = 4
SOURCE_EDGE = 100e-12
WINDOW_BEFORE = 3e-9
SKEWS = np.array([300, -300, 20, -20, 300, -300, -20, 20, -30, -10, 10, 30]) * 1e-12
TRIMS = (0, 8, 15)
FORCED = 10e-6
# The PFD model's releases are solved near zero skew at this trim, the middle
# of TRIMS, as the loop model solves them at the trim that it runs.
FIT_TRIM = blocks.NEAR_TRIM

# one detector slice for each swap, against the all-transistor slice
SLICES = {
    "cells": ("pfd", "chargepump", "bias", "bbpd"),
    "models": ("pfd_model", "pump_model", "bias_model", "bbpd_model"),
    "pfd_swap": ("pfd_model", "chargepump", "bias", None),
    "pump_swap": ("pfd", "pump_model", "bias", None),
    "bias_swap": ("pfd", "chargepump", "bias_model", None),
}
SIDES = ("cells", "models")
PROBES = ("filter", "hold")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DECK = """behavioural detector blocks against their transistor cells, trim {trim}
.include {header}
.include {netlist}
.include {models}

.subckt check_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends

* SOURCES
vdd vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {first} {edge} {edge} {high} {period})
vdiv div_source 0 pwl({div_pwl})
ven EN 0 {{vdd}}
vhold HOLD 0 0
{trim_sources}

{slices}
* FILTER AND HOLD RESISTANCE
* Pumps disabled, with VMID held by a source and a fixed current forced into VP.
vmid_probe vmid_probe 0 {{vdd/2}}
xbias_filter EN vmid_filter ibias_filter vdd 0 bias
xcp_filter 0 vdd 0 vdd 0 0 0 0 0 0 ibias_filter vp_filter_cells vmid_probe vdd 0 chargepump
xmodel_filter 0 vdd 0 vdd 0 0 0 0 0 0 ibias_filter_model vp_filter_models vmid_probe vdd 0 pump_model {pump_words}
xbias_hold EN vmid_hold ibias_hold vdd 0 bias
xcp_hold 0 vdd 0 vdd 0 0 0 0 0 vdd ibias_hold vp_hold_cells vmid_probe vdd 0 chargepump
xmodel_hold 0 vdd 0 vdd 0 0 0 0 0 vdd ibias_hold_model vp_hold_models vmid_probe vdd 0 pump_model {pump_words}
iforce_filter_cells 0 vp_filter_cells {forced}
iforce_filter_models 0 vp_filter_models {forced}
iforce_hold_cells 0 vp_hold_cells {forced}
iforce_hold_models 0 vp_hold_models {forced}

.ic {initial}
.option method=trap trtol=1 reltol=1e-4
.tran 100p {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
.endc
.end
"""

SLICE = """* {title}
rref_{name} ref_source ref_drive_{name} 100
rdiv_{name} div_source div_drive_{name} 100
xref_driver_{name} ref_drive_{name} ref_{name} vdd 0 check_driver
xdiv_driver_{name} div_drive_{name} div_{name} vdd 0 check_driver
xpfd_{name} ref_{name} div_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 {pfd}
xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} T0 T1 T2 T3 EN HOLD ibias_{name} vp_{name} vmid_{name}
+ vdd 0 {pump}
xbias_{name} EN vmid_{name} ibias_{name} vdd 0 {bias}
cgates_{name} vp_{name} 0 12f
cwire_{name} vmid_{name} 0 8f
"""

FLOP = """xbbpd_{name} ref_{name} div_{name} early_{name} vdd 0 {flop}
clogic_{name} early_{name} 0 3f
"""


def div_pwl(skews, vdd):
    points = [(0.0, 0.0)]
    for k, skew in enumerate(skews):
        rise = FIRST_EDGE + k * PERIOD + skew
        points += [(rise, 0.0), (rise + SOURCE_EDGE, vdd),
                   (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + SOURCE_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def with_settings(cell, settings):
    """The cell's name, followed by the corner's fitted parameters where it is a behavioural model."""
    words = settings.get(cell, "")
    return f"{cell} {words}".rstrip()


def slice_text(name, cells, settings):
    pfd, pump, bias, flop = cells
    title = ", ".join(cell for cell in cells if cell)
    text = SLICE.format(name=name, title=title.upper(), pfd=with_settings(pfd, settings),
                        pump=with_settings(pump, settings), bias=with_settings(bias, settings))
    if flop:
        text += FLOP.format(name=name, flop=with_settings(flop, settings))
    return text


def vector_names():
    names = []
    for name in SLICES:
        names += [f"ref_{name}", f"div_{name}", f"vp_{name}", f"vmid_{name}", f"upb_{name}", f"dn_{name}"]
    names += [f"early_{name}" for name in SIDES]
    names += [f"vp_{probe}_{side}" for probe in PROBES for side in SIDES] + ["vmid_probe"]
    return names


def fit(env):
    """The behavioural blocks' parameters fitted on the transistor cells at this corner, as the loop model's."""
    fitted = blocks.fit_cells(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path(env["SIGNOFF_DIR"]) / "fit",
                              float(env["SIGNOFF_VDD"]), log=print, bits=True, near_trims=(FIT_TRIM,))
    return {"pfd_model": fitted.pfd_parameters(FIT_TRIM), "pump_model": fitted.pump_parameters(),
            "bbpd_model": fitted.flop_parameters()}


def deck_text(trim, env, settings, data):
    vdd = float(env["SIGNOFF_VDD"])
    schedule = [0.0] * LEAD_CYCLES + list(SKEWS)
    trim_sources = "\n".join(f"vt{bit} T{bit} 0 {{vdd*{(trim >> bit) & 1}}}" for bit in range(4))
    # The DC solution can put VP and VMID of the transistor pump far outside the rails.
    initial = " ".join(f"v(vp_{s})={{vdd/2}} v(vmid_{s})={{vdd/2}}" for s in SLICES)
    return DECK.format(trim=trim, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                       models=ROOT / "model" / "blocks.spice", first=FIRST_EDGE, edge=SOURCE_EDGE,
                       high=PERIOD / 2 - SOURCE_EDGE, period=PERIOD, div_pwl=div_pwl(schedule, vdd),
                       trim_sources=trim_sources,
                       slices="\n".join(slice_text(s, cells, settings) for s, cells in SLICES.items()),
                       pump_words=settings["pump_model"],
                       forced=FORCED, initial=initial, stop=FIRST_EDGE + len(schedule) * PERIOD,
                       data=data, vectors=" ".join(f"v({n})" for n in vector_names()))


def simulate(trim, env, settings):
    work = Path(env["SIGNOFF_DIR"])
    name = f"trim{trim}"
    data = work / f"{name}.txt"
    names = vector_names()
    path = work / f"{name}.sp"
    path.write_text(deck_text(trim, env, settings, data))
    data.unlink(missing_ok=True)
    log = work / f"{name}.log"
    with open(log, "w") as out:
        result, _ = ngspice.batch(path.name, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed on {path}, see {log}")
    return read_wrdata(data, columns=[f"v({n})" for n in names])


def reset_pulse(t, upb, dn, level, near):
    """Overlap of UPB low and DN high at the zero-skew edge near the given time."""
    def first(edges):
        after = edges[(edges > near) & (edges < near + 2e-9)]
        if after.size == 0:
            raise ValueError(f"no UPB or DN edge within 2 ns of {near:.4g} s")
        return after[0]
    start = max(first(crossings(t, upb, level, rising=False)), first(crossings(t, dn, level)))
    stop = min(first(crossings(t, upb, level)), first(crossings(t, dn, level, rising=False)))
    return stop - start


def measure(wave, vdd):
    t = wave["time"]
    level = vdd / 2
    edges = FIRST_EDGE + PERIOD * np.arange(LEAD_CYCLES, LEAD_CYCLES + len(SKEWS))
    last_lead = FIRST_EDGE + PERIOD * (LEAD_CYCLES - 1)
    end = t[-1] - 1e-9
    resistance = {(probe, side): (np.interp(end, t, wave[f"v(vp_{probe}_{side})"])
                                  - np.interp(end, t, wave["v(vmid_probe)"])) / FORCED
                  for probe in PROBES for side in SIDES}
    result = {"resistance": resistance, "slices": {}}
    for name, cells in SLICES.items():
        ref, div = wave[f"v(ref_{name})"], wave[f"v(div_{name})"]
        skew = edge_skews(t, ref, div, level, edges)
        r = resistance["filter", "models" if cells[1].startswith("pump_model") else "cells"]
        area = window_integrals(t, wave[f"v(vp_{name})"] - wave[f"v(vmid_{name})"], edges - WINDOW_BEFORE, PERIOD)
        rest = np.mean(wave[f"v(vmid_{name})"][(t > last_lead - 5e-9) & (t < last_lead - 1e-9)])
        entry = {"skew": skew, "charge": area / r, "vmid_mv": (rest - level) * 1e3,
                 "reset": reset_pulse(t, wave[f"v(upb_{name})"], wave[f"v(dn_{name})"], level,
                                      last_lead)}
        if name in SIDES:
            early = wave[f"v(early_{name})"]
            entry["early"] = levels_at(t, early, edges + PERIOD / 2, level)
            entry["delay"] = {}
            for k in range(1, len(SKEWS)):
                if entry["early"][k] != entry["early"][k - 1] and abs(SKEWS[k]) == 300e-12:
                    key = "rise" if entry["early"][k] else "fall"
                    entry["delay"].setdefault(key, decision_delay(t, ref, early, level, edges[k]))
        result["slices"][name] = entry
    return result


def percent(model, reference):
    return 100 * (model - reference) / reference


def worst(values):
    values = np.asarray(values, dtype=float)
    return values[np.argmax(np.abs(values))]


def main():
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    (work / ".spiceinit").write_text(SPICEINIT)

    # SIMULATIONS
    settings = fit(env)
    for cell, words in settings.items():
        print(f"{cell} as fitted here: {words}")
    waves = {trim: simulate(trim, env, settings) for trim in TRIMS}
    runs = {trim: measure(waves[trim], vdd) for trim in TRIMS}

    # COMPARISONS
    large = np.abs(SKEWS) == 300e-12
    small = np.abs(SKEWS) == 20e-12
    # the last six cycles hold each skew within 30 ps once
    near = np.arange(len(SKEWS)) >= len(SKEWS) - 6
    for run in runs.values():
        for entry in run["slices"].values():
            entry["zero"] = zero_crossing(entry["skew"][near], entry["charge"][near])
            entry["gain"] = np.polyfit(entry["skew"][near], entry["charge"][near], 1)[0]
    swaps = [name for name in SLICES if name != "cells"]
    charge = {name: [] for name in swaps}
    zero = {name: [] for name in swaps}
    gain = {name: [] for name in swaps}
    vmid, agree, report = [], [], []
    for trim, run in runs.items():
        cells = run["slices"]["cells"]
        for name in swaps:
            other = run["slices"][name]
            charge[name] += list(percent(other["charge"][large], cells["charge"][large]))
            zero[name].append(other["zero"] - cells["zero"])
            gain[name].append(percent(other["gain"], cells["gain"]))
        vmid.append(run["slices"]["pump_swap"]["vmid_mv"] - cells["vmid_mv"])
        flop_cells = cells["early"]
        flop_models = run["slices"]["models"]["early"]
        agree.append(np.array_equal(flop_cells[small], flop_models[small]))
        for k, skew in enumerate(SKEWS):
            line = f"trim {trim:2d}  skew {skew * 1e12:6.0f} ps"
            for name, entry in run["slices"].items():
                line += f"  {name} {entry['charge'][k] * 1e15:8.3f} fC"
            line += f"  early {int(flop_cells[k])} {int(flop_models[k])}"
            report.append(line)
    for trim, run in runs.items():
        for name, entry in run["slices"].items():
            report.append(f"trim {trim:2d}  {name:9s}  zero {entry['zero'] * 1e12:6.2f} ps"
                          f"  gain {entry['gain'] * 1e6:6.1f} uA  vmid {entry['vmid_mv']:6.2f} mV"
                          f"  reset {entry['reset'] * 1e12:5.1f} ps")
    (work / "models_cycles.txt").write_text("\n".join(report) + "\n")

    resets = [percent(run["slices"]["models"]["reset"], run["slices"]["cells"]["reset"]) for run in runs.values()]
    delays = [run["slices"]["models"]["delay"][key] - run["slices"]["cells"]["delay"][key]
              for run in runs.values() for key in ("rise", "fall")]
    resistance = runs[TRIMS[0]]["resistance"]

    # FIGURES
    for name, label in (("pump_swap", "pump"), ("pfd_swap", "pfd"), ("bias_swap", "bias"), ("models", "chain")):
        print(f"{label}_charge_error_pct = {worst(charge[name]):.2f}")
    for name, label in (("pump_swap", "pump"), ("pfd_swap", "pfd"), ("models", "chain")):
        print(f"{label}_zero_error_ps = {worst(zero[name]) * 1e12:.2f}")
        print(f"{label}_gain_error_pct = {worst(gain[name]):.2f}")
    print(f"reset_error_pct = {worst(resets):.2f}")
    print(f"flop_agree = {int(all(agree))}")
    print(f"flop_delay_error_ps = {worst(delays) * 1e12:.1f}")
    print(f"vmid_error_mv = {worst(vmid):.3f}")
    for probe in PROBES:
        print(f"{probe}_error_pct = {percent(resistance[probe, 'models'], resistance[probe, 'cells']):.2f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"models check failed: {error}", file=sys.stderr)
        sys.exit(1)
