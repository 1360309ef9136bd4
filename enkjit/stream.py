"""Long bit streams: the fast ring sampled at the model's out times."""

import argparse
import os
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from enkjit import blocks, health, measure, model, noise, spice, tester, top

ROOT = Path(__file__).resolve().parent.parent
SAMPLER_DECK = ROOT / "benches/sampler.sp"
SAMPLER_CONFIG = ROOT / "signoff/sampler.toml"
SEED = 20261224            # the stream's clk
RING_SEED = 20261225       # the fast ring's own jitter
LONG_BITS = 100_000
SHORT_BITS = 20_000
# a bound on the model's run far above its measured cost, so that only a hung run trips it
SECONDS_PER_EDGE = 0.01


def edges(bits, seed=SEED):
    """clk rises: plain periods to wake as in the gain run, then jittered periods for the bits."""
    first = top.ENABLE_AT + 25e-9
    wake = first + top.PERIOD * np.arange(top.WAKE_EDGES)
    jittered = measure.clock_edges(seed, top.SPARE_PERIODS + bits, top.PERIOD, top.SIGMA,
                                   start=wake[-1] + top.PERIOD)
    return np.concatenate((wake, jittered))


def ring_walk(out, ring_jitter, seed=RING_SEED):
    """The fast ring's own phase error (s) at each out rise, a seeded random walk."""
    generator = np.random.default_rng(seed)
    gaps = np.diff(out, prepend=out[0])
    return np.cumsum(ring_jitter * np.sqrt(gaps / noise.CLK_PERIOD) * generator.standard_normal(out.size))


def sample(out, ring_period, ring_jitter, dead_zone, seed=RING_SEED):
    """The sampler's bit at each out rise (s).

    The ring's phase walks by ring_jitter (rms over one clk period) scaled to each gap between
    samples. The tap is high over the first half of the ring's period. A sample within half the
    dead zone of a tap crossing keeps the latch's previous bit, or 0 before the first clean one,
    so the dead zone adds no randomness of its own.
    """
    out = np.asarray(out, dtype=float)
    if out.ndim != 1 or out.size < 2 or np.any(np.diff(out) <= 0):
        raise measure.MeasureError("out rises must be at least two, in order")
    if ring_period <= 0 or ring_jitter < 0 or dead_zone < 0 or dead_zone >= ring_period / 2:
        raise measure.MeasureError("ring period, ring jitter or dead zone out of range")
    phase = np.mod((out + ring_walk(out, ring_jitter, seed)) / ring_period, 1.0)
    level = (phase < 0.5).astype(np.int8)
    distance = np.minimum(np.abs(phase - 0.5), np.minimum(phase, 1.0 - phase)) * ring_period
    clean = distance >= dead_zone / 2
    last = np.maximum.accumulate(np.where(clean, np.arange(out.size), -1))
    bits = np.where(last >= 0, level[np.maximum(last, 0)], 0).astype(np.int8)
    return bits, int(np.count_nonzero(~clean))


def sampler_ramp(corner, config=SAMPLER_CONFIG):
    """out's rise into the sampler at a corner (s), as the sampler's configuration sets it."""
    with Path(config).open("rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    ramps = [entry.get("params", {}).get("ramp") for entry in corners if entry.get("name") == corner]
    if len(ramps) != 1 or ramps[0] is None:
        raise spice.SimulationError(f"{config} sets no ramp for the corner {corner!r}")
    return float(ramps[0])


def dead_zone(vdd, folder):
    """The sampler bench's dead zone (s), run here on this corner's models and out edge."""
    ramp = sampler_ramp(os.environ.get("SIGNOFF_CORNER"))
    title, body = SAMPLER_DECK.read_text().split("\n", 1)
    deck = "\n".join([title, *spice.header_lines(), f".param vdd={vdd} ramp={ramp}", body])
    figures = spice.run(deck, Path(folder) / "sampler", "sampler", expect=["dead_zone_ps"])
    return figures["dead_zone_ps"] * 1e-12


def stream(vvp, timing, window, ring_period, ring_jitter, dead_zone_s, folder, bits=SHORT_BITS):
    """Bits from one model run of `bits` jittered clk periods at the tester's code, with the
    health tests on them. Returns the bits and a dict of figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clk = edges(bits)
    path = folder / "edges.txt"
    model.write_edges(path, top.ENABLE_AT * 1e9, clk * 1e9)

    begun, before = time.perf_counter(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        report = model.run(vvp, timing, path, window.cstart, window.cend, folder,
                           timeout=120 + SECONDS_PER_EDGE * clk.size)
    except subprocess.TimeoutExpired as error:
        raise model.ModelError(f"the model run of {clk.size} edges timed out") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    index = measure.pair_edges(report.clk, report.out, top.MAX_LATENCY * 1e9)
    start = top.WAKE_EDGES + top.SPARE_PERIODS
    out = report.out[index >= start] * 1e-9
    if out.size < bits:
        raise measure.MeasureError(f"{out.size} out rises follow the stream's clk edges, not {bits}")
    sampled, dead = sample(out, ring_period, ring_jitter, dead_zone_s)
    dbug = [cycle[3] for cycle in report.cycles][start + 1:]
    figures = {
        "bits": int(sampled.size),
        "ones_fraction": float(np.mean(sampled)),
        "markov_entropy": health.markov_entropy(sampled),
        "longest_run": int(health.runs(sampled)[1].max()),
    }
    # with no entropy there is no cutoff, and the caller reports the stream as failed
    if figures["markov_entropy"] > 0.0:
        result = health.assess(sampled)
        figures.update({
            "rct_cutoff": result.rct_cutoff,
            "rct_failures": result.rct_failures,
            "apt_cutoff": result.apt_cutoff,
            "apt_failures": result.apt_failures,
        })
    # the same sampling with no jitter anywhere, whose true entropy is 0
    silent, _ = sample(out[0] + top.PERIOD * np.arange(out.size), ring_period, 0.0, dead_zone_s)
    figures.update({
        "markov_entropy_silent": health.markov_entropy(silent),
        "dead_zone_samples": dead,
        "stream_dbug_misses": sum(value != tester.GOOD for value in dbug),
        "model_edges": int(clk.size),
        "model_cpu_s": cpu,
        "model_wall_s": time.perf_counter() - begun,
        "model_cpu_s_per_1e5_edges": cpu * 1e5 / clk.size,
    })
    return sampled, figures


def short_stream(vvp, timing, window, ring_period, ring_jitter, dead_zone_s, folder):
    """About 2e4 bits, for a bench that has its own block runs and code."""
    return stream(vvp, timing, window, ring_period, ring_jitter, dead_zone_s, folder, SHORT_BITS)


def corner_stream(vdd, folder, bits=LONG_BITS):
    """Block runs, tester code, ring jitter and dead zone at this corner, then the stream."""
    folder = Path(folder)
    chain, ring, fast = blocks.run_all(vdd, folder)
    timing, x = blocks.chain_timing(chain, ring)
    ring_period = fast["ring_period_s"]

    gain_edges = folder / "gain_edges.txt"
    model.write_edges(gain_edges, top.ENABLE_AT * 1e9, top.clock() * 1e9)
    vvp = model.build(folder / "model")
    window = top.sweep(vvp, timing, gain_edges, folder / "model")
    gain = top.model_gain(model.run(vvp, timing, gain_edges, window.cstart, window.cend,
                                    folder / "model"))

    jitter = noise.estimate(vdd, folder / "noise", ring_period=ring_period)
    zone = dead_zone(vdd, folder)
    _, figures = stream(vvp, timing, window, ring_period, jitter.clk_jitter, zone,
                        folder / "stream", bits)
    figures.update({
        "model_gain": gain,
        "x": x,
        "cstart": window.cstart,
        "window_codes": len(window.codes),
        "ring_period_ps": ring_period * 1e12,
        "ring_fraction": measure.fraction(top.PERIOD / ring_period),
        "ring_period_jitter_fs": jitter.period_jitter * 1e15,
        "ring_clk_jitter_ps": jitter.clk_jitter * 1e12,
        "dead_zone_ps": zone * 1e12,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="enkjit bit stream from the model")
    parser.add_argument("--bits", type=int, default=LONG_BITS)
    options = parser.parse_args(argv)
    vdd, folder = spice.corner()
    folder.mkdir(parents=True, exist_ok=True)
    figures = corner_stream(vdd, folder, options.bits)
    print(f"source: model; ring jitter {noise.LABEL}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "rct_cutoff" not in figures:
        raise health.HealthError("the stream's Markov estimate is 0 bits per bit, so no cutoff was set")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, tester.WindowError, measure.MeasureError,
            health.HealthError) as error:
        print(f"stream: {error}", file=sys.stderr)
        sys.exit(1)
