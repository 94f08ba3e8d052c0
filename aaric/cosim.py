import math
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / line.strip() for line in (ROOT / "rtl" / "aaric_logic.f").read_text().splitlines() if line.strip()]
RTL.append(ROOT / "model" / "cosim_top.sv")
DCO_VA = ROOT / "model" / "dco.va"

STAGES = 5
FINE_CELLS = 10
SLICES = 8          # coarse_en ports of cosim_top
SLICE_BITS = 32
CONTROL = ["cp_trim3", "cp_trim2", "cp_trim1", "cp_trim0", "p2", "p1", "p0",
           "cp_en", "vp_hold", "bias_en"]


# BUILD

def _run(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{what} failed ({result.returncode}):\n{result.stdout}{result.stderr}")


def build_logic(folder, presets, cells=255):
    """Compile cosim_top, the whole logic in manual mode, for d_cosim.

    presets holds coarse, fine (word in LSB), gear (1 starts at the lock gain),
    trim, ndiv and, optionally, hold (1 keeps the pump off and the word frozen),
    manual (0 starts from reset with the bias settle and band search), settle
    (reference cycles of bias settle), trims (the 32-bit trim table, which
    replaces trim in every band group), start (the fine cells on until the
    modulator takes its first word in a manual start, by default the word's
    integer part) and run_at (s; the clock burst of cosim_top that takes a
    manual start into its run phase before the first reference edge). They
    are reset values of the logic, so
    each set is its own image, compiled into folder as logic.vvp.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "logic.vvp"
    fine = round(float(presets["fine"]) * 256)
    if not 0 <= fine < 4096:
        raise ValueError(f"fine word {presets['fine']} outside 0 to 16")
    parameters = {
        "M": cells,
        "PRESET_COARSE": int(presets["coarse"]),
        "PRESET_FINE": fine,
        "START_LOCKED": int(bool(int(presets["gear"]))),
        "TRIM": int(presets["trim"]),
        "NDIV": int(presets["ndiv"]),
        "OPEN_LOOP": int(bool(int(presets.get("hold", 0)))),
        "MANUAL": int(bool(int(presets.get("manual", 1)))),
        "SETTLE": int(presets.get("settle", 0)),
    }
    if "trims" in presets:
        parameters["TRIMS"] = int(presets["trims"])
    if "start" in presets:
        if not 0 <= int(presets["start"]) < 16:
            raise ValueError(f"start fine cells {presets['start']} outside 0 to 15")
        parameters["START_WHOLE"] = int(presets["start"])
    if "run_at" in presets:
        run_at = round(float(presets["run_at"]) * 1e12)
        if not 0 < run_at < 1e6:
            raise ValueError(f"burst at {presets['run_at']} s: it must start within the first microsecond")
        parameters["RUN_AT"] = run_at
    flags = [f"-Pcosim_top.{name}={value}" for name, value in parameters.items()]
    _run(["iverilog", "-g2012", "-Wno-timescale", "-s", "cosim_top", *flags,
          "-o", str(target), *map(str, RTL)], "iverilog")
    return target


def build_dco(folder):
    """Compile the Verilog-A DCO for ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "dco.osdi"
    _run(["openvaf", "-o", str(target), str(DCO_VA)], "openvaf")
    return target


# PERIOD EQUATION

def stage_counts(code, cells_per_stage=None):
    """Cells on in each stage when code cells are filled row by row."""
    if code < 0:
        raise ValueError("code must not be negative")
    if cells_per_stage is not None and code > STAGES * cells_per_stage:
        raise ValueError(f"code {code} exceeds {STAGES * cells_per_stage} cells")
    return [code // STAGES + (1 if stage < code % STAGES else 0) for stage in range(STAGES)]


def code_frequency(coarse, fine, tmax, beta, beta_fine):
    """DCO frequency at whole coarse and fine codes, proportional input at mid-rail."""
    if not 0 <= fine <= FINE_CELLS:
        raise ValueError(f"fine code {fine} outside 0 to {FINE_CELLS}")
    delays = [1 / (1 + beta * n + beta_fine * m)
              for n, m in zip(stage_counts(coarse), stage_counts(fine))]
    return STAGES / (tmax * sum(delays))


def mean_frequency(coarse, fine_word, tmax, beta, beta_fine):
    """Mean DCO frequency for a fine word of 4.8 bits dithered by the modulator.

    The modulator spends the fraction of its time at the count above the integer
    part, and the phase follows the frequency, so the frequencies average.
    """
    whole = min(max(math.floor(fine_word), 0), FINE_CELLS)
    fraction = fine_word - whole if whole < FINE_CELLS else 0.0
    low = code_frequency(coarse, whole, tmax, beta, beta_fine)
    if fraction <= 0:
        return low
    high = code_frequency(coarse, min(whole + 1, FINE_CELLS), tmax, beta, beta_fine)
    return (1 - fraction) * low + fraction * high


def preset_for(target, tmax, beta, beta_fine, cells, centre=5.0):
    """Coarse code and fine word (a multiple of 1/256) that give target.

    The coarse code is the one that leaves the fine word nearest centre, so the
    integral path has room both ways.
    """
    best = None
    for coarse in range(cells + 1):
        low = mean_frequency(coarse, 0.0, tmax, beta, beta_fine)
        high = mean_frequency(coarse, float(FINE_CELLS), tmax, beta, beta_fine)
        if not low <= target <= high:
            continue
        lower, upper = 0.0, float(FINE_CELLS)
        for _ in range(40):
            middle = 0.5 * (lower + upper)
            if mean_frequency(coarse, middle, tmax, beta, beta_fine) < target:
                lower = middle
            else:
                upper = middle
        word = round(lower * 256) / 256
        if best is None or abs(word - centre) < abs(best[1] - centre):
            best = (coarse, word)
    if best is None:
        raise ValueError(f"{target / 1e6:.1f} MHz is outside the DCO range")
    return best


# DECK

def _nodes(prefix, indices):
    return " ".join(f"{prefix}{k}" for k in indices)


def logic_deck(vvp, cells, source_r=1e3, load_c=2e-15, bridge_delay=20e-12, edge=40e-12,
               clock_to_output=300e-12, counts=True):
    """ngspice lines for the co-simulated logic, its bridges and the enable lines.

    Analog nets used: ref, div, early, ck4, rst_n (in), and n1..n5, m1..m5 (count
    voltages, 1 V a cell), cp_en, vp_hold, bias_en (out). Every enable line is
    driven through source_r and loaded by load_c, as the ring's cells would load
    it. d_cosim delays every output by clock_to_output, which stands for the
    register and the line drivers (its own default is 1 ns). ngspice folds the
    case of the d_cosim arguments, so vvp is best given relative to the folder
    in which ngspice runs.
    """
    if not 0 < cells <= SLICES * SLICE_BITS:
        raise ValueError(f"cells must be 1 to {SLICES * SLICE_BITS}")
    slices = " ".join(_nodes("d_ce", range(SLICE_BITS * (s + 1) - 1, SLICE_BITS * s - 1, -1))
                      for s in range(SLICES))
    outputs = (f"{_nodes('d_fe', range(FINE_CELLS - 1, -1, -1))} {slices} "
               f"{_nodes('d_', CONTROL)} {_nodes('d_fw', range(15, -1, -1))} d_lock d_gear d_clamped")
    lines = [
        "* LOGIC",
        "alogic_in [ref div early ck4 rst_n] [d_ref d_div d_early d_ck4 d_rst_n] logic_in",
        f".model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={bridge_delay:g} fall_delay={bridge_delay:g}",
        f"alogic [d_ref d_div d_early d_ck4 d_rst_n] [{outputs}] logic",
        f'.model logic d_cosim simulation="ivlng" delay={clock_to_output:g} sim_args=["{vvp}"]',
        "",
        "* ENABLE LINES",
    ]
    lines_in = [f"d_fe{k}" for k in range(FINE_CELLS)] + [f"d_ce{k}" for k in range(cells)]
    lines_in += [f"d_{name}" for name in CONTROL] + ["d_lock"]
    lines_out = [name[2:] + "_s" for name in lines_in]
    # One bridge a line. A code model keeps a partial of every output against
    # every input and clears them all at each iteration, so bridges of 32 lines
    # took a fifth of the load time of a cold start's first 3 us, and 5% of a
    # whole cold start; one bridge of about 200 ports or more fails in ngspice
    # with a negative realloc. Split, a cold start wrote the same waveforms to
    # the last digit (by hand on 2026-12-25).
    for line_in, line_out in zip(lines_in, lines_out):
        lines.append(f"alogic_{line_out} [{line_in}] [{line_out}] logic_out")
    lines.append(f".model logic_out dac_bridge out_low=0 out_high={{vdd}} "
                 f"t_rise={edge:g} t_fall={edge:g}")
    for name in lines_out:
        net = name[:-2]
        lines.append(f"r{net} {name} {net} {source_r:g}")
        lines.append(f"c{net} {net} 0 {load_c:g}")
    if not counts:
        return "\n".join(lines) + "\n"
    lines += ["", "* STAGE COUNTS"]
    for stage in range(STAGES):
        coarse = [f"v(ce{k})" for k in range(stage, cells, STAGES)]
        fine = [f"v(fe{k})" for k in range(stage, FINE_CELLS, STAGES)]
        lines.append(f"bn{stage + 1} n{stage + 1} 0 v=({'+'.join(coarse)})/{{vdd}}")
        lines.append(f"bm{stage + 1} m{stage + 1} 0 v=({'+'.join(fine)})/{{vdd}}")
    return "\n".join(lines) + "\n"


# LOGIC TRACE

def read_fine_word(path):
    """Gear bit and fine word from the VCD that ngspice's eprvcd writes.

    The file must hold d_gear and d_fw15 to d_fw0. Returns (time, gear, word)
    at every change, with the word in fine LSB (NaN while a bit is unknown).
    """
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = Path(path).read_text()
    head, _, body = text.partition("$enddefinitions")
    if not body:
        raise ValueError(f"{path}: no $enddefinitions")

    scale = None
    codes = {}
    for declaration in head.split("$end"):
        fields = declaration.split()
        if fields and fields[0] == "$timescale":
            number = "".join(fields[1:])
            digits = number.rstrip("abcdefghijklmnopqrstuvwxyz")
            scale = float(digits) * units[number[len(digits):]]
        elif fields and fields[0] == "$var":
            codes[fields[3]] = fields[4]
    wanted = ["d_gear"] + [f"d_fw{k}" for k in range(15, -1, -1)]
    missing = [name for name in wanted if name not in codes.values()]
    if scale is None or missing:
        raise ValueError(f"{path}: no timescale or no {', '.join(missing)}")

    rows, state, now = [], {}, 0.0
    for token in body.split():
        if token.startswith("#"):
            if state:
                rows.append((now, dict(state)))
            now = int(token[1:]) * scale
        elif token[0] in "01xz" and token[1:] in codes:
            state[codes[token[1:]]] = token[0]
    if state:
        rows.append((now, dict(state)))

    result = []
    for at, values in rows:
        bits = "".join(values.get(name, "x") for name in wanted[1:])
        word = int(bits, 2) / 4096 if set(bits) <= {"0", "1"} else float("nan")
        result.append((at, values.get("d_gear") == "1", word))
    return result
