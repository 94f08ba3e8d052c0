"""Resistance and RC lag of the drawn stage nets of dco_core, for the ring bench.

Extraction here is of capacitance only, so the ring bench does not see the
stage nets' resistance. This script measures it on the drawn GDS. Each net is
traced from its metal3 label through metal2, metal3 and metal4 and the via2
and via3 cuts that join them, with no assumption on the number of spines or
joints. Every piece of metal is cut into rectangles, each a line along the
direction in which its nodes lie, at the corner's sheet resistance. Nodes sit
at every via array and where two rectangles meet. A via array is one resistor
of the kit's resistance a cut divided by the cuts counted in the GDS. Each
via1 on the net is a node on the wire and a node in its cell behind the
via1's own resistance.

The worst path resistance is the largest effective resistance between a
driving via1 and a reading via1, taken on the wire side of both (so without
their own via1 cuts).

The lag is the Elmore delay of the drawn metal above via1, from the main
inverter's output via1 to the farthest reading via1, both through their via1
cuts. The li, the diffusion contacts, the diffusion and the gate poly that
lead from each via1 to its devices are not in it. The main inverter is
found as the second driving via1 from the bottom of the net, since each column
holds the proportional cell at its foot and the main inverter in the row
above it. The net's extracted capacitance (every capacitor on it, coupling
counted at its full value) is spread over the drawn metal by area. The
devices' capacitance sits at the cell side of the via1 that reaches them:
gate capacitance Cox W L plus both overlaps, drain and source junctions at
zero bias (cjs and cjsws) plus the overlap, from the kit's BSIM4 cards of the
corner's process. These are zero-bias estimates, not the charge that the
models move in a transition. The devices are taken from the extracted
netlist and shared among the via1s in proportion to the gate or drain area
that each via1 reaches in the GDS.

Drivers and loads. The lag is counted as if every matrix cell (code 255)
and every fine cell were enabled, with the full gate of each on the net,
and as if the main inverter alone drove it. The locked code near 750 MHz
enables fewer cells (code 110 at typical on the core's earlier drawing, 22 of 51 a
stage), and a disabled cell's signal pair loads its input with less than its
full gate capacitance. The enabled cells also drive the net from along the
driving spine, which shortens the delay. So the figure is the most that
the drawn metal adds at any code. It is not a bound on the net's delay,
which also holds everything below via1.

Also prints the load on every coarse and fine enable port from the extracted
netlist: its wire capacitance and the gates that it drives, estimated as
above. Runs as the ring bench's post script from the project's root, with
SIGNOFF_CORNER and SIGNOFF_DIR set. The extracted netlist is the file that
the run's deck includes with the core's subcircuit.
"""
import os
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

# One BLAS thread. With the default of one a core, the solver's idle threads
# spun and took five times the CPU time of the rest of the script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

GDS = Path("build/layout/dco_core.gds")
LIMITS = Path("signoff/dco_core.limits.toml")
CELL = "dco_core"
NETS = ("stage1", "stage2", "stage3", "stage4", "OUT")
STAGE_PS = 1e12 / (2 * 5 * 750e6)
EPS_OX = 3.9 * 8.854e-12

# GDS LAYERS
DIFF, POLY, LICON, LI, MCON = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
MET3_TEXT = ((70, 5), (70, 16), (70, 20))
OPTIONAL = (VIA3, MET4)  # a drawing may have no metal4
METALS = (MET2, MET3, MET4)
JOINS = {VIA2: (MET2, MET3), VIA3: (MET3, MET4)}
SHEET = {MET2: "rm2", MET3: "rm3", MET4: "rm4"}
CUT = {VIA1: "rcvia", VIA2: "rcvia2", VIA3: "rcvia3"}

ARRAY_GAP = 0.3  # um; cuts closer than this are one array
WINDOW = 12.0    # um around a via1 for the trace down to its devices


def fail(message):
    sys.exit(f"ring_wire: {message}")


# KIT
def number(text, name, path):
    match = re.search(rf"\b{name}\s*=\s*\{{?\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", text)
    if match is None:
        fail(f"no {name} in {path}")
    return float(match.group(1))


def kit_file(path):
    if not path.is_file():
        fail(f"no {path}")
    return path.read_text()


def corner_values(corner):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        fail(f"no corner {corner} in {LIMITS}")
    entry = corners[corner]
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    res, cap = entry.get("res", "typical"), entry.get("cap", "typical")
    path = kit / "libs.tech/ngspice/r+c" / f"res_{res}__cap_{cap}.spice"
    text = kit_file(path)
    wire = {name: number(text, name, path) for name in list(SHEET.values()) + list(CUT.values())}
    devices = {}
    for kind in ("nfet", "pfet"):
        path = kit / "libs.ref/sky130_fd_pr/spice" / f"sky130_fd_pr__{kind}_01v8__{entry['process']}.pm3.spice"
        text = kit_file(path)
        devices[kind] = {name: number(text, name, path) for name in ("toxe", "cgso", "cgdo", "cjs", "cjsws")}
    return wire, devices


# EXTRACTED NETLIST
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def netlist_path():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        fail(f"no deck {deck}")
    kit = os.environ.get("PDK_ROOT", "/nonexistent")
    for line in deck.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match is None or match.group(1).strip("'\"").startswith(kit):
            continue
        path = Path(folder) / match.group(1).strip("'\"")
        if path.is_file() and re.search(rf"^\.subckt\s+{CELL}\s", path.read_text(), re.M | re.I):
            return path
    fail(f"no file included by {deck} holds .subckt {CELL}")


def read_netlist(path):
    lines, inside, ports = [], False, None
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    capacitors, devices = [], []
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == CELL.lower():
            inside, ports = True, fields[2:]
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            break
        try:
            if head[0] == "r":
                fail(f"{path} holds resistor {fields[0]}: an rc extraction, which this script does not read")
            elif head[0] == "c" and len(fields) >= 4:
                capacitors.append((fields[1].lower(), fields[2].lower(), value(fields[3])))
            elif head[0] == "x" and len(fields) >= 6 and re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", fields[5]):
                params = {k.lower(): value(v) for k, v in (f.split("=", 1) for f in fields[6:])}
                devices.append({
                    "d": fields[1].lower(), "g": fields[2].lower(), "s": fields[3].lower(),
                    "kind": "nfet" if "nfet" in fields[5] else "pfet",
                    "w": params["w"], "l": params["l"], "ad": params["ad"], "as": params["as"],
                    "pd": params["pd"], "ps": params["ps"], "m": params.get("m", 1.0),
                })
            else:
                raise ValueError(line)
        except (ValueError, KeyError) as error:
            fail(f"cannot parse line {line_number} of {path}: {error}")
    if ports is None:
        fail(f"no .subckt {CELL} in {path}")
    if not devices:
        fail(f"no transistors in {CELL} of {path}")
    return ports, capacitors, devices


def net_loads(capacitors, devices, kit):
    """Wire, gate and junction capacitance (F) of each net, by lower-case name."""
    wire, gate, junction = defaultdict(float), defaultdict(float), defaultdict(float)
    for a, b, farads in capacitors:
        if a != b:
            wire[a] += farads
            wire[b] += farads
    for device in devices:
        card = kit[device["kind"]]
        w, l, m = device["w"] * 1e-6, device["l"] * 1e-6, device["m"]
        gate[device["g"]] += m * (EPS_OX / card["toxe"] * w * l + (card["cgso"] + card["cgdo"]) * w)
        for side, overlap in (("d", "cgdo"), ("s", "cgso")):
            area, perimeter = device["a" + side] * 1e-12, device["p" + side] * 1e-6
            junction[device[side]] += m * (card["cjs"] * area + card["cjsws"] * perimeter + card[overlap] * w)
    return wire, gate, junction


# DRAWING
class Drawing:
    def __init__(self, path):
        if not path.is_file():
            fail(f"no GDS {path}")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")
        self.top = self.layout.cell(CELL)
        if self.top is None:
            fail(f"no cell {CELL} in {path}")
        self.path = path
        self.dbu = self.layout.dbu
        self.regions = {}

    def index(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None and layer not in OPTIONAL:
            fail(f"no layer {layer[0]}/{layer[1]} in {self.path}")
        return index

    def region(self, layer):
        if layer not in self.regions:
            index = self.index(layer)
            shapes = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]

    def local(self, layer, box):
        return kdb.Region(self.top.begin_shapes_rec_touching(self.index(layer), box)).merged()

    def labels(self):
        found = defaultdict(list)
        for layer in MET3_TEXT:
            index = self.layout.find_layer(*layer)
            if index is not None:
                for shape in self.top.shapes(index).each(kdb.Shapes.STexts):
                    found[shape.text.string].append(shape.text.trans.disp)
        return found

    def um(self, point):
        return point.x * self.dbu, point.y * self.dbu


def trace(drawing, net, points):
    """The net's metal on each of METALS, from its labelled metal3 shape."""
    probe = kdb.Region([kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in points])
    seed = drawing.region(MET3).interacting(probe)
    if seed.is_empty():
        fail(f"the label {net} is on no metal3 shape")
    metal = {MET2: kdb.Region(), MET3: seed, MET4: kdb.Region()}
    size = -1
    while size != sum(r.count() for r in metal.values()):
        size = sum(r.count() for r in metal.values())
        for via, (below, above) in JOINS.items():
            cuts = drawing.region(via)
            metal[below] = (metal[below] + drawing.region(below).interacting(cuts.interacting(metal[above]))).merged()
            metal[above] = (metal[above] + drawing.region(above).interacting(cuts.interacting(metal[below]))).merged()
    return metal


def arrays(drawing, cuts):
    """Group cuts into arrays: (centre in dbu, number of cuts, bounding box)."""
    grow = int(round(ARRAY_GAP / 2 / drawing.dbu))
    groups = list(cuts.sized(grow).merged().each())
    members = [[] for _ in groups]
    for cut in cuts.each():
        centre = cut.bbox().center()
        for k, group in enumerate(groups):
            if group.bbox().contains(centre) and group.inside(centre):
                members[k].append(centre)
                break
    found = []
    for group, centres in zip(groups, members):
        x = sum(c.x for c in centres) / len(centres)
        y = sum(c.y for c in centres) / len(centres)
        found.append((kdb.DPoint(x, y), len(centres), group.bbox()))
    return found


def reach(drawing, box):
    """Gate and drain area (um2) that the via1 cuts in box reach through metal1, li and their contacts."""
    window = box.enlarged(int(round(WINDOW / drawing.dbu)))
    cuts = kdb.Region(box)
    metal1 = drawing.local(MET1, window).interacting(cuts)
    li = drawing.local(LI, window).interacting(drawing.local(MCON, window).interacting(metal1))
    licon = drawing.local(LICON, window).interacting(li)
    poly, diff = drawing.local(POLY, window), drawing.local(DIFF, window)
    gates = poly.interacting(licon) & diff
    drains = (diff - poly).interacting(licon)
    scale = drawing.dbu ** 2
    return gates.area() * scale, drains.area() * scale


# NETWORK
class Network:
    def __init__(self):
        self.parent = []
        self.resistors = []

    def node(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)

    def resistor(self, a, b, ohm):
        if ohm <= 0.0:
            self.join(a, b)
        else:
            self.resistors.append((a, b, ohm))


class Slab:
    def __init__(self, layer, box):
        self.layer, self.box, self.points = layer, box, []

    def add(self, point, node):
        self.points.append((point.x, point.y, node))


def slabs_of(drawing, metal):
    slabs = []
    for layer in METALS:
        for polygon in metal[layer].each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                if not piece.is_box():
                    fail(f"a piece of {layer[0]}/{layer[1]} at {drawing.um(piece.bbox().center())} is not rectangular")
                slabs.append(Slab(layer, piece.bbox()))
    return slabs


def find_slab(slabs, layers, point):
    for slab in slabs:
        if slab.layer in layers and slab.box.contains(kdb.Point(round(point.x), round(point.y))):
            return slab
    return None


def build(drawing, net, metal, wire):
    """Resistor network of one net, its rectangles, its via1 (centre, wire node, cell node, box) and its joints' cuts."""
    network = Network()
    slabs = slabs_of(drawing, metal)
    joints = {}

    # where two rectangles of one layer meet
    for i, first in enumerate(slabs):
        for second in slabs[i + 1:]:
            if first.layer != second.layer:
                continue
            common = first.box & second.box
            if common.empty() or (common.width() == 0 and common.height() == 0):
                continue
            node = network.node()
            centre = kdb.DPoint(common.center().x, common.center().y)
            first.add(centre, node)
            second.add(centre, node)

    # via2 and via3 arrays between the net's metals
    for via, (below, above) in JOINS.items():
        cuts = drawing.region(via).interacting(metal[below]).interacting(metal[above])
        joints[via] = []
        for centre, count, box in arrays(drawing, cuts):
            joints[via].append(count)
            ends = [find_slab(slabs, (layer,), centre) for layer in (below, above)]
            if None in ends:
                fail(f"a {via[0]}/{via[1]} array of {net} at {drawing.um(centre)} is off its metal")
            nodes = [network.node(), network.node()]
            ends[0].add(centre, nodes[0])
            ends[1].add(centre, nodes[1])
            network.resistor(nodes[0], nodes[1], wire[CUT[via]] / count)

    # via1 arrays down to the cells
    via1 = []
    cuts = drawing.region(VIA1).interacting(metal[MET2])
    for centre, count, box in arrays(drawing, cuts):
        slab = find_slab(slabs, (MET2,), centre)
        if slab is None:
            fail(f"a via1 array of {net} at {drawing.um(centre)} is off its metal2")
        spine, cell = network.node(), network.node()
        slab.add(centre, spine)
        network.resistor(spine, cell, wire["rcvia"] / count)
        via1.append((centre, spine, cell, box))
    if not via1:
        fail(f"{net} reaches no via1")

    # each rectangle a line along its nodes
    for slab in slabs:
        if not slab.points:
            continue
        xs = [p[0] for p in slab.points]
        ys = [p[1] for p in slab.points]
        if max(ys) - min(ys) > max(xs) - min(xs) or (len(slab.points) == 1 and slab.box.height() > slab.box.width()):
            axis, width, low, high = 1, slab.box.width(), slab.box.bottom, slab.box.top
        else:
            axis, width, low, high = 0, slab.box.height(), slab.box.left, slab.box.right
        order = sorted(slab.points, key=lambda p: p[axis])
        sheet = wire[SHEET[slab.layer]]
        for a, b in zip(order, order[1:]):
            network.resistor(a[2], b[2], sheet * (b[axis] - a[axis]) / width)
        cuts_at = [low] + [(a[axis] + b[axis]) / 2 for a, b in zip(order, order[1:])] + [high]
        slab.shares = [(p[2], (cuts_at[k + 1] - cuts_at[k]) * width) for k, p in enumerate(order)]
    return network, slabs, via1, joints


def solve(network, driver, capacitance):
    """Resistance matrix from the grounded driver, and the Elmore delay (s) at every node."""
    roots = sorted({network.root(n) for n in range(len(network.parent))})
    index = {r: k for k, r in enumerate(roots)}
    links = defaultdict(list)
    for a, b, ohm in network.resistors:
        ra, rb = index[network.root(a)], index[network.root(b)]
        if ra != rb:
            links[ra].append((rb, ohm))
            links[rb].append((ra, ohm))
    source = index[network.root(driver)]
    reached, stack = {source}, [source]
    while stack:
        for other, _ in links[stack.pop()]:
            if other not in reached:
                reached.add(other)
                stack.append(other)
    kept = sorted(reached - {source})
    position = {n: k for k, n in enumerate(kept)}
    conductance = np.zeros((len(kept), len(kept)))
    for a, b, ohm in network.resistors:
        ra, rb = index[network.root(a)], index[network.root(b)]
        if ra == rb or ra not in reached:
            continue
        for p, q in ((ra, rb), (rb, ra)):
            if p in position:
                conductance[position[p], position[p]] += 1.0 / ohm
                if q in position:
                    conductance[position[p], position[q]] -= 1.0 / ohm
    impedance = np.linalg.inv(conductance) if kept else np.zeros((0, 0))
    load = np.zeros(len(kept))
    for node, farads in capacitance.items():
        root = index[network.root(node)]
        if root in position:
            load[position[root]] += farads
    delay = impedance @ load

    def locate(node):
        root = index[network.root(node)]
        if root == source:
            return None
        if root not in position:
            return False
        return position[root]

    return impedance, delay, locate


def measure(drawing, net, points, wire, loads):
    metal = trace(drawing, net, points)
    network, slabs, via1, joints = build(drawing, net, metal, wire)
    wire_farads, gate_farads, junction_farads = (table[net.lower()] for table in loads)
    if wire_farads == 0.0 and gate_farads == 0.0:
        fail(f"no capacitance on {net} in the extracted netlist")

    # who drives and who reads
    gates, drains = [], []
    for centre, spine, cell, box in via1:
        gate_area, drain_area = reach(drawing, box)
        if gate_area == 0.0 and drain_area == 0.0:
            fail(f"the via1 of {net} at {drawing.um(centre)} reaches no device")
        if gate_area > 0.0:
            gates.append((centre, spine, cell, gate_area))
        if drain_area > 0.0:
            drains.append((centre, spine, cell, drain_area))
    if not gates:
        fail(f"{net} reaches no reading via1: open between its driver and its loads")
    if len(drains) < 2:
        fail(f"{net} reaches {len(drains)} driving via1, not the proportional cell and the main inverter: "
             "open between its driver and its loads")
    drains.sort(key=lambda d: (d[0].y, d[0].x))
    main = drains[1]

    # capacitance at the nodes
    capacitance = defaultdict(float)
    shares = [share for slab in slabs if slab.points for share in slab.shares]
    area = sum(a for _, a in shares)
    for node, part in shares:
        capacitance[node] += wire_farads * part / area
    for group, total in ((gates, gate_farads), (drains, junction_farads)):
        reached = sum(g[3] for g in group)
        for centre, spine, cell, part in group:
            capacitance[cell] += total * part / reached

    impedance, delay, locate = solve(network, main[2], capacitance)

    def between(a, b):
        pa, pb = locate(a), locate(b)
        if pa is False or pb is False:
            fail(f"{net} is open between its main driver and a via1")
        zaa = 0.0 if pa is None else impedance[pa, pa]
        zbb = 0.0 if pb is None else impedance[pb, pb]
        zab = 0.0 if pa is None or pb is None else impedance[pa, pb]
        return zaa + zbb - 2.0 * zab

    for centre, spine, cell, box in via1:
        if locate(cell) is False:
            fail(f"{net} is open between its main driver and the via1 at {drawing.um(centre)}")
    worst_ohm = max(between(d[1], g[1]) for d in drains for g in gates)
    lags = [(delay[locate(g[2])] if locate(g[2]) is not None else 0.0, g) for g in gates]
    lag, far = max(lags, key=lambda item: item[0])
    return {
        "ohm": worst_ohm, "ps": lag * 1e12, "main": main[0], "far": far[0],
        "via1": len(via1), "drive": len(drains), "read": len(gates), "joints": joints,
        "wire": wire_farads, "gate": gate_farads, "junction": junction_farads,
    }


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        fail("SIGNOFF_CORNER is not set")
    wire, kit = corner_values(corner)
    ports, capacitors, devices = read_netlist(netlist_path())
    loads = net_loads(capacitors, devices, kit)
    drawing = Drawing(GDS)
    labels = drawing.labels()

    # stage nets
    results = {}
    for net in NETS:
        if not labels.get(net):
            fail(f"no metal3 label {net} in {GDS}")
        results[net] = measure(drawing, net, labels[net], wire, loads)
    for net, r in results.items():
        joins = ", ".join(f"{len(c)} via{v[0] - 67} arrays ({'+'.join(str(n) for n in c)} cuts)"
                          for v, c in r["joints"].items() if c)
        print(f"{net}: {r['via1']} via1 ({r['drive']} driving, {r['read']} reading), {joins}; "
              f"worst path {r['ohm']:.2f} ohm; wire {r['wire'] * 1e15:.1f} fF, gates {r['gate'] * 1e15:.1f} fF, "
              f"junctions {r['junction'] * 1e15:.1f} fF; lag {r['ps']:.2f} ps "
              f"({100 * r['ps'] / STAGE_PS:.2f}%) from ({r['main'].x * drawing.dbu:.2f}, {r['main'].y * drawing.dbu:.2f}) "
              f"to ({r['far'].x * drawing.dbu:.2f}, {r['far'].y * drawing.dbu:.2f}) um")
    print(f"at {corner}: metal2 {wire['rm2']}, metal3 {wire['rm3']}, metal4 {wire['rm4']} ohm/sq; "
          f"via1 {wire['rcvia']}, via2 {wire['rcvia2']}, via3 {wire['rcvia3']} ohm a cut")
    print(f"wire_ohm_max = {max(r['ohm'] for r in results.values()):.2f}")
    print(f"wire_lag_ps_max = {max(r['ps'] for r in results.values()):.3f}")
    print(f"wire_lag_pct_max = {100 * max(r['ps'] for r in results.values()) / STAGE_PS:.3f}")

    # enable ports
    wire_farads, gate_farads, _ = loads
    for prefix in ("CEN", "FEN"):
        names = sorted((p for p in ports if re.fullmatch(rf"{prefix}\d+", p)), key=lambda p: int(p[3:]))
        if not names:
            fail(f"no {prefix} ports on {CELL} in the extracted netlist")
        ff = {p: (wire_farads[p.lower()] + gate_farads[p.lower()]) * 1e15 for p in names}
        for start in range(0, len(names), 10):
            print("  ".join(f"{p} {ff[p]:.2f}" for p in names[start:start + 10]) + " fF")
        print(f"{prefix.lower()}_load_ff_max = {max(ff.values()):.2f}")
        print(f"{prefix.lower()}_load_ff_min = {min(ff.values()):.2f}")


if __name__ == "__main__":
    main()
