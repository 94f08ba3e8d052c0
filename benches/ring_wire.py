"""Resistance of the drawn stage nets of dco_core, for the ring bench.

Extraction here is of capacitance only, so the wire's resistance is not in
the simulated ring. This script measures it on the drawn layout instead: each
stage net is a metal3 jumper (found by its label) between two metal2 spines,
the OUT spine of the column that drives it and the IN spine of the column that
reads it, joined to it by via2. The path from the far end of one spine to the far end of the other
is the longest that the net has, and its resistance, from the sheet
resistances of the corner's resistance file in the kit, bounds the resistance
between any driver and any load of the net. Vias are not counted (each cell's
via1 and the jumpers' via2 arrays are in parallel with the spine).

Prints one line a net and wire_ohm_max, the worst path. Runs as the ring
bench's post script, from the project's root, at each corner.
"""
import os
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

GDS = Path("build/layout/dco_core.gds")
LIMITS = Path("signoff/dco_core.limits.toml")
NETS = ("stage1", "stage2", "stage3", "stage4", "OUT")
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)


def sheet_resistances(corner):
    """Metal2 and metal3 sheet resistance (ohm/sq) of the corner's res and cap setting."""
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    c = corners[corner]
    res, cap = c.get("res", "typical"), c.get("cap", "typical")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/r+c" / f"res_{res}__cap_{cap}.spice"
    text = path.read_text()
    values = {}
    for name in ("rm2", "rm3"):
        match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
        if match is None:
            sys.exit(f"ring_wire: no {name} in {path}")
        values[name] = float(match.group(1))
    return values["rm2"], values["rm3"]


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        sys.exit("ring_wire: SIGNOFF_CORNER is not set")
    rm2, rm3 = sheet_resistances(corner)
    layout = kdb.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            sys.exit(f"ring_wire: no layer {layer[0]}/{layer[1]} in {GDS}")
        return kdb.Region(top.begin_shapes_rec(index)).merged()

    met2, via2, met3 = region(MET2), region(VIA2), region(MET3)
    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    worst = 0.0
    for net in NETS:
        points = labels.get(net)
        if not points:
            sys.exit(f"ring_wire: no label {net} in {GDS}")
        jumpers = [p for p in met3.each() if any(p.inside(point) for point in points)]
        if len(jumpers) != 1:
            sys.exit(f"ring_wire: {len(jumpers)} metal3 shapes under the label {net}")
        jumper = jumpers[0].bbox()
        joints = via2 & kdb.Region(jumper)
        spines = [p.bbox() for p in met2.interacting(joints).each() if p.bbox().height() * dbu > 50]
        if len(spines) != 2:
            sys.exit(f"ring_wire: {len(spines)} metal2 spines under the jumper of {net}")
        width3 = jumper.height() * dbu
        length3 = abs(spines[0].center().x - spines[1].center().x) * dbu
        r3 = rm3 * length3 / width3
        r2 = [rm2 * s.height() / s.width() for s in spines]
        total = sum(r2) + r3
        print(f"{net}: metal2 spines {spines[0].height() * dbu:.1f} and {spines[1].height() * dbu:.1f} um "
              f"x {spines[0].width() * dbu:.2f} um ({r2[0]:.1f} + {r2[1]:.1f} ohm), "
              f"metal3 jumper {length3:.1f} x {width3:.2f} um ({r3:.2f} ohm): {total:.1f} ohm")
        worst = max(worst, total)
    print(f"sheet resistance at {corner}: metal2 {rm2} and metal3 {rm3} ohm/sq")
    print(f"wire_ohm_max = {worst:.2f}")


if __name__ == "__main__":
    main()
