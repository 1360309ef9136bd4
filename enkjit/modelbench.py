"""Model bench: the gain equation against the model with silent and with noisy counter rings."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from enkjit import blocks, equation, health, measure, model, noise, spice, stream, tester, top

SEED = 20261225            # clk of the long runs
RING_SEEDS = (7001, 7002)  # the even and odd rings' jitter
CYCLES = 10000
# white ring jitter of sigma_in^2/mu_in per unit time (ns^2/ns)
RING_NOISE_NS = (top.SIGMA * 1e9) ** 2 / (top.PERIOD * 1e9)
SPREAD_BLOCKS = 20
# the short stream runs at one corner only; make streams runs the long ones at every corner
STREAM_CORNER = "tt"


def long_clock(cycles=CYCLES):
    """Plain periods to wake, then the seeded jittered periods."""
    first = top.ENABLE_AT + 25e-9
    wake = first + top.PERIOD * np.arange(top.WAKE_EDGES)
    # one edge beyond the last measured cycle's ctrl, which rises after the edge that follows
    jittered = measure.clock_edges(SEED, top.SPARE_PERIODS + cycles + 2, top.PERIOD, top.SIGMA,
                                   start=wake[-1] + top.PERIOD)
    return np.concatenate((wake, jittered[1:]))


def measured(report, cycles=CYCLES):
    """Measured clk rises, the out rise each caused, and the ctrl rise each started (s)."""
    clk = report.clk * 1e-9
    out = report.out * 1e-9
    ctrl = report.ctrl * 1e-9
    first = top.WAKE_EDGES + top.SPARE_PERIODS
    index = measure.pair_edges(clk, out, top.MAX_LATENCY)
    caused = (index >= first) & (index <= first + cycles)
    if np.count_nonzero(caused) != cycles + 1:
        raise measure.MeasureError(f"{np.count_nonzero(caused)} out rises follow the {cycles + 1} "
                                   "measured clk rises")
    # the ctrl rise that edge n started comes after edge n + 1
    started = np.searchsorted(clk, ctrl, side="right") - 2
    keep = (started >= first) & (started < first + cycles)
    if np.count_nonzero(keep) != cycles or np.any(np.diff(started[keep]) != 1):
        raise measure.MeasureError("a measured cycle has no ctrl rise of its own")
    return clk[index[caused]], out[caused], clk[started[keep]], ctrl[keep]


def ring_variance_ratio(clk_in, starts, rises):
    """a: variance of ctrl - clk(n) over that of the clk period, each about its parity mean."""
    crise = measure.parity_deviations(rises - starts)
    period = measure.parity_deviations(measure.periods(clk_in))
    return float(np.mean(crise ** 2) / np.mean(period ** 2))


def gain_spread(clk_in, out):
    """Standard error of the gain, from the scatter of the gains of consecutive blocks."""
    size = (clk_in.size - 1) // SPREAD_BLOCKS
    if size < 10 or size % 2:
        raise measure.MeasureError(f"{clk_in.size} edges do not split into {SPREAD_BLOCKS} blocks")
    gains = [measure.jitter_gain(clk_in[k * size:(k + 1) * size + 1], out[k * size:(k + 1) * size + 1])
             for k in range(SPREAD_BLOCKS)]
    return float(np.std(gains, ddof=1) / np.sqrt(SPREAD_BLOCKS))


def run_case(vvp, timing, edges_path, window, folder, ring_noise_ns, cycles=CYCLES):
    report = model.run(vvp, timing, edges_path, window.cstart, window.cend, folder,
                       ring_noise_ns=ring_noise_ns, seeds=RING_SEEDS, timeout=1800)
    clk_in, out, starts, rises = measured(report, cycles)
    gain = measure.jitter_gain(clk_in, out)
    return {
        "gain": gain,
        "spread": gain_spread(clk_in, out),
        "a": ring_variance_ratio(clk_in, starts, rises),
        "crise_ns": float(np.mean(rises - starts)) * 1e9,
    }


def short_stream(vdd, folder, vvp, timing, window):
    """The fast ring's jitter (estimate from .noise), the sampler's dead zone and a short stream
    from the silent model at the tester's code, with its health tests."""
    fast = spice.run(blocks.deck("fastring", vdd), folder / "fastring", "fastring", expect=["ring_period_s"])
    period = fast["ring_period_s"]
    jitter = noise.estimate(vdd, folder / "noise", ring_period=period)
    zone = stream.dead_zone(vdd, folder)
    _, result = stream.short_stream(vvp, timing, window, period, jitter.clk_jitter, zone, folder / "stream")
    if "rct_cutoff" not in result:
        raise health.HealthError("the short stream's Markov estimate is 0 bits per bit, so no cutoff was set")
    figures = {
        "ring_period_jitter_fs": jitter.period_jitter * 1e15,
        "ring_clk_jitter_ps": jitter.clk_jitter * 1e12,
        "dead_zone_ps": zone * 1e12,
    }
    for name in ("bits", "ones_fraction", "markov_entropy", "markov_entropy_silent", "longest_run",
                 "rct_cutoff", "rct_failures", "apt_cutoff", "apt_failures", "dead_zone_samples",
                 "stream_dbug_misses"):
        figures[name if name.startswith("stream_") else f"stream_{name}"] = result[name]
    return figures


def main():
    vdd, folder = spice.corner()
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.process_time()

    chain, ring = blocks.run_chain_and_ring(vdd, folder)
    timing, _ = blocks.chain_timing(chain, ring)
    x = timing.mu_bs_ns / timing.mu_bf_ns

    sweep_edges = folder / "edges.txt"
    model.write_edges(sweep_edges, top.ENABLE_AT * 1e9, top.clock() * 1e9)
    vvp = model.build(folder / "model")
    window = top.sweep(vvp, timing, sweep_edges, folder / "model")

    long_edges = folder / "long_edges.txt"
    model.write_edges(long_edges, top.ENABLE_AT * 1e9, long_clock() * 1e9)
    silent = run_case(vvp, timing, long_edges, window, folder / "silent", 0.0)
    noisy = run_case(vvp, timing, long_edges, window, folder / "noisy", RING_NOISE_NS)

    error_silent = equation.error_pct(silent["gain"], x, 0.0)
    error_noisy = equation.error_pct(noisy["gain"], x, noisy["a"])
    figures = {
        "x": x,
        "stages": timing.stages,
        "cstart": window.cstart,
        "cycles": CYCLES,
        "gain_silent": silent["gain"],
        "equation_silent": equation.gain(x, 0.0),
        "a_silent": silent["a"],
        "error_silent_pct": error_silent,
        "gain_noisy": noisy["gain"],
        "equation_noisy": equation.gain(x, noisy["a"]),
        "a": noisy["a"],
        "a_latency": noisy["crise_ns"] / (top.PERIOD * 1e9),
        "error_noisy_pct": error_noisy,
        "spread_silent_pct": 100.0 * silent["spread"] / silent["gain"],
        "spread_noisy_pct": 100.0 * noisy["spread"] / noisy["gain"],
        "equation_error_pct": max(error_silent, error_noisy),
    }
    if os.environ.get("SIGNOFF_CORNER") == STREAM_CORNER:
        figures.update(short_stream(vdd, folder, vvp, timing, window))

    children = os.times()
    figures["cpu_min"] = (time.process_time() - begun + children.children_user
                          + children.children_system) / 60.0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, tester.WindowError, measure.MeasureError,
            health.HealthError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
