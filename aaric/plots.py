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


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "lock":
        sys.exit("usage: python3 -m aaric.plots lock RUN_FOLDER OUTPUT.png")
    lock_transient(sys.argv[2], sys.argv[3])
