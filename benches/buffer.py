import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aaric import dco, measure, ngspice  # noqa: E402

TARGET = 750e6
TOLERANCE = 3e6          # Hz, largest miss of TARGET that still counts as 750 MHz
STEPS_PER_CYCLE = 150
SETTLE_CYCLES = 6
# Against 24 cycles, 12 took the same codes and read the duty within 0.001 points, the
# power within 0.0001 mW and the ring frequency within 0.01 MHz (typical and ten mismatch
# samples at tt, 2026-12-23). The window holds three whole CK4 periods.
DUTY_CYCLES = 12
PERIOD_SPREAD = 0.01     # largest period deviation from the mean once settled
RUNS = 4

CLK_OUT_FARADS = 50e-15
DIV_WIRE_FARADS = 10e-15
CK4_WIRE_FARADS = 5e-15


class BenchFailed(Exception):
    pass


def log(text):
    print(text, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"buffer bench: {', '.join(missing)} not set")
    return {name[8:].lower(): os.environ[name] for name in names}


# DECK

def enable_lines(name, count, on):
    return [f"r{name}{k} {'enable_high' if k < on else '0'} {name}{k} {dco.ENABLE_OHMS:g}"
            for k in range(count)]


def write_deck(path, header, netlist, vdd, code):
    coarse, fine = code
    step = 1.0 / (STEPS_PER_CYCLE * TARGET)
    stop = (SETTLE_CYCLES + DUTY_CYCLES + 4) / TARGET
    ports = [f"fen{k}" for k in range(dco.FINE_CELLS)] + [f"cen{k}" for k in range(dco.COARSE_CELLS)]
    lines = [
        f"* buffer behind dco_core, coarse {coarse} fine {fine}",
        f".include {header}",
        f".include {netlist}",
        *dco.core_lines(netlist),
        f".include {ROOT / 'spice' / 'divider.spice'}",
        "",
        "* SUPPLIES",
        f"vdco_dd dco_dd 0 {vdd}",
        f"vbuf_dd buf_dd 0 {vdd}",
        f"vload_dd load_dd 0 {vdd}",
        f"venable enable_high 0 {vdd}",
        "",
        "* PROPORTIONAL INPUT",
        f"vvmid vmid 0 {vdd / 2}",
        f"rvp vmid vp {dco.VP_OHMS:g}",
        f"cvp vp 0 {dco.VP_FARADS:g}",
        "",
        "* ENABLES",
        *enable_lines("fen", dco.FINE_CELLS, fine),
        *enable_lines("cen", dco.COARSE_CELLS, coarse),
        "",
        "* RING",
        "xdco ring vp dco_dd 0",
        *["+ " + " ".join(ports[k:k + 10]) for k in range(0, len(ports), 10)],
        "+ dco_core",
        "",
        "* BUFFER",
        "xbuf ring clk buf_dd 0 buffer",
        "",
        "* CLK_OUT LOADS",
        f"cclk_out clk 0 {CLK_OUT_FARADS:g}",
        "xdiv clk div load_dd load_dd load_dd load_dd 0 divider",
        "xpfd_in div pfd_in load_dd 0 div_buf",
        "xflop_in div flop_in load_dd 0 div_buf",
        "xcount_in div count_in load_dd 0 div_buf",
        f"cdiv_wire div 0 {DIV_WIRE_FARADS:g}",
        "xpre clk ck4 load_dd 0 prescaler",
        "xsdm_in ck4 sdm_in load_dd 0 div_buf",
        "xfine_in ck4 fine_in load_dd 0 div_buf",
        f"cck4_wire ck4 0 {CK4_WIRE_FARADS:g}",
        "",
        "* The TSPC stages of the divider and prescaler float at DC, and the cold",
        "* operating point needs the shunt to converge.",
        ".option method=trap rshunt=1e12 klu",
        f".ic v(xdco.stage1)=0 v(xdco.stage2)={vdd} v(xdco.stage3)=0 v(xdco.stage4)={vdd}",
    ]
    lines += dco.deck_tail(step, stop, Path(path).with_suffix(".txt"), "v(ring) v(clk) v(ck4) i(vbuf_dd)")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# MEASUREMENT

def duty_between(time_axis, wave, level, first, last, period):
    """Duty from the rising edge at first to the one at last. The slice keeps a
    quarter period either side, because a slice that starts on an edge loses it."""
    keep = (time_axis >= first - period / 4) & (time_axis <= last + period / 4)
    return measure.duty_cycle(time_axis[keep], wave[keep], level)


def analyse(data, vdd):
    time_axis = data["time"]
    half = vdd / 2
    ring, clk, current = data["v(ring)"], data["v(clk)"], data["i(vbuf_dd)"]

    # Settled ring
    rises = measure.crossings(time_axis, ring, half)
    if rises.size < SETTLE_CYCLES + 3:
        raise BenchFailed(f"the ring made {rises.size} rising edges, {SETTLE_CYCLES + 3} needed")
    if rises.size < SETTLE_CYCLES + DUTY_CYCLES + 1:
        settled = rises[SETTLE_CYCLES:]
        return {"frequency": (settled.size - 1) / (settled[-1] - settled[0]), "duty": None}
    window = rises[SETTLE_CYCLES:SETTLE_CYCLES + DUTY_CYCLES + 1]
    periods = np.diff(window)
    spread = np.max(np.abs(periods / periods.mean() - 1.0))
    if spread > PERIOD_SPREAD:
        raise BenchFailed(f"ring periods spread {spread * 100:.2f}% in the duty window, "
                          f"so the ring has not settled")

    # Buffer output in the window
    clk_rises = measure.crossings(time_axis, clk, half)
    clk_rises = clk_rises[(clk_rises >= window[0]) & (clk_rises <= window[-1] + 0.5 * periods.mean())]
    if clk_rises.size < DUTY_CYCLES + 1:
        raise BenchFailed(f"the buffer output made {clk_rises.size} rising edges in the window, "
                          f"{DUTY_CYCLES + 1} needed")
    out_duty = duty_between(time_axis, clk, half, clk_rises[0], clk_rises[-1], periods.mean())

    # Ring tap
    ring_duty = duty_between(time_axis, ring, half, window[0], window[-1], periods.mean())

    # Buffer supply
    inside = (time_axis >= clk_rises[0]) & (time_axis <= clk_rises[-1])
    t = np.concatenate(([clk_rises[0]], time_axis[inside], [clk_rises[-1]]))
    i = np.interp(t, time_axis, current)
    power = -vdd * np.trapezoid(i, t) / (clk_rises[-1] - clk_rises[0])

    ck4_rises = measure.crossings(time_axis, data["v(ck4)"], half)
    ck4_count = np.count_nonzero((ck4_rises >= clk_rises[0]) & (ck4_rises <= clk_rises[-1]))

    return {
        "frequency": (window.size - 1) / (window[-1] - window[0]),
        "duty": out_duty,
        "ring_duty": ring_duty,
        "power": power,
        "cycles": clk_rises.size - 1,
        "spread": spread,
        "ck4_edges": ck4_count,
    }


# CODE NEAREST 750 MHZ

def model_for(env):
    prior = dco.prior_for(env["process"], float(env["vdd"]), float(env["temp"]))
    return dco.Fit(prior.tmax, prior.beta, dco.ROWS, prior.beta_fine, 0.0, dco.Code(0))


def nearest_code(model, target):
    coarse, word = dco.pick(model, target)
    return coarse, min(int(round(word)), dco.FINE_CELLS)


def retune(model, code, measured):
    """Code nearest the target once the model is scaled to the measured frequency.

    The fine code moves first. A new pick is made only when the fine row at
    this coarse code cannot reach, as under a supply or temperature far from
    the prior's corners.
    """
    scale = measured / model.frequency(*code)
    row = [scale * model.frequency(code[0], fine) for fine in range(dco.FINE_CELLS + 1)]
    if row[0] <= TARGET <= row[-1]:
        return code[0], min(range(dco.FINE_CELLS + 1), key=lambda fine: abs(row[fine] - TARGET))
    return nearest_code(model, TARGET / scale)


def simulate(env, code, index):
    folder = Path(env["dir"])
    deck = write_deck(folder / f"buffer_{index}.sp", env["header"], env["netlist"], float(env["vdd"]), code)
    output = deck.with_suffix(".txt")
    output.unlink(missing_ok=True)
    # The kit's models read differently without signoff's start-up settings,
    # which ngspice takes from the run folder.
    (folder / ".spiceinit").write_text(ngspice.START_FILE)
    run, seconds = ngspice.batch(deck, cwd=folder, capture_output=True, text=True)
    deck.with_suffix(".log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not output.exists():
        raise BenchFailed(f"ngspice failed on {deck.name} (exit {run.returncode}); see {deck.with_suffix('.log').name}")
    result = analyse(measure.read_wrdata(output), float(env["vdd"]))
    result["seconds"] = seconds
    return result


def main():
    env = environment()
    Path(env["dir"]).mkdir(parents=True, exist_ok=True)
    model = model_for(env)
    code = nearest_code(model, TARGET)
    runs = {}

    for index in range(1, RUNS + 1):
        result = simulate(env, code, index)
        if result["duty"] is None:
            log(f"run {index}: coarse {code[0]} fine {code[1]}, ring at {result['frequency'] / 1e6:.2f} MHz, "
                f"too slow for the duty window, {result['seconds']:.1f} s in ngspice")
            code = retune(model, code, result["frequency"])
            continue
        runs[code] = result
        log(f"run {index}: coarse {code[0]} fine {code[1]}, ring at {result['frequency'] / 1e6:.2f} MHz, "
            f"buffer duty {result['duty']:.2f}% over {result['cycles']} cycles, "
            f"ring duty {result['ring_duty']:.2f}%, period spread {result['spread'] * 100:.2f}%, "
            f"{result['ck4_edges']} ck4 edges, {result['seconds']:.1f} s in ngspice")
        # A run within the tolerance is taken as it is: another code costs a
        # run and moves the duty by a few hundredths of a percent.
        if abs(result["frequency"] - TARGET) <= TOLERANCE:
            break
        following = retune(model, code, result["frequency"])
        if following == code or following in runs:
            break
        code = following

    if not runs:
        raise BenchFailed(f"no run in {RUNS} came near enough to 750 MHz for the duty window")
    code, best = min(runs.items(), key=lambda item: abs(item[1]["frequency"] - TARGET))
    miss = best["frequency"] - TARGET
    if abs(miss) > TOLERANCE:
        raise BenchFailed(f"the nearest code (coarse {code[0]} fine {code[1]}) runs {miss / 1e6:+.2f} MHz "
                          f"from 750 MHz, beyond {TOLERANCE / 1e6:g} MHz")
    log(f"taken: coarse {code[0]} fine {code[1]}, {miss / 1e6:+.2f} MHz from 750 MHz")

    print(f"duty_pct = {best['duty']:.3f}")
    print(f"power_mw = {best['power'] * 1e3:.4f}")
    print(f"freq_mhz = {best['frequency'] / 1e6:.2f}")
    print(f"ring_duty_pct = {best['ring_duty']:.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (BenchFailed, ValueError) as error:
        sys.exit(f"buffer bench: {error}")
