"""Datasheet plots from finished top and model bench runs."""

import argparse
import tempfile
from pathlib import Path

import matplotlib
import matplotlib.ticker
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from enkjit import equation, measure, model, modelbench, spice, tester, top, window

HERE = Path(__file__).resolve().parent
RUNS = ["tt", "slow_cold", "fast_hot", *[f"tt_sample_{k}" for k in range(1, 6)]]
X_POINTS = np.linspace(1.0, 5.5, 10)
X_CYCLES = 2000


def small_figure(rows=1):
    return plt.subplots(rows, 1, figsize=(5.0, 2.2 + 1.3 * rows), dpi=110, sharex=True, squeeze=False)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / name)
    plt.close(figure)


def whole_edges(folder):
    columns = spice.read_columns(folder / "whole/whole.txt",
                                 ["time", "v(clk)", "v(xtop.ctrl)", "v(xtop.out)", "v(dbug1)", "v(dbug0)"])
    time = columns["time"]
    half = columns["v(clk)"].max() / 2
    clk = measure.crossings(time, columns["v(clk)"], half)
    out = measure.crossings(time, columns["v(xtop.out)"], half)
    ctrl = measure.crossings(time, columns["v(xtop.ctrl)"], half)
    return columns, half, clk, out[out > clk[0]], ctrl


def gain_and_dbug(folder):
    columns, half, clk, out, _ = whole_edges(folder)
    clk_in, clk_out = top.measured_edges(clk, out)
    deviation_in = measure.parity_deviations(measure.periods(clk_in)) * 1e12
    deviation_out = measure.parity_deviations(measure.periods(clk_out)) * 1e12
    gain = measure.rms(deviation_out) / measure.rms(deviation_in)

    # registered outputs read 25 ns after the clk rise that follows each measured edge
    window_slice = top.measured_slice()
    reads = clk[window_slice.start + 1:window_slice.stop] + 25e-9
    time = columns["time"]
    dbug1 = (np.interp(reads, time, columns["v(dbug1)"]) > half).astype(int)
    dbug0 = (np.interp(reads, time, columns["v(dbug0)"]) > half).astype(int)

    figure, axes = small_figure(2)
    cycles = np.arange(1, deviation_in.size + 1)
    axes[0, 0].plot(cycles, deviation_in, "o-", markersize=3, linewidth=0.8, label="clk")
    axes[0, 0].plot(cycles, deviation_out, "s-", markersize=3, linewidth=0.8, label="out")
    axes[0, 0].set_ylabel("period deviation (ps)")
    axes[0, 0].set_title(f"tt, whole circuit, gain {gain:.2f}", fontsize=9)
    axes[0, 0].legend(fontsize=8)
    axes[0, 0].grid(alpha=0.3)
    reads_count = np.arange(1, dbug1.size + 1)
    axes[1, 0].step(reads_count, 2 * dbug1 + dbug0, where="mid")
    axes[1, 0].set_yticks([0, 1, 2, 3], ["00", "01", "10", "11"])
    axes[1, 0].set_ylabel("dbug")
    axes[1, 0].set_xlabel("measured cycle")
    axes[1, 0].grid(alpha=0.3)
    save(figure, "gain_dbug_tt.png")


def ctrl_and_latency(clk, ctrl, out, window_slice):
    """ctrl rise after the clk edge before it, and the out rise after it, for the measured cycles."""
    edge = np.searchsorted(clk, ctrl, side="right") - 1
    delta, latency = [], []
    for rise, k in zip(ctrl, edge):
        later = out[out > rise]
        if later.size and window_slice.start <= k < window_slice.stop:
            delta.append(rise - clk[k])
            latency.append(later[0] - clk[k])
    return np.array(delta) * 1e9, np.array(latency) * 1e9


def latency_against_ctrl(folder):
    _, _, clk, out, ctrl = whole_edges(folder)
    delta, latency = ctrl_and_latency(clk, ctrl, out, top.measured_slice())
    timing, _ = window.timing_of(folder)
    cstart = int(spice.parse_figures((folder / "command.log").read_text())["cstart"])
    report = model.read_report(folder / "model" / f"model_{cstart}_{cstart + tester.WIDTH}.txt")
    model_delta, model_latency = ctrl_and_latency(report.clk * 1e-9, report.ctrl * 1e-9, report.out * 1e-9,
                                                   top.measured_slice())
    # each about its own mean: the model's ctrl is taken at the chain, the circuit's at the logic
    delta, latency = (delta - delta.mean()) * 1e3, (latency - latency.mean()) * 1e3
    model_delta = (model_delta - model_delta.mean()) * 1e3
    model_latency = (model_latency - model_latency.mean()) * 1e3
    slope, offset = np.polyfit(model_delta, model_latency, 1)
    circuit_slope = np.polyfit(delta, latency, 1)[0]
    span = np.linspace(min(delta.min(), model_delta.min()), max(delta.max(), model_delta.max()), 2)

    figure, axes = small_figure()
    axes = axes[0, 0]
    axes.plot(delta, latency, "o", markersize=3, label=f"whole circuit, slope {circuit_slope:.2f}")
    axes.plot(span, offset + slope * span, "-",
              label=f"model, x = {timing.mu_bs_ns / timing.mu_bf_ns:.2f}, slope {slope:.2f}")
    axes.set_xlabel("ctrl rise after clk, from its mean (ps)")
    axes.set_ylabel("out rise after clk, from its mean (ps)")
    axes.set_title("tt, chain latency against the ctrl time, measured cycles", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "latency_tt.png")


def gain_against_x(folder, scratch):
    timing, _ = window.timing_of(folder)
    cstart = int(spice.parse_figures((folder / "command.log").read_text())["cstart"])
    code = tester.Window(codes=[cstart], cstart=cstart, cend=cstart + tester.WIDTH)
    edges = scratch / "long_edges.txt"
    model.write_edges(edges, top.ENABLE_AT * 1e9, modelbench.long_clock(X_CYCLES) * 1e9)
    vvp = model.build(scratch / "model")
    silent, noisy, a_values = [], [], []
    for x in X_POINTS:
        scaled = model.Timing(**{**vars(timing), "mu_bs_ns": timing.mu_bf_ns * x})
        silent.append(modelbench.run_case(vvp, scaled, edges, code, scratch / "run", 0.0, X_CYCLES)["gain"])
        case = modelbench.run_case(vvp, scaled, edges, code, scratch / "run", modelbench.RING_NOISE_NS, X_CYCLES)
        noisy.append(case["gain"])
        a_values.append(case["a"])
    a = float(np.mean(a_values))

    curve = np.linspace(1.0, X_POINTS[-1], 100)
    figure, axes = small_figure()
    axes = axes[0, 0]
    axes.plot(curve, [equation.gain(x, 0.0) for x in curve], "-", color="C0", label="equation, a = 0")
    axes.plot(X_POINTS, silent, "o", color="C0", markersize=4, label="model, silent rings")
    axes.plot(curve, [equation.gain(x, a) for x in curve], "-", color="C1", label=f"equation, a = {a:.2f}")
    axes.plot(X_POINTS, noisy, "s", color="C1", markersize=4, label="model, ring jitter")
    axes.set_xlabel("x = mu_bs / mu_bf")
    axes.set_ylabel("gain")
    axes.set_title(f"tt block runs, code {cstart}, {X_CYCLES} cycles a point", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "model_gain_x.png")


def window_per_run(root, scratch):
    edges = scratch / "edges.txt"
    model.write_edges(edges, top.ENABLE_AT * 1e9, top.clock() * 1e9)
    vvp = model.build(scratch / "model")
    reads = top.MEASURED_PERIODS + 1
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    for row, name in enumerate(RUNS):
        folder = root / name
        timing, _ = window.timing_of(folder)
        passing = []
        for cstart in range(0, 128 - tester.WIDTH):
            report = model.run(vvp, timing, edges, cstart, cstart + tester.WIDTH, scratch / "run")
            dbug = [cycle[3] for cycle in report.cycles]
            if tester.cycle_passes(dbug[:top.measured_slice().stop + 1], reads):
                passing.append(cstart)
        chosen = tester.choose(passing)
        axes.plot(passing, [row] * len(passing), "s", color="C0", markersize=5)
        axes.plot([chosen.cstart], [row], "x", color="C3", markersize=8)
    axes.set_yticks(range(len(RUNS)), [name.replace("tt_sample_", "sample ") for name in RUNS])
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.invert_yaxis()
    axes.set_xlabel("cstart (codes reading 2'b10 on every cycle, x the code taken)")
    axes.set_title("tester window on the model, each run's own block runs", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, "window_codes.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("top", help="the top bench's run folders, one for each corner and sample")
    parser.add_argument("model", help="the model bench's typical run folder")
    options = parser.parse_args()
    root = Path(options.top)
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        gain_and_dbug(root / "tt")
        latency_against_ctrl(root / "tt")
        gain_against_x(Path(options.model), scratch)
        window_per_run(root, scratch)


if __name__ == "__main__":
    main()
