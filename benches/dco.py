import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aaric import dco, ngspice, twin


def log(text):
    print(text, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"dco bench: {', '.join(missing)} not set")
    return {name[8:].lower(): os.environ[name] for name in names}


# CODE SWEEP

# Transients a sweep is cut into, one thread each. One alone took 29 minutes
# at the slow corner. Each holds 1.34 GB with the kit's models loaded, so they
# take the process's one whole-ring slot in turn (aaric/ngspice.py).
RUNS = 2
# Time steps a cycle of 750 MHz, where the logic's band and the loop at N = 15
# read the ring, within 1% of the transistor decks' step there. Against 100,
# at typical on 15 codes (by hand, 2026-12-23), 50 read every frequency 0.2 to
# 0.3% lower (every cell on 0.85% lower), coarse steps within 0.3 MHz, the
# fine span within 0.1 MHz and Kdp 1% lower, in 132 s of ngspice against 247.
# Every cell on gets only 30, 22 and 16 steps a cycle at ss, tt and ff, and
# its figure reads low: 0.83% at ss_125C_1v71, where its row is tightest,
# against a converged run of the same deck (doc/loop_model.rst, Time step).
STEPS = dco.STEPS
COMPARED_AT = 750e6


def log_table(codes, table, power):
    for code in codes:
        log(f"  coarse {code.coarse:3d} fine {code.fine:2d} vp {code.vp:+.2f} V: "
            f"{table[code] / 1e6:8.2f} MHz {power[code] * 1e3:6.2f} mW")


def code_sweep(env):
    vdd, temp = float(env["vdd"]), float(env["temp"])
    prior = dco.prior_for(env["process"], vdd, temp)
    started = time.monotonic()

    # First sweep and band plan
    try:
        first = dco.sweep(env["header"], env["netlist"], Path(env["dir"]) / "first", vdd, dco.first_codes(),
                          guess=prior.frequency, runs=RUNS, steps_per_cycle=STEPS, compared_at=COMPARED_AT)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"first sweep failed: {error}")
    log(f"first sweep: {time.monotonic() - started:.1f} s ({first.seconds:.1f} s in ngspice over "
        f"{len(first.decks)} runs side by side)")
    table = dict(zip(first.codes, first.frequency))
    power = dict(zip(first.codes, first.power))
    log_table(first.codes, table, power)
    try:
        curve = dco.plan_curve(list(table.items()))
        codes, window, centre = dco.plan_codes(curve)
    except ValueError as error:
        sys.exit(f"no band window can be planned: {error}")
    log(f"planned curve: Tmax {curve.model.tmax * 1e9:.4f} ns, beta {curve.model.beta:.4f}, "
        f"Q {curve.model.q:.1f}, scaled by {min(curve.scale):.3f} to {max(curve.scale):.3f} between codes")
    log(f"corner {env['corner']}: {len(codes)} codes, band window {window[0]} to {window[-1]}, "
        f"fine row and VP steps at {centre}")

    # Code sweep
    # Codes of the first sweep outside the window are not run again, except
    # every cell on, which settles the ring ahead of the full fine row.
    again = [code for code in codes
             if code not in table or code.coarse in window or code.coarse == dco.COARSE_CELLS]
    swept = time.monotonic()
    result = dco.sweep(env["header"], env["netlist"], env["dir"], vdd, again, guess=curve.frequency, runs=RUNS,
                       steps_per_cycle=STEPS, compared_at=COMPARED_AT)
    log(f"run time: {time.monotonic() - swept:.1f} s ({result.seconds:.1f} s in ngspice over "
        f"{len(result.decks)} runs side by side), {time.monotonic() - started:.1f} s with the first sweep")

    table.update(zip(result.codes, result.frequency))
    power.update(zip(result.codes, result.power))
    order = codes + [code for code in first.codes if code not in codes]
    log_table(order, table, power)
    rows = ["coarse,fine,vp_offset_v,frequency_mhz,power_mw"]
    for code in order:
        rows.append(f"{code.coarse},{code.fine},{code.vp:.3f},{table[code] / 1e6:.4f},{power[code] * 1e3:.4f}")
    (Path(env["dir"]) / "dco_table.csv").write_text("\n".join(rows) + "\n")

    # Band window must bracket 475 to 790 MHz
    low, high = table[dco.Code(window[0])], table[dco.Code(window[-1])]
    if low > dco.BAND_LOW and window[0] != 0:
        sys.exit(f"band window starts at {low / 1e6:.1f} MHz, above 475 MHz: the planned curve is off")
    if high < dco.BAND_HIGH and window[-1] != dco.COARSE_CELLS:
        sys.exit(f"band window ends at {high / 1e6:.1f} MHz, below 790 MHz: the planned curve is off")
    largest, at = dco.largest_step(table, window)
    log(f"largest coarse step {largest / 1e6:.2f} MHz, from code {at} to {at + 1}")

    # Fine row and proportional gain
    span = table[dco.Code(centre, dco.FINE_CELLS)] - table[dco.Code(centre)]
    model = dco.fit(list(table.items()))
    log(f"fit: Tmax {model.tmax * 1e9:.4f} ns, beta {model.beta:.4f}, Q {model.q:.1f}, "
        f"beta_fine {model.beta_fine:.4f}, Kdp {model.kdp / 1e9:.3f} GHz/V at coarse {centre}")

    in_band = [k for k in window if dco.BAND_LOW <= table[dco.Code(k)] <= dco.BAND_HIGH] or window
    nearest = min(in_band, key=lambda k: abs(table[dco.Code(k)] - 750e6))
    log(f"power at coarse {nearest} ({table[dco.Code(nearest)] / 1e6:.1f} MHz)")
    if nearest != centre:
        log(f"note: fine row and Kdp were taken at coarse {centre} "
            f"({table[dco.Code(centre)] / 1e6:.1f} MHz), not at the nearest code to 750 MHz")

    print(f"f_min_mhz = {table[dco.Code(0)] / 1e6:.2f}")
    print(f"f_max_mhz = {table[dco.Code(dco.COARSE_CELLS, dco.FINE_CELLS)] / 1e6:.2f}")
    print(f"fine_span_ratio = {span / largest:.3f}")
    print(f"coarse_step_mhz = {largest / 1e6:.3f}")
    print(f"kdp_ghz_per_v = {model.kdp / 1e9:.4f}")
    print(f"power_mw = {power[dco.Code(nearest)] * 1e3:.3f}")

    committed_constants(env)


# COMMITTED CONSTANTS

def committed_constants(env):
    """The logic's DCO package and the twin's fit of this corner against this sweep.

    The table is read back as make dco-params reads it, and each quantity is
    computed by aaric/twin.py's own functions. The package holds typical
    values only, so ss and ff compare the twin's fit of their corner alone.
    A run at any other corner, or at a fitted corner's name with another
    supply or temperature, has nothing committed to compare and prints no
    figure, so its row fails where it is asked.
    """
    corner = env["corner"]
    if not twin.fitted_at(corner, env["process"], float(env["vdd"]), float(env["temp"])):
        log(f"DCO constants not compared: no committed fit of {corner} at {env['vdd']} V and {env['temp']} C")
        return
    try:
        table = twin.read_table(Path(env["dir"]) / "dco_table.csv")
        found = twin.departures(table, corner, twin.read_package(), twin.read_corners())
    except (OSError, ValueError) as error:
        sys.exit(f"DCO constants can't be compared: {error}")
    log(f"committed DCO constants against this sweep ({twin.PACKAGE.name} at {twin.TYPICAL} only, "
        f"{twin.CORNER_FITS.name} at {corner}):")
    for departure in found:
        if departure.relative:
            change = f"{100 * departure.difference:+.2f}% of {100 * departure.tolerance:g}%"
        else:
            change = f"{departure.difference:+.3f} of {departure.tolerance:g}"
        log(f"  {departure.name}: {departure.measured:.6g} against {departure.committed:.6g} committed, "
            f"{change}, {departure.share:.2f} of the tolerance")
    worst = twin.worst(found)
    log(f"worst: {worst.name}, {worst.share:.2f} of its tolerance")
    print(f"constants_share = {worst.share:.3f}")


# SIZING RUNS

MAIN_CHAIN = """\
.subckt dco_main_chain OUT VDD VSS
xinv1 OUT stage1 VDD VSS dco_inv
xinv2 stage1 stage2 VDD VSS dco_inv
xinv3 stage2 stage3 VDD VSS dco_inv
xinv4 stage3 stage4 VDD VSS dco_inv
xinv5 stage4 OUT VDD VSS dco_inv
{wires}
.ends dco_main_chain
"""


def wire_lines():
    return [line for line in dco.CORE.read_text().splitlines() if line.startswith("xwire")]


def bare_core(folder):
    """Copy of dco_core without its wire estimates."""
    text = "\n".join(line for line in dco.CORE.read_text().splitlines() if not line.startswith("xwire"))
    text = text.replace(".include dco_row.spice", f".include {dco.CORE.parent / 'dco_row.spice'}")
    path = Path(folder) / "dco_core_bare.spice"
    path.write_text(text + "\n")
    return path


def main_chain_deck(folder, header, netlist, vdd, periods=12):
    path = Path(folder) / "main_chain.sp"
    core = Path(folder) / "main_chain.spice"
    core.write_text(MAIN_CHAIN.format(wires="\n".join(wire_lines())))
    step = 2e-12
    path.write_text("\n".join([
        "* main chain alone",
        f".include {header}",
        f".include {netlist}",
        f".include {core}",
        ".option method=trap",
        f"vdd vdd 0 {vdd}",
        f"vbuffer vbuffer 0 {vdd}",
        "xchain out vdd 0 dco_main_chain",
        "xbufp out_b out vbuffer vbuffer sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1",
        "xbufn out_b out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1",
        f".ic v(xchain.stage1)=0 v(xchain.stage2)={vdd} v(xchain.stage3)=0 v(xchain.stage4)={vdd}",
        f".tran {step:g} {periods * 1.2e-9:g} 0 {step:g}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran first when v(out)={vdd / 2} rise=4",
        f"meas tran last when v(out)={vdd / 2} rise={periods - 2}",
        f"echo main chain period $&last $&first {periods - 6}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n")
    return path


def device_count(netlist):
    text = Path(netlist).read_text().lower()
    cells = {}
    for name, body in re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.S | re.M):
        cells[name] = sum(1 for line in body.splitlines() if line.startswith("x"))
    per_row = dco.STAGES * cells["dco_tristate"]
    return (dco.ROWS * per_row + dco.FINE_CELLS * cells["dco_fine"]
            + dco.STAGES * (cells["dco_prop"] + cells["dco_inv"]))


def sizing(env):
    folder = Path(env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["vdd"])
    prior = dco.prior_for(env["process"], vdd, float(env["temp"]))

    # Main chain alone
    deck = main_chain_deck(folder, env["header"], env["netlist"], vdd)
    text, _ = ngspice.run(deck)
    found = re.search(r"main chain period\s+(\S+)\s+(\S+)\s+(\d+)", text)
    if not found:
        sys.exit("main chain run failed; see main_chain.log")
    last, first, count = float(found[1]), float(found[2]), int(found[3])
    print(f"main_chain_mhz = {count / (last - first) / 1e6:.1f}")

    # Core without wire estimates
    codes = [dco.Code(0), dco.Code(dco.COARSE_CELLS, dco.FINE_CELLS)]
    result = dco.sweep(env["header"], env["netlist"], folder / "bare", vdd, codes,
                       guess=prior.frequency, core=bare_core(folder))
    print(f"f_min_bare_mhz = {result.frequency[0] / 1e6:.1f}")
    print(f"f_max_bare_mhz = {result.frequency[1] / 1e6:.1f}")

    # Proportional cells: linearity over 150 mV, and share from VP at ground
    centre = min(range(dco.COARSE_CELLS + 1), key=lambda k: abs(prior.frequency(dco.Code(k)) - 750e6))
    offsets = [-0.15, -0.075, 0.0, 0.075, 0.15, -vdd / 2]
    codes = [dco.Code(centre, 0, offset) for offset in offsets]
    result = dco.sweep(env["header"], env["netlist"], folder / "prop", vdd, codes,
                       guess=lambda code: prior.frequency(code) * (0.75 if code.vp < -0.5 else 1.0))
    f = dict(zip(offsets, result.frequency))
    for low, high in zip(offsets[:4], offsets[1:5]):
        log(f"Kdp from {low * 1e3:+.0f} to {high * 1e3:+.0f} mV: {(f[high] - f[low]) / (high - low) / 1e9:.3f} GHz/V")
    log(f"coarse {centre}: {f[0.0] / 1e6:.1f} MHz with VP at mid-rail, {f[-vdd / 2] / 1e6:.1f} MHz with VP at ground")
    print(f"prop_share = {1 - f[-vdd / 2] / f[0.0]:.3f}")

    # Model load and operating point near 750 MHz
    log(f"devices in dco_core: {device_count(env['netlist'])} MOSFETs and {len(wire_lines())} wire estimates")
    steps, length = 50, 0.1e-9
    segment = dco.Segment(dco.Code(centre), 750e6, 0.0, 0.0, length)
    deck = dco.write_deck(folder / f"period_{steps}_{length * 1e9:g}ns.sp", env["header"], env["netlist"],
                          vdd, [segment], steps_per_cycle=steps)
    _, seconds = ngspice.run(deck)
    log(f"{length * 1e9:g} ns at coarse {centre}, {steps} steps a DCO cycle: {seconds:.1f} s wall, one thread")


if __name__ == "__main__":
    settings = environment()
    if sys.argv[1:] == ["sizing"]:
        sizing(settings)
    elif sys.argv[1:]:
        sys.exit(f"usage: {sys.argv[0]} [sizing]")
    else:
        code_sweep(settings)
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
