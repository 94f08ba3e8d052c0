"""Parameters of the logic bench's twin and of the logic's DCO package, from the dco bench's code sweeps.

    python3 -m aaric.twin RUN_FOLDER "RUN NAME"

RUN_FOLDER holds <corner>/dco_table.csv for the three corners, as the dco bench
leaves them under build/signoff/<run>/spec/dco/. The script writes two
generated files, each saying so in its first lines:

- tests/cases/logic/dco_corners.csv: the period equation fitted at each corner
  (Tmax, beta, beta_fine, Kdp), which the logic bench's twin runs on;
- rtl/aaric_dco_pkg.sv: the logic's reset values that come from the DCO at
  typical (cells, the band at 750 MHz, the step per code for the search's
  prediction, and the coarse step in fine cells of each band group).
"""
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aaric import dco

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
TYPICAL = "tt_027C_1v80"
GROUP_BITS = 3
CODE_BITS = 8
TARGET = 750e6


def read_table(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return [(dco.Code(int(r["coarse"]), int(r["fine"]), float(r["vp_offset_v"])),
             float(r["frequency_mhz"]) * 1e6) for r in rows]


def codes_per_step(table):
    """Codes for a relative rise of 1 over the all-off frequency, as the secant from
    code 0 to the measured code nearest 750 MHz: the search predicts with it."""
    coarse = {code.coarse: f for code, f in table if code.fine == 0 and code.vp == 0.0}
    band = min((k for k in coarse if k > 0), key=lambda k: abs(coarse[k] - TARGET))
    return band / (coarse[band] / coarse[0] - 1.0), band


def group_steps(model):
    """Mean coarse step of each band group over the mean fine cell at its middle code, in fine cells."""
    size = 2 ** (CODE_BITS - GROUP_BITS)
    steps = []
    for group in range(2 ** GROUP_BITS):
        low = group * size
        high = min(low + size, dco.COARSE_CELLS)
        code = (low + high) // 2
        step = (model.frequency(high) - model.frequency(low)) / (high - low)
        fine = (model.frequency(code, dco.FINE_CELLS) - model.frequency(code)) / dco.FINE_CELLS
        steps.append(step / fine)
    return steps


def group_fractions(model):
    """group_steps in 4.4 bits."""
    return [min(255, round(16 * step)) for step in group_steps(model)]


# COMMITTED CONSTANTS AGAINST A SWEEP

PACKAGE = ROOT / "rtl" / "aaric_dco_pkg.sv"
CORNER_FITS = ROOT / "tests" / "cases" / "logic" / "dco_corners.csv"
FIT_COLUMNS = ["corner", "tmax_s", "beta", "beta_fine", "kdp_hz_per_v"]

# Tolerances of the dco bench's check (design review, finding 41)
RELATIVE = 0.02    # codes a step, and the twin's Tmax, beta and Kdp
BAND_CODES = 2     # BAND_750
STEP_FINE = 1 / 16  # coarse step in fine cells, each band group
BETA_FINE = 0.05    # the twin's beta_fine, which the fine row's few codes fit more loosely

_CONSTANT = re.compile(r"^\s*localparam\b[^=]*?\b(\w+)\s*=\s*([^;]*);")
_CORNER = re.compile(r"(tt|ss|ff)_(n?)(\d+)C_(\d+)v(\d+)")


def read_package(path=PACKAGE):
    """BAND_750, CODES_PER_STEP in codes and STEP_IN_FINE in fine cells (group 0 first) from the
    logic's DCO package. Raises ValueError on a constant that is missing, repeated or garbled."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = _CONSTANT.match(line)
        if match:
            if match[1] in found:
                raise ValueError(f"{path}: {match[1]} is given twice")
            found[match[1]] = match[2].strip()

    def value(name, pattern, base):
        if name not in found:
            raise ValueError(f"{path}: no {name}")
        match = re.fullmatch(pattern, found[name])
        if not match:
            raise ValueError(f"{path}: {name} = {found[name]!r} is not of the generated form")
        return int(match[1], base)

    band = value("BAND_750", r"(\d+)", 10)
    per_step = value("CODES_PER_STEP", r"10'd(\d+)", 10)
    packed = value("STEP_IN_FINE", r"64'h([0-9a-fA-F]{16})", 16)
    steps = [(packed >> (8 * group)) & 0xFF for group in range(2 ** GROUP_BITS)]
    if not 0 < band < dco.COARSE_CELLS:
        raise ValueError(f"{path}: BAND_750 = {band} is not a coarse code inside 1 to {dco.COARSE_CELLS - 1}")
    if not 0 < per_step < 2 ** 10:
        raise ValueError(f"{path}: CODES_PER_STEP = {per_step} does not fit its 10 bits")
    if 0 in steps:
        raise ValueError(f"{path}: STEP_IN_FINE holds a group of zero fine cells")
    return {"band": band, "codes_per_step": per_step / 16, "step_in_fine": [step / 16 for step in steps]}


def read_corners(path=CORNER_FITS):
    """The twin's fit of each corner, {corner: {"tmax", "beta", "beta_fine", "kdp"}} in s and Hz/V.
    Raises ValueError on a row or corner that is missing, repeated or garbled."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or [cell.strip() for cell in lines[0].split(",")] != FIT_COLUMNS:
        raise ValueError(f"{path}: its header is not {','.join(FIT_COLUMNS)}")
    fits = {}
    for line in lines[1:]:
        cells = [cell.strip() for cell in line.split(",")]
        if len(cells) != len(FIT_COLUMNS):
            raise ValueError(f"{path}: {line!r} does not have {len(FIT_COLUMNS)} columns")
        try:
            values = [float(cell) for cell in cells[1:]]
        except ValueError:
            raise ValueError(f"{path}: {line!r} holds a value that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"{path}: {line!r} holds a value that is not a positive number")
        if cells[0] in fits:
            raise ValueError(f"{path}: {cells[0]} is given twice")
        fits[cells[0]] = dict(zip(("tmax", "beta", "beta_fine", "kdp"), values))
    missing = [corner for corner in CORNERS if corner not in fits]
    if missing:
        raise ValueError(f"{path}: no fit of {', '.join(missing)}")
    return fits


def fitted_at(corner, process, vdd, temp):
    """Whether a run is at one of the named corners that the constants are fitted at, at its own
    supply and temperature (a signoff run with --at keeps the corner's name)."""
    match = _CORNER.fullmatch(corner)
    if corner not in CORNERS or not match:
        return False
    nominal_temp = -int(match[3]) if match[2] else int(match[3])
    nominal_vdd = float(f"{match[4]}.{match[5]}")
    return process == match[1] and math.isclose(vdd, nominal_vdd) and math.isclose(temp, nominal_temp)


@dataclass(frozen=True)
class Departure:
    name: str
    measured: float
    committed: float
    tolerance: float  # relative, or in the constant's own unit
    relative: bool

    @property
    def difference(self):
        return self.measured / self.committed - 1.0 if self.relative else self.measured - self.committed

    @property
    def share(self):
        """Departure as a share of its tolerance; above 1 it is stale."""
        return abs(self.difference) / self.tolerance


def departures(table, corner, package, fits):
    """Each committed constant that stands for corner, against the same quantity from a code
    sweep's table at that corner, computed as write() computes it.

    The package holds typical values alone, so it is compared at typical
    only. The twin's fit of the corner is compared at every corner, Tmax,
    beta, beta_fine and Kdp.
    """
    if corner not in fits:
        raise ValueError(f"the twin has no fit of {corner}")
    model = dco.fit(table)
    fit = fits[corner]
    found = [Departure("Tmax", model.tmax, fit["tmax"], RELATIVE, True),
             Departure("beta", model.beta, fit["beta"], RELATIVE, True),
             Departure("beta_fine", model.beta_fine, fit["beta_fine"], BETA_FINE, True),
             Departure("Kdp", model.kdp, fit["kdp"], RELATIVE, True)]
    if corner == TYPICAL:
        per_step, band = codes_per_step(table)
        found += [Departure("CODES_PER_STEP", per_step, package["codes_per_step"], RELATIVE, True),
                  Departure("BAND_750", band, package["band"], BAND_CODES, False)]
        for group, (measured, committed) in enumerate(zip(group_steps(model), package["step_in_fine"])):
            found.append(Departure(f"STEP_IN_FINE group {group}", measured, committed, STEP_FINE, False))
    return found


def worst(found):
    """The departure that uses most of its tolerance."""
    if not found:
        raise ValueError("no constants compared")
    return max(found, key=lambda departure: departure.share)


def write(tables, run, package_path=PACKAGE, corners_path=CORNER_FITS):
    """Both generated files from the code tables of the three corners; gives the fits."""
    fits = {corner: dco.fit(tables[corner]) for corner in CORNERS}

    header = [f"# Generated by aaric/twin.py from the dco bench's code sweep of {run}; do not edit.",
              "# The period equation fitted at each corner, for the logic bench's twin."]
    lines = header + [",".join(FIT_COLUMNS)]
    for corner in CORNERS:
        m = fits[corner]
        lines.append(f"{corner},{m.tmax:.6e},{m.beta:.6f},{m.beta_fine:.6f},{m.kdp:.6e}")
    corners_path = Path(corners_path)
    corners_path.parent.mkdir(parents=True, exist_ok=True)
    corners_path.write_text("\n".join(lines) + "\n")

    typical = fits[TYPICAL]
    per_step, band = codes_per_step(tables[TYPICAL])
    fractions = group_fractions(typical)
    packed = "".join(f"{value:02x}" for value in reversed(fractions))
    package = f"""// Generated by aaric/twin.py from the dco bench's code sweep of {run}, at {TYPICAL}; do not edit.
// Reset values of the logic that come from the DCO. A resized core changes these only.
package aaric_dco_pkg;

    localparam int          CELLS          = {dco.COARSE_CELLS};          // matrix cells, five stages of {dco.ROWS} rows
    localparam int          BAND_750       = {band};           // code nearest 750 MHz on the core's schematic
    localparam logic [9:0]  CODES_PER_STEP = 10'd{round(16 * per_step)};   // {per_step:.2f} codes for a rise of the all-off frequency, 6.4 bits
    localparam logic [63:0] STEP_IN_FINE   = 64'h{packed};  // coarse step in fine cells by band group, 4.4 bits, group 7 first

endpackage
"""
    Path(package_path).write_text(package)
    for corner in CORNERS:
        m = fits[corner]
        print(f"{corner}: Tmax {m.tmax * 1e9:.4f} ns, beta {m.beta:.4f}, beta_fine {m.beta_fine:.4f}, "
              f"Kdp {m.kdp / 1e9:.4f} GHz/V")
    print(f"codes per step {per_step:.2f} (band {band}), fractions {[f / 16 for f in fractions]}")
    return fits


def main(folder, run):
    folder = Path(folder)
    write({corner: read_table(folder / corner / "dco_table.csv") for corner in CORNERS}, run)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
