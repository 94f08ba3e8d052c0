#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aaric import cosim, measure  # noqa: E402

FREF = 50e6
DELAY = 300e-12     # d_cosim output delay


def arguments():
    parser = argparse.ArgumentParser(description="Behavioural AARIC loop with the logic in d_cosim.")
    parser.add_argument("--us", type=float, default=4.0, help="simulated time in microseconds")
    parser.add_argument("--ndiv", type=int, default=int(os.environ.get("SIGNOFF_NDIV", 15)))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    parser.add_argument("--offset-ps", type=float, default=400.0,
                        help="divided edge after the reference edge when the pump starts")
    parser.add_argument("--fine-offset", type=float, default=1.0,
                        help="fine LSB added to the preset word, to leave a frequency error")
    parser.add_argument("--tmax", type=float, default=1 / 420e6)
    parser.add_argument("--beta", type=float, default=0.11)
    parser.add_argument("--beta-fine", type=float, default=None, help="default beta / 4")
    parser.add_argument("--kdp", type=float, default=0.45e9, help="Hz/V")
    parser.add_argument("--cells", type=int, default=210, help="matrix cells, 5 Q")
    parser.add_argument("--icp", type=float, default=100e-6)
    parser.add_argument("--rz", type=float, default=3.5e3)
    parser.add_argument("--cr", type=float, default=0.5e-12)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "model" / "loop")))
    return parser.parse_args()


def write_deck(args, folder, vvp, osdi, preset, phase0):
    coarse, fine = preset
    beta_fine = args.beta / 4 if args.beta_fine is None else args.beta_fine
    plusargs = {"coarse": coarse, "fine": f"{fine:.6f}", "gear": 0, "ndiv": args.ndiv, "trim": 8}
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    step = 1 / (args.ndiv * FREF * 50)
    deck = [
        f"AARIC behavioural loop, N = {args.ndiv}",
        f".include {header}" if header else f".param vdd={args.vdd}",
        f".include {netlist}" if netlist else "",
        f".include {ROOT / 'model' / 'pfd_pump.spice'}",
        "",
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        "vmid vmid_s 0 {vdd/2}",
        "rmid vmid_s vmid 10",
        "",
        "* REFERENCE AND RESET",
        "vref ref_s 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)",
        "rref ref_s ref 50",
        "cref ref 0 20f",
        "vrst rst_s 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 2n 0 2.05n {vdd})",
        "rrst rst_s rst_n 1k",
        "crst rst_n 0 5f",
        "",
        cosim.logic_deck(vvp, args.cells, plusargs, clock_to_output=DELAY),
        "* DCO",
        "ndco n1 n2 n3 n4 n5 m1 m2 m3 m4 m5 vp vmid out div ck4_dco ph dco",
        f".model dco dco tmax={args.tmax:.6g} beta={args.beta:g} beta_fine={beta_fine:g} "
        f"kdp={args.kdp:g} ndiv={args.ndiv} vdd={{vdd}} phase0={phase0:.6f}",
        "cout out 0 50f",
        "cdiv div 0 20f",
        "rck4 ck4_dco ck4 200",
        "cck4 ck4 0 10f",
        "cvp vp 0 10f",
        "",
        "* PFD, PUMP AND FLOP",
        f"xpump ref div cp_en vp_hold early_s vp vmid vdd 0 pfd_pump icp={args.icp:g} "
        f"rz={args.rz:g} cr={args.cr:g}",
        "rearly early_s early 1k",
        "cearly early 0 5f",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        "option method=trap",
        f"tran {step:.4g} {args.us * 1e-6:.4g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder / 'loop.txt'} v(ref) v(div) v(out) v(vp) v(cp_en)",
        f"eprvcd d_gear d_clamped d_fw15 d_fw14 d_fw13 d_fw12 d_fw11 d_fw10 d_fw9 d_fw8 "
        f"d_fw7 d_fw6 d_fw5 d_fw4 d_fw3 d_fw2 d_fw1 d_fw0 > {folder / 'logic.vcd'}",
        ".endc",
        ".end",
    ]
    path = folder / "loop.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def main():
    args = arguments()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    beta_fine = args.beta / 4 if args.beta_fine is None else args.beta_fine

    # PRESET
    target = args.ndiv * FREF
    coarse, fine = cosim.preset_for(target, args.tmax, args.beta, beta_fine, args.cells)
    fine += args.fine_offset
    start = cosim.mean_frequency(coarse, fine, args.tmax, args.beta, beta_fine)

    # cp_en rises just after the second reference edge, so the pump first acts
    # at the third (50 ns) and the divided edge is placed offset_ps after it.
    # Before that the DCO runs all-off until d_cosim first drives the enables,
    # then at the integer preset until the modulator takes the word launched at
    # 30 ns, two to three fout/4 cycles later.
    whole = cosim.code_frequency(coarse, int(fine), args.tmax, args.beta, beta_fine)
    word_at = 30e-9 + 2.5 * 4 / start + DELAY
    edge = 50e-9 + 50e-12 + args.offset_ps * 1e-12
    phase = DELAY / args.tmax + whole * (word_at - DELAY) + start * (edge - word_at)
    phase0 = -phase % args.ndiv

    vvp = cosim.build_logic(folder)
    osdi = cosim.build_dco(folder)
    deck = write_deck(args, folder, vvp.name, osdi, (coarse, fine), phase0)

    wall = time.time()
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    child = os.times()
    cpu = child.children_user + child.children_system
    wall = time.time() - wall
    failed = run.returncode != 0 or "error" in run.stderr.lower()
    if failed or not (folder / "loop.txt").exists():
        print(f"ngspice failed ({run.returncode}), see {folder / 'ngspice.log'}")
        return 1
    if "unable to open" in (run.stdout + run.stderr).lower():
        print(f"d_cosim could not load the logic, see {folder / 'ngspice.log'}")
        return 1

    # MEASURE
    wave = measure.read_wrdata(folder / "loop.txt")
    t = wave["time"]
    level = args.vdd / 2
    ref_edges = measure.crossings(t, wave["v(ref)"], level)
    div_edges = measure.crossings(t, wave["v(div)"], level)
    dco_edges = measure.crossings(t, wave["v(out)"], level)
    enabled = measure.crossings(t, wave["v(cp_en)"], level)
    if enabled.size == 0:
        print("the pump was never enabled")
        return 1
    errors = measure.phase_errors(ref_edges, div_edges)
    first = int(np.searchsorted(ref_edges, enabled[0]))
    start_error = errors[first]
    locked = measure.locked_cycles(ref_edges, div_edges, dco_edges, args.ndiv)
    static = measure.static_error(ref_edges, div_edges, last=20)

    logic = cosim.read_fine_word(folder / "logic.vcd")
    geared = [at for at, gear, _ in logic if gear]
    final_word = logic[-1][2] if logic else float("nan")

    print(f"preset coarse {coarse}, fine {fine:.4f}, {start / 1e6:.3f} MHz against {target / 1e6:.1f} MHz")
    print(f"gear changed at {geared[0] * 1e6:.3f} us" if geared else "gear never changed")
    print(f"final fine word {final_word:.4f}")
    print(f"ran {args.us:g} us in {cpu:.1f} s of CPU ({wall:.1f} s wall), "
          f"{cpu / args.us:.1f} s per simulated us")
    print(f"locked_cycles = {locked}")
    print(f"start_error_ps = {start_error * 1e12:.1f}")
    print(f"static_error_ps = {static * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
