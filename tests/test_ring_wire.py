"""Known answers of the ring bench's stage-net resistance (benches/ring_wire.py)."""
import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

SPEC = importlib.util.spec_from_file_location("ring_wire", Path(__file__).parent.parent / "benches" / "ring_wire.py")
ring_wire = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring_wire)

LIMITS = """
[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125C_1v71"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"
"""


def draw(path, nets, skip_via=None):
    """Each net: two 1.2 um metal2 spines 200 um tall, 9.1 um apart, and a 0.8 um metal3 jumper with via2 on both."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dco_core")
    m2, v2, m3 = (layout.layer(*k) for k in ((69, 20), (69, 44), (70, 20)))
    label = layout.layer(70, 5)
    um = lambda v: int(round(v * 1000))
    for k, net in enumerate(nets):
        x0 = 20.0 * k
        for x in (x0, x0 + 9.1):
            top.shapes(m2).insert(kdb.Box(um(x - 0.6), 0, um(x + 0.6), um(201.4)))
            if not (skip_via == net and x != x0):
                top.shapes(v2).insert(kdb.Box(um(x - 0.3), um(200.7), um(x + 0.3), um(201.3)))
        top.shapes(m3).insert(kdb.Box(um(x0 - 0.6), um(200.6), um(x0 + 9.7), um(201.4)))
        top.shapes(label).insert(kdb.Text(net, kdb.Trans(um(x0 + 4.5), um(201.0))))
    layout.write(str(path))


def run(tmp_path, monkeypatch, capsys, corner, **kw):
    gds, limits = tmp_path / "core.gds", tmp_path / "limits.toml"
    draw(gds, ring_wire.NETS, **kw)
    limits.write_text(LIMITS)
    monkeypatch.setattr(ring_wire, "GDS", gds)
    monkeypatch.setattr(ring_wire, "LIMITS", limits)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    ring_wire.main()
    return capsys.readouterr().out


def test_known_path(tmp_path, monkeypatch, capsys):
    # 2 x 0.125 x 201.4 / 1.2 + 0.047 x 9.1 / 0.8 = 41.958 + 0.535 ohm at typical
    out = run(tmp_path, monkeypatch, capsys, "tt_027C_1v80")
    assert "wire_ohm_max = 42.49" in out
    # res high: metal2 0.139, metal3 0.0533
    out = run(tmp_path, monkeypatch, capsys, "ss_125C_1v71")
    assert "wire_ohm_max = 47.26" in out


def test_open_jumper_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, monkeypatch, capsys, "tt_027C_1v80", skip_via="stage3")
    assert "1 metal2 spines under the jumper of stage3" in str(stop.value)
