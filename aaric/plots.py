import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aaric import measure  # noqa: E402


def lock_transient(folder, output):
    """Phase error at the flop and VP of the transistor run left in folder."""
    wave = measure.read_wrdata(Path(folder) / "closed_loop.txt")
    t = wave["time"]
    supply = np.max(wave["v(ref)"])
    ref_edges = measure.crossings(t, wave["v(xpll.xdetector.refi)"], supply / 2)
    div_edges = measure.crossings(t, wave["v(div)"], supply / 2)
    errors = measure.phase_errors(ref_edges, div_edges)
    errors[0] = div_edges[0] - ref_edges[0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    top.plot(ref_edges * 1e9, errors * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("div − ref (ps)")
    top.set_title("Transistor loop, typical, N = 15")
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


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "lock":
        lock_transient(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] == "tuning":
        tuning_curves(sys.argv[2:-1], sys.argv[-1])
    else:
        sys.exit("usage: python3 -m aaric.plots lock RUN_FOLDER OUTPUT.png\n"
                 "       python3 -m aaric.plots tuning TABLE.csv ... OUTPUT.png")
