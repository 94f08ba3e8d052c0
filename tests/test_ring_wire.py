"""Known answers of the ring bench's stage-net resistance and lag (benches/ring_wire.py)."""
import importlib.util
import os
from pathlib import Path

import klayout.db as kdb
import pytest

SPEC = importlib.util.spec_from_file_location("ring_wire", Path(__file__).parent.parent / "benches" / "ring_wire.py")
ring_wire = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring_wire)

LIMITS = """
[[corner]]
name = "ss_125C_1v71"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"
"""

# Round numbers for the hand answers: Cox 10 fF/um2, no overlap or junctions.
WIRE = {"rm2": 0.1, "rm3": 0.05, "rm4": 0.05, "rcvia": 5.0, "rcvia2": 4.0, "rcvia3": 4.0}
CARD = {"toxe": ring_wire.EPS_OX / 1e-2, "cgso": 0.0, "cgdo": 0.0, "cjs": 0.0, "cjsws": 0.0}

# The plain net: spines 1 um wide from y = 0 to 101 at x = 0 (driving) and
# x = 10 (reading), a metal3 jumper 1 um wide at y = 100.5 with one via2 cut
# each end. Via1 on the driving spine at y = 1 (proportional cell) and 11
# (main inverter), on the reading spine at y = 1.
PLAIN = {"joints": [(100.5, 1)], "drains": (1.0, 11.0), "gates": (1.0,)}
# Worst path, drain at y = 1 to gate at y = 1:
#   2 x 0.1 x 99.5 / 1 + 2 x 4 + 0.05 x 10 / 1 = 19.9 + 8 + 0.5 = 28.4 ohm
# With 2 x 2 cuts each end, 4 / 4 = 1 ohm a joint:
#   19.9 + 2 x 1 + 0.5 = 22.4 ohm
DOUBLE = {"joints": [(100.5, 2)], "drains": (1.0, 11.0), "gates": (1.0,)}
# A second one-cut joint at y = 50.5, below the labelled one: from the drain
# at y = 1 to the lower joint 4.95 ohm, the lower joint 4 + 0.5 + 4 = 8.5
# ohm, in parallel with 5 + 8.5 + 5 = 18.5 through the upper one, and 4.95
# down to the gate:
#   4.95 + 8.5 x 18.5 / 27 + 4.95 = 15.72 ohm
TWO_HEIGHTS = {"joints": [(100.5, 1), (50.5, 1)], "drains": (1.0, 11.0), "gates": (1.0,)}


def cell_stack(top, layers, x, y, kind):
    """A via1 at (x, y) down to a drain diffusion of 1 um2 or a gate of 0.5 x 0.6 um."""
    um = lambda v: int(round(v * 1000))
    box = lambda layer, x1, y1, x2, y2: top.shapes(layers[layer]).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("li", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if kind == "drain":
        box("diff", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    else:
        box("poly", x - 0.25, y - 0.25, x + 0.25, y + 3.0)
        box("diff", x - 1.0, y + 2.0, x + 1.0, y + 2.6)


def draw(path, nets, open_net=None, unlabelled=None, label_off=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dco_core")
    numbers = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
               "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20)}
    layers = {name: layout.layer(*pair) for name, pair in numbers.items()}
    label = layout.layer(70, 5)
    um = lambda v: int(round(v * 1000))
    for k, (net, shape) in enumerate(nets):
        x0 = 30.0 * k
        for x in (x0, x0 + 10.0):
            top.shapes(layers["met2"]).insert(kdb.Box(um(x - 0.5), 0, um(x + 0.5), um(101.0)))
        for j, (y, side) in enumerate(shape["joints"]):
            top.shapes(layers["met3"]).insert(kdb.Box(um(x0 - 0.5), um(y - 0.5), um(x0 + 10.5), um(y + 0.5)))
            offsets = [0.0] if side == 1 else [0.4 * (i - (side - 1) / 2) for i in range(side)]
            for x in (x0, x0 + 10.0):
                if net == open_net and j == 0 and x != x0:
                    continue
                for dx in offsets:
                    for dy in offsets:
                        cx, cy = x + dx, y + dy
                        top.shapes(layers["via2"]).insert(kdb.Box(um(cx - 0.1), um(cy - 0.1), um(cx + 0.1), um(cy + 0.1)))
        for y in shape["drains"]:
            cell_stack(top, layers, x0, y, "drain")
        for y in shape["gates"]:
            cell_stack(top, layers, x0 + 10.0, y, "gate")
        if net != unlabelled:
            lx, ly = (x0 + 5.0, shape["joints"][0][0]) if net != label_off else (x0 + 5.0, 105.0)
            top.shapes(label).insert(kdb.Text(net, kdb.Trans(um(lx), um(ly))))
    layout.write(str(path))


def netlist(nets, wire_ff, extra=""):
    """The extracted core: each net's wire capacitance and one gate of 1 x 1 um (10 fF) on it."""
    lines = ["* dco_core, extracted", ".subckt dco_core OUT VP VDD VSS FEN0 CEN0 CEN1"]
    for k, net in enumerate(nets):
        lines.append(f"Cw{k} {net} VSS {wire_ff}f")
        lines.append(f"X{k} VSS {net} VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=1")
    # CEN0: 5 + 3 fF of wire and a gate of 2 x 0.5 um, 18 fF; CEN1 3 fF; FEN0 a gate of 1 x 0.1 um, 1 fF
    lines += [
        "Ce0 CEN0 VSS 5f", "Ce1 CEN1 CEN0 3e-15",
        "Xe0 VSS CEN0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.5",
        "Xe1 VSS FEN0 VSS VSS sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.1",
    ]
    return "\n".join(lines) + "\n" + extra + ".ends dco_core\n"


def run(tmp_path, monkeypatch, capsys, shapes, wire_ff=213.0, extra="", **kw):
    gds, folder = tmp_path / "core.gds", tmp_path / "run"
    nets = list(zip(ring_wire.NETS, shapes))
    draw(gds, nets, **kw)
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text("* ring\n.include cells.spice\n.end\n")
    (folder / "cells.spice").write_text(netlist(ring_wire.NETS, wire_ff, extra))
    monkeypatch.setattr(ring_wire, "GDS", gds)
    monkeypatch.setattr(ring_wire, "corner_values", lambda corner: (WIRE, {"nfet": CARD, "pfet": CARD}))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125C_1v71")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    ring_wire.main()
    return capsys.readouterr().out


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in the output")


def test_worst_net_in_either_order(tmp_path, monkeypatch, capsys):
    # one-cut joints 28.4 ohm, 2 x 2 cuts 22.4 ohm; the worst is picked first, in the middle and last
    for order in ([PLAIN] + [DOUBLE] * 4, [DOUBLE, DOUBLE, PLAIN, DOUBLE, DOUBLE], [DOUBLE] * 4 + [PLAIN]):
        out = run(tmp_path, monkeypatch, capsys, order)
        assert figure(out, "wire_ohm_max") == pytest.approx(28.40, abs=0.006)


def test_counted_cuts(tmp_path, monkeypatch, capsys):
    out = run(tmp_path, monkeypatch, capsys, [DOUBLE] * 5)
    assert figure(out, "wire_ohm_max") == pytest.approx(22.40, abs=0.006)
    assert "2 via2 arrays (4+4 cuts)" in out


def test_joints_at_two_heights(tmp_path, monkeypatch, capsys):
    out = run(tmp_path, monkeypatch, capsys, [TWO_HEIGHTS] * 5)
    assert figure(out, "wire_ohm_max") == pytest.approx(4.95 + 8.5 * 18.5 / 27 + 4.95, abs=0.006)
    assert "4 via2 arrays (1+1+1+1 cuts)" in out


def test_elmore_of_the_plain_net(tmp_path, monkeypatch, capsys):
    # 213 fF of wire on 213 um2 of metal, 1 fF/um2, shared by area between
    # neighbouring nodes; 10 fF of gate behind the load's via1 (5 ohm). From
    # the main inverter's via1 at y = 11, fF times the resistance shared with
    # the path to the load:
    #   driving spine at y = 11, 49.75 fF x 5 ohm          248.75
    #   driving spine at y = 1, 6 fF x 5                    30.0
    #   driving spine at the via2, 45.25 fF x 13.95        631.2375
    #   jumper at either via2, 5.5 fF x 17.95 and 18.45    200.2
    #   reading spine at the via2, 50.25 fF x 22.45       1128.1125
    #   reading spine at y = 1, 50.75 fF x 32.4           1644.3
    #   the gate, 10 fF x 37.4                             374.0
    # 4256.6 ohm fF = 4.2566 ps, 3.192% of 133.33 ps
    out = run(tmp_path, monkeypatch, capsys, [PLAIN] * 5)
    assert figure(out, "wire_lag_ps_max") == pytest.approx(4.2566, abs=0.0006)
    assert figure(out, "wire_lag_pct_max") == pytest.approx(4.2566 / 133.333 * 100, abs=0.0006)


def test_worst_lag_in_either_order(tmp_path, monkeypatch, capsys):
    # the jumper of 2 x 2 cuts takes 6 ohm out of every path past it
    out = run(tmp_path, monkeypatch, capsys, [DOUBLE, DOUBLE, PLAIN, DOUBLE, DOUBLE])
    assert figure(out, "wire_lag_ps_max") == pytest.approx(4.2566, abs=0.0006)


def test_enable_loads(tmp_path, monkeypatch, capsys):
    out = run(tmp_path, monkeypatch, capsys, [PLAIN] * 5)
    assert figure(out, "cen_load_ff_max") == pytest.approx(18.0)
    assert figure(out, "cen_load_ff_min") == pytest.approx(3.0)
    assert figure(out, "fen_load_ff_max") == pytest.approx(1.0)
    assert figure(out, "fen_load_ff_min") == pytest.approx(1.0)


def test_kit_values(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    monkeypatch.setattr(ring_wire, "LIMITS", limits)
    wire, cards = ring_wire.corner_values("ss_125C_1v71")
    assert (wire["rm2"], wire["rm3"], wire["rcvia"], wire["rcvia2"]) == (0.139, 0.0533, 11.85, 6.623)
    assert cards["nfet"]["toxe"] == pytest.approx(4.299402e-9)


def failure(tmp_path, monkeypatch, capsys, shapes=None, **kw):
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, monkeypatch, capsys, shapes or [PLAIN] * 5, **kw)
    return str(stop.value)


def test_garbled_gds_fails(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(os.urandom(4096))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.sp").write_text("* ring\n.include cells.spice\n.end\n")
    (tmp_path / "run" / "cells.spice").write_text(netlist(ring_wire.NETS, 100.0))
    monkeypatch.setattr(ring_wire, "GDS", garbled)
    monkeypatch.setattr(ring_wire, "corner_values", lambda corner: (WIRE, {"nfet": CARD, "pfet": CARD}))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125C_1v71")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        ring_wire.main()
    assert "cannot read" in str(stop.value)


def test_unlabelled_net_fails(tmp_path, monkeypatch, capsys):
    assert "no metal3 label stage3" in failure(tmp_path, monkeypatch, capsys, unlabelled="stage3")


def test_label_off_metal_fails(tmp_path, monkeypatch, capsys):
    assert "label stage2 is on no metal3 shape" in failure(tmp_path, monkeypatch, capsys, label_off="stage2")


def test_open_joint_fails(tmp_path, monkeypatch, capsys):
    assert "stage4 reaches no reading via1" in failure(tmp_path, monkeypatch, capsys, open_net="stage4")


def test_open_joint_among_several_holds(tmp_path, monkeypatch, capsys):
    # the upper joint open at its reading end: the lower joint alone, 4.95 + 8.5 + 4.95
    out = run(tmp_path, monkeypatch, capsys, [TWO_HEIGHTS] * 5, open_net="OUT")
    assert figure(out, "wire_ohm_max") == pytest.approx(18.4, abs=0.006)


def test_rc_netlist_fails(tmp_path, monkeypatch, capsys):
    message = failure(tmp_path, monkeypatch, capsys, extra="R0 stage1 stage1__1 2.5\n")
    assert "resistor R0" in message


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ring_wire, "CELL", "dco_other")
    assert "holds .subckt dco_other" in failure(tmp_path, monkeypatch, capsys)
