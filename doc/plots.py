"""Datasheet plots from a finished top run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from enkjit import measure, spice, top

HERE = Path(__file__).resolve().parent


def main(folder):
    folder = Path(folder)
    columns = spice.read_columns(folder / "whole/whole.txt",
                                 ["time", "v(clk)", "v(xtop.ctrl)", "v(xtop.out)"])
    time = columns["time"]
    half = columns["v(clk)"].max() / 2
    clk = measure.crossings(time, columns["v(clk)"], half)
    out = measure.crossings(time, columns["v(xtop.out)"], half)
    ctrl = measure.crossings(time, columns["v(xtop.ctrl)"], half)
    out = out[out > clk[0]]
    clk_in, clk_out = top.measured_edges(clk, out)
    window = top.measured_slice()

    deviation_in = measure.parity_deviations(measure.periods(clk_in)) * 1e12
    deviation_out = measure.parity_deviations(measure.periods(clk_out)) * 1e12
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    axes.plot(deviation_in, deviation_out, "o", markersize=3)
    axes.set_xlabel("clk period deviation (ps)")
    axes.set_ylabel("out period deviation (ps)")
    axes.set_title("tt, the 50 measured cycles of the gain run", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "gain_tt.png")

    # ctrl of the edge at clk(n+1) rises delta after it
    edge = np.searchsorted(clk, ctrl, side="right") - 1
    delta, latency = [], []
    for rise, k in zip(ctrl, edge):
        later = out[out > rise]
        if later.size and window.start <= k < window.stop:
            delta.append((rise - clk[k]) * 1e9)
            latency.append((later[0] - clk[k]) * 1e9)
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    axes.plot(delta, latency, "o", markersize=3)
    axes.set_xlabel("ctrl rise after clk (ns)")
    axes.set_ylabel("out rise after clk (ns)")
    axes.set_title("tt, chain latency against the ctrl time", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "latency_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER")
    main(sys.argv[1])
