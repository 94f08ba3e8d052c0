import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aaric import measure  # noqa: E402


def lock_transient(folder, output):
    """Phase error at the flop and VP of the transistor deck left in folder."""
    wave = measure.read_wrdata(Path(folder) / "closed_loop.txt")
    t = wave["time"]
    supply = np.max(wave["v(ref)"])
    ref_edges = measure.crossings(t, wave["v(xpll.xdetector.refi)"], supply / 2)
    div_edges = measure.crossings(t, wave["v(div)"], supply / 2)
    errors = measure.phase_errors(ref_edges, div_edges, first_pair=True)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    top.plot(ref_edges * 1e9, errors * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("div − ref (ps)")
    top.set_title("Step deck on transistors, typical, N = 15")
    bottom.plot(t * 1e9, wave["v(vp)"], linewidth=0.6, label="VP")
    bottom.plot(t * 1e9, wave["v(vmid)"], linewidth=0.6, label="VMID")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def tuning_curves(tables, output):
    """Coarse tuning curves from the dco bench's tables, one a corner, fine row off and VP at mid-rail."""
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for path in tables:
        rows = np.genfromtxt(path, delimiter=",", names=True)
        if rows.size == 0 or rows.dtype.names is None or "frequency_mhz" not in rows.dtype.names:
            raise ValueError(f"{path}: no dco table")
        coarse = rows[(rows["fine"] == 0) & (rows["vp_offset_v"] == 0)]
        order = np.argsort(coarse["coarse"])
        axis.plot(coarse["coarse"][order], coarse["frequency_mhz"][order], ".-", markersize=2,
                  label=Path(path).parent.name)
    axis.axhspan(475, 790, color="grey", alpha=0.15, label="475 to 790 MHz")
    axis.set_xlabel("coarse code (cells on)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("dco_core, schematic, VP at mid-rail")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


# GDS layers drawn in the layout plot, bottom first: (layer, datatype), colour
LAYOUT_LAYERS = [
    ((64, 20), "#d8d8d8"),   # nwell
    ((65, 20), "#5aa05a"),   # diffusion
    ((66, 20), "#d04040"),   # poly
    ((67, 20), "#9060c0"),   # li
    ((68, 20), "#4070d0"),   # metal1
    ((69, 20), "#d09030"),   # metal2
    ((70, 20), "#30a0a0"),   # metal3
]


def layout(gds, output):
    """The drawn core's main layers, from its GDS."""
    import klayout.db as kdb
    from matplotlib.collections import PolyCollection

    source = kdb.Layout()
    source.read(str(gds))
    top = source.top_cell()
    box = top.bbox()
    figure, axis = plt.subplots(figsize=(3.2, 8), dpi=100)
    for (layer, datatype), colour in LAYOUT_LAYERS:
        index = source.find_layer(layer, datatype)
        if index is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * source.dbu, p.y * source.dbu) for p in polygon.each_point_hull()]
                    for polygon in region.each()]
        axis.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.55))
    axis.set_xlim(box.left * source.dbu, box.right * source.dbu)
    axis.set_ylim(box.bottom * source.dbu, box.top * source.dbu)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title(f"{top.name}, {box.width() * source.dbu:.1f} x {box.height() * source.dbu:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "lock":
        lock_transient(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] == "tuning":
        tuning_curves(sys.argv[2:-1], sys.argv[-1])
    elif len(sys.argv) == 4 and sys.argv[1] == "layout":
        layout(sys.argv[2], sys.argv[3])
    else:
        sys.exit("usage: python3 -m aaric.plots lock RUN_FOLDER OUTPUT.png\n"
                 "       python3 -m aaric.plots tuning TABLE.csv ... OUTPUT.png\n"
                 "       python3 -m aaric.plots layout CELL.gds OUTPUT.png")
