"""Logic bench: aaric_logic closed around the event-driven twin of the loop, in Icarus.

Every case is one vvp run of tb/logic_tb.sv with the corner's period equation from
tests/cases/logic/dco_corners.csv; the reset test is tb/reset_tb.sv. The bench
prints each case's checks and lock time, lists the cases that fail, and prints
failures, cases and reset_unknowns for the logic rows, with the peak of the
ring's frequency (code and VP together) and of fout/4 at each corner.
"""
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aaric import dco, ngspice  # noqa: E402

CORNERS = ROOT / "tests" / "cases" / "logic" / "dco_corners.csv"
WORKERS = 2
FILES = ROOT / "rtl" / "aaric_logic.f"
REFERENCE = 50e6

# Highest input frequency that the divider and prescaler rows are run to, by corner
# (the rows' own statement, at 1.71, 1.8 and 1.89 V).
CEILING_MHZ = {"ss_125C_1v71": 1200.0, "tt_027C_1v80": 1600.0, "ff_n40C_1v89": 2000.0}

# Three starting phases: the first reference edge's offset in ps, and the ring cycles
# that the divider has counted at time 0, as a fraction of N.
PHASES = [(0.0, 0.0), (6700.0, 1 / 3), (13300.0, 2 / 3)]


def log(text):
    print(text, flush=True)


def read_corners():
    rows = [line for line in CORNERS.read_text().splitlines() if line and not line.startswith("#")]
    corners = {}
    for row in csv.DictReader(rows):
        corners[row["corner"]] = dco.Fit(float(row["tmax_s"]), float(row["beta"]), 0.0,
                                         float(row["beta_fine"]), float(row["kdp_hz_per_v"]), dco.Code(0))
    if set(corners) != set(CEILING_MHZ):
        raise SystemExit(f"{CORNERS} holds {sorted(corners)}, not the three corners")
    return corners


def corner_args(model):
    return [f"+tmax={model.tmax:.6e}", f"+beta={model.beta:.6f}", f"+beta_fine={model.beta_fine:.6f}",
            f"+kdp={model.kdp:.6e}"]


def near_end(model, top):
    """The ratio and band, of N = 10 to 15, that put N x 50 MHz highest (top) or lowest
    in a fine row between its words 1 and 10, so that a drift reaches that end soonest."""
    best = None
    for ndiv in range(10, 16):
        target = ndiv * REFERENCE
        for coarse in range(dco.COARSE_CELLS):
            row = [model.frequency(coarse, j) for j in range(dco.FINE_CELLS + 1)]
            for j in range(1, dco.FINE_CELLS):
                if row[j] <= target < row[j + 1]:
                    word = j + (target - row[j]) / (row[j + 1] - row[j])
                    if best is None or (word > best[2] if top else word < best[2]):
                        best = (ndiv, coarse, word)
    if best is None:
        raise SystemExit("no ratio lies within a fine row")
    return best


def cases(corners):
    out = []
    for name, model in corners.items():
        base = corner_args(model) + [f"+ceiling={CEILING_MHZ[name]:.0f}"]
        short = name.split("_")[0]
        for ndiv in range(10, 16):
            for k, (offset, counted) in enumerate(PHASES):
                out.append((f"cold_{short}_n{ndiv}_p{k}", name,
                            base + ["+case=cold", f"+ndiv={ndiv}", f"+offset={offset:.0f}",
                                    f"+div_start={int(counted * ndiv)}"]))
        # The highest trim written while the bias settles, for the fout/4 peak at
        # the highest pump current that the registers allow.
        for ndiv in (10, 15):
            out.append((f"cold_trim15_{short}_n{ndiv}", name,
                        base + ["+case=cold", f"+ndiv={ndiv}", "+trim_all=15", "+offset=0", "+div_start=0"]))
        coarse, word = dco.pick(model, 15 * REFERENCE)
        out.append((f"preset_{short}_n15", name,
                    base + ["+case=preset", "+ndiv=15", f"+band={coarse}", f"+fine={word:.6f}"]))
        out.append((f"new_n_{short}", name, base + ["+case=new_n"]))
        out.append((f"restart_{short}", name, base + ["+case=restart", "+ndiv=15"]))
        out.append((f"lost_{short}", name, base + ["+case=lost", "+ndiv=15"]))
        for direction, label in ((1, "up"), (-1, "down")):
            ndiv, coarse, word = near_end(model, top=direction > 0)
            out.append((f"drift_{label}_{short}_n{ndiv}", name,
                        base + ["+case=drift", f"+direction={direction}", f"+ndiv={ndiv}", f"+band={coarse}",
                                f"+fine={word:.6f}"]))
    typical = corners["tt_027C_1v80"]
    base = corner_args(typical) + [f"+ceiling={CEILING_MHZ['tt_027C_1v80']:.0f}", "+ndiv=15"]
    # Every cell on below 750 MHz, and every cell off above it.
    out.append(("cal_fail_slow", "tt_027C_1v80", base + ["+case=cal", "+scale=3"]))
    out.append(("cal_fail_fast", "tt_027C_1v80", base + ["+case=cal", "+scale=0.3"]))
    out.append(("registers", "tt_027C_1v80", base + ["+case=registers"]))
    return out


def compile_bench(folder, top, bench_files):
    sources = [str(ROOT / line.strip()) for line in FILES.read_text().splitlines() if line.strip()]
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", top, "-o", str(image)] + sources + \
              [str(ROOT / f) for f in bench_files]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"iverilog failed on {top}:\n{result.stderr}")
    return image


def run_case(folder, image, case):
    name, corner, args = case
    result = subprocess.run(["vvp", "-n", str(image)] + args, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(["vvp -n", image.name] + args) + "\n" + text)
    checks = re.findall(r"^CHECK (PASS|FAIL) (.*)$", text, re.M)
    ended = re.search(r"^failures = (\d+)$", text, re.M)
    lock = [float(v) for v in re.findall(r"^lock_time_us = (-?[\d.]+)$", text, re.M)]
    peaks = {key: re.search(rf"^{key}_mhz = ([\d.]+)$", text, re.M) for key in ("highest", "highest_code", "ck4_peak")}
    return {
        "name": name, "corner": corner, "code": result.returncode, "checks": checks,
        "ended": ended is not None, "failed": sum(1 for verdict, _ in checks if verdict == "FAIL"),
        "lock": lock, **{key: float(found.group(1)) if found else None for key, found in peaks.items()},
        "notes": re.findall(r"^note: (.*)$", text, re.M),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    corners = read_corners()

    image = compile_bench(folder, "logic_tb", ["tb/pll_twin.sv", "tb/logic_tb.sv"])
    reset_image = compile_bench(folder, "reset_tb", ["tb/reset_tb.sv"])

    # Two cases at a time, the two cores that signoff gives a planted fault
    # when three run together.
    todo = cases(corners)
    log(f"{len(todo)} cases on {WORKERS} workers")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(folder, image, case), todo))

    failures = 0
    misses = []
    highest, highest_code, ck4_peak = {}, {}, {}
    worst_lock = 0.0
    unlocked = 0
    for r in results:
        # A case that crashed or stopped before its end counts as one failure more.
        broken = r["code"] != 0 or not r["ended"] or not r["checks"]
        failures += r["failed"] + (1 if broken else 0)
        locks = " ".join(f"{t:.2f}" for t in r["lock"])
        log(f"case {r['name']} ({r['corner']}): {'MISS' if r['failed'] or broken else 'pass'}, "
            f"{len(r['checks'])} checks, {r['failed']} failed"
            + (f", lock time {locks} us" if r["lock"] else ", no lock expected")
            + (f", highest {r['highest']:.1f} MHz (code alone {r['highest_code']:.1f}, fout/4 "
               f"{r['ck4_peak']:.1f})" if r["highest"] is not None else "")
            + (", did not run to its end" if broken else ""))
        for verdict, text in r["checks"]:
            if verdict == "FAIL":
                log(f"    FAIL {text}")
        for note in r["notes"]:
            log(f"    note: {note}")
        if r["failed"] or broken:
            misses.append(r["name"])
        # The calibration cases run a ring made faster or slower than any corner's.
        if r["highest"] is not None and not r["name"].startswith(("cal_", "registers")):
            for table, key in ((highest, "highest"), (highest_code, "highest_code"), (ck4_peak, "ck4_peak")):
                table[r["corner"]] = max(table.get(r["corner"], 0.0), r[key])
        for t in r["lock"]:
            if t < 0:
                unlocked += 1
            worst_lock = max(worst_lock, t)

    reset = subprocess.run(["vvp", "-n", str(reset_image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(reset.stdout + reset.stderr)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", reset.stdout, re.M)
    if reset.returncode != 0 or not unknowns:
        sys.exit(f"the reset test did not finish:\n{reset.stdout}{reset.stderr}")
    for line in reset.stdout.splitlines():
        if line.startswith("unknown"):
            log(f"reset test: {line}")

    log("highest frequency of the ring, code and VP together, by corner, against the divider and prescaler rows:")
    for corner in CEILING_MHZ:
        log(f"  {corner}: {highest.get(corner, float('nan')):.1f} MHz (code alone "
            f"{highest_code.get(corner, float('nan')):.1f}, shortest fout/4 period "
            f"{ck4_peak.get(corner, float('nan')):.1f} MHz; rows run to {CEILING_MHZ[corner]:.0f})")
    log(f"lock times over the cases that lock; {unlocked} case(s) meant to lock did not")
    log("listed misses: " + (", ".join(misses) if misses else "none"))
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    print(f"lock_time_us = {worst_lock:.3f}")
    for corner in CEILING_MHZ:
        print(f"highest_mhz_{corner.split('_')[0]} = {highest.get(corner, float('nan')):.1f}")
        print(f"ck4_peak_mhz_{corner.split('_')[0]} = {ck4_peak.get(corner, float('nan')):.1f}")
    print(f"reset_unknowns = {unknowns.group(1)}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
