"""Top bench: block runs, tester procedure on the model, then the whole circuit."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from enkjit import blocks, measure, model, spice, tester

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/top/whole.sp"
SEED = 20261222            # the gain run's clock
PROBE_SEED = 20261223      # the history-probe periods
PERIOD = 50e-9
SIGMA = 20e-12
PROBE_STEP = 0.5e-9
ENABLE_AT = 100e-9
# three measurement rounds, the bound, give the first bit_valid on the 25th clk rise
WAKE_EDGES = 25
SPARE_PERIODS = 2
MEASURED_PERIODS = 50
PROBE_PERIODS = 20
MAX_LATENCY = 45e-9


def clock():
    """clk rises: plain periods to wake, the seeded jittered periods, then the probe periods."""
    first = ENABLE_AT + 25e-9
    wake = first + PERIOD * np.arange(WAKE_EDGES)
    jittered = measure.clock_edges(SEED, SPARE_PERIODS + MEASURED_PERIODS + 1, PERIOD, SIGMA,
                                   start=wake[-1] + PERIOD)
    probe = measure.probe_edges(PROBE_SEED, PROBE_PERIODS, PERIOD, PROBE_STEP, start=jittered[-1])
    return np.concatenate((wake, jittered, probe[1:]))


def measured_slice():
    start = WAKE_EDGES + SPARE_PERIODS
    return slice(start, start + MEASURED_PERIODS + 1)


def probe_slice():
    start = measured_slice().stop
    return slice(start, start + PROBE_PERIODS + 1)


def sweep(vvp, timing, edges_path, folder, width=tester.WIDTH):
    """The tester procedure on the model: every 7-bit code with cend = cstart + width."""
    reads = MEASURED_PERIODS + 1
    passing = []
    for cstart in range(0, 128 - width):
        report = model.run(vvp, timing, edges_path, cstart, cstart + width, folder)
        dbug = [cycle[3] for cycle in report.cycles]
        if tester.cycle_passes(dbug[:measured_slice().stop + 1], reads):
            passing.append(cstart)
    return tester.choose(passing, width)


def measured_edges(clk, out):
    """The measured clk rises and the out rise that each of them caused."""
    index = measure.pair_edges(clk, out, MAX_LATENCY)
    window = measured_slice()
    chosen = (index >= window.start) & (index < window.stop)
    if np.count_nonzero(chosen) != MEASURED_PERIODS + 1:
        raise measure.MeasureError(f"{np.count_nonzero(chosen)} out rises follow the measured clk "
                                   f"edges, not {MEASURED_PERIODS + 1}")
    return clk[index[chosen]], out[chosen]


def model_gain(report):
    return measure.jitter_gain(*measured_edges(report.clk * 1e-9, report.out * 1e-9))


def switch_delta(report, timing):
    """Mean time from an edge entering the chain to the ctrl that the logic set for it, in the
    chain block run's terms (ctrl_a ramp start against the enter crossing), measured cycles."""
    clk = report.clk * 1e-9
    logic_ctrl = report.ctrl * 1e-9 - timing.ctrl_ns * 1e-9
    window = measured_slice()
    entered = clk + timing.chain_in_ns * 1e-9
    index = np.searchsorted(clk, logic_ctrl) - 1
    chosen = (index >= window.start) & (index < window.stop)
    if not np.any(chosen):
        raise measure.MeasureError("the model raised no ctrl in the measured cycles")
    return float(np.mean(logic_ctrl[chosen] + blocks.COSIM_DELAY - entered[index[chosen]]))


def build_logic(cstart, cend, folder):
    target = folder / "enkjit_cosim.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "enkjit_cosim",
               f"-Penkjit_cosim.CSTART={cstart}", f"-Penkjit_cosim.CEND={cend}",
               str(ROOT / "benches/top/enkjit_cosim.sv"), str(ROOT / "rtl/enkjit_timing.sv"),
               str(ROOT / "rtl/enkjit_count.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise model.ModelError("logic does not compile:\n" + result.stdout + result.stderr)
    return target


NODES = ["clk", "enable", "xtop.ctrl", "xtop.mode", "xtop.enter", "xtop.out", "bit", "bit_valid",
         "dbug1", "dbug0", "unknown"]


def whole_deck(vdd, method=None, max_step=None):
    """The plain deck with the models and supply filled in, and optionally another integrator."""
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if method:
        body, count = re.subn(r"(?m)^(\.options method=)\w+", rf"\g<1>{method}", body)
        if count != 1:
            raise spice.SimulationError("the deck has no single .options method line")
    if max_step:
        body, count = re.subn(r"(?m)^(tran \S+ \S+ \S+) \S+$", rf"\1 {max_step}", body)
        if count != 1:
            raise spice.SimulationError("the deck has no single tran line with a maximum step")
    return "\n".join([title, *spice.header_lines(), f".param vdd={vdd}", body])


def write_clock(path, edges, vdd):
    points = measure.clock_pwl(edges, vdd)
    pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    path.write_text(f"vclk clk_in 0 pwl({pairs})\n")


def sample_levels(time, value, instants, vdd):
    return (np.interp(instants, time, value) > vdd / 2).astype(int)


def fall_margins(clk, enter, out, mode_rise, mode_fall, window):
    """Least margins of the mode's fall after the edge leaves and before the next edge enters."""
    def following(events, instant):
        index = np.searchsorted(events, instant)
        if index == events.size:
            raise measure.MeasureError(f"no edge follows {instant * 1e9:.3f} ns")
        return events[index]

    after, before = [], []
    for n in range(window.start, window.stop - 1):
        entered = following(enter, clk[n])
        left = following(out, entered)
        next_entered = following(enter, clk[n + 1])
        index = np.searchsorted(mode_rise, left) - 1
        if index < 0:
            raise measure.MeasureError(f"the mode never rose before {left * 1e9:.3f} ns")
        fell = following(mode_fall, mode_rise[index])
        after.append(fell - left)
        before.append(next_entered - fell)
    return min(after), min(before)


def whole_figures(columns, edges, vdd):
    time = columns["time"]
    half = vdd / 2
    if np.any(columns["v(unknown)"] > half):
        raise spice.SimulationError("an unknown value reached the timing logic")

    clk = measure.crossings(time, columns["v(clk)"], half, "rise")
    out = measure.crossings(time, columns["v(xtop.out)"], half, "rise")
    enter = measure.crossings(time, columns["v(xtop.enter)"], half, "rise")
    mode_rise = measure.crossings(time, columns["v(xtop.mode)"], half, "rise")
    mode_fall = measure.crossings(time, columns["v(xtop.mode)"], half, "fall")
    if clk.size != edges.size:
        raise spice.SimulationError(f"{clk.size} clk rises at the pin, {edges.size} were driven")

    measured_in, measured_out = measured_edges(clk, out[out > clk[0]])
    gain = measure.jitter_gain(measured_in, measured_out)
    window = measured_slice()
    # the mechanism, cycle by cycle: each out period on its own and the previous clk period
    fit = measure.period_fit(measured_in, measured_out, clk[window.start - 1])
    probe = probe_slice()

    # the mode rise that clk edge n started comes after edge n + 1
    started = np.searchsorted(clk, mode_rise, side="right") - 2
    keep = (started >= window.start) & (started < window.stop - 1)
    _, ctrl_rms, skew = measure.parity_offsets(clk[started[keep]], mode_rise[keep])

    in_probe = (started >= probe.start - 2) & (started < probe.stop - 1)
    if np.any(np.diff(started[in_probe]) != 1):
        raise measure.MeasureError("a history-probe cycle has no mode rise of its own")
    first = np.count_nonzero(in_probe & (started < probe.start))
    slopes = measure.history_slopes(clk[started[in_probe]], mode_rise[in_probe], first)
    worst = max(range(len(slopes)), key=lambda k: abs(slopes[k][0]))

    after, before = fall_margins(clk, enter, out, mode_rise, mode_fall, window)

    # registered outputs read 25 ns after the clk rise that follows each measured edge
    reads = clk[window.start + 1:window.stop] + 25e-9
    if reads[-1] > time[-1]:
        raise spice.SimulationError("the run ends before the last read")
    dbug1 = sample_levels(time, columns["v(dbug1)"], reads, vdd)
    dbug0 = sample_levels(time, columns["v(dbug0)"], reads, vdd)
    valid = sample_levels(time, columns["v(bit_valid)"], reads, vdd)
    bits = sample_levels(time, columns["v(bit)"], reads, vdd)
    misses = int(np.sum(~((dbug1 == 1) & (dbug0 == 0))))
    flagged = bits[valid == 1]

    enable = measure.crossings(time, columns["v(enable)"], half, "rise")
    first_valid = measure.crossings(time, columns["v(bit_valid)"], half, "rise")
    if enable.size != 1:
        raise spice.SimulationError("enable did not rise once")

    during = (time >= clk[window.start]) & (time <= clk[window.stop - 1])
    current = -np.trapezoid(columns["i(vdd)"][during], time[during]) / (time[during][-1] - time[during][0])

    # the sampler's clock edge, 10 to 90%, over the measured cycles
    _, out_rises = measure.rise_times(time[during], columns["v(xtop.out)"][during], 0.1 * vdd, 0.9 * vdd)
    if out_rises.size == 0:
        raise measure.MeasureError("out does not rise in the measured cycles")

    figures = {
        "gain": gain,
        "dbug_misses": misses,
        "minority_bits": measure.minority(flagged) if flagged.size else 0,
        "valid_bits": int(flagged.size),
        "active_ua": current * 1e6,
        "ctrl_rms_ps": ctrl_rms * 1e12,
        "parity_skew_ps": skew * 1e12,
        "ctrl_history": abs(slopes[worst][0]),
        "ctrl_history_se": slopes[worst][1],
        "fall_after_exit_ns": after * 1e9,
        "fall_before_entry_ns": before * 1e9,
        "out_rise_ps": out_rises.max() * 1e12,
    }
    for parity, (now, earlier, residual) in enumerate(fit):
        figures[f"fit_now_{parity}"] = now
        figures[f"fit_before_{parity}"] = earlier
        figures[f"fit_residual_ps_{parity}"] = residual * 1e12

    # with no bit_valid at all the wake-up has no value, and signoff reports the row unmeasured
    if first_valid.size:
        figures["wakeup_us"] = (first_valid[0] - enable[0]) * 1e6
    else:
        print("top: bit_valid never rose, so wakeup_us is not printed", file=sys.stderr)
    return figures


def run_profile(folder):
    """Where the whole-circuit run spent its time, from ngspice's statistics and event dump."""
    stats = spice.statistics((folder / "whole.log").read_text(errors="replace"))
    events = spice.event_counts(folder / "events.vcd")
    matrix = stats["factor_seconds"] + stats["solve_seconds"]
    figures = {
        "sim_points": stats["points"],
        "sim_rejected": stats["rejected"],
        "sim_iterations_per_point": stats["iterations"] / stats["points"],
        "sim_equations": stats["equations"],
        "sim_seconds": stats["seconds"],
        "sim_ms_per_point": 1e3 * stats["seconds"] / stats["points"],
        "sim_load_pct": 100.0 * stats["load_seconds"] / stats["seconds"],
        "sim_matrix_pct": 100.0 * matrix / stats["seconds"],
        "sim_events": sum(events.values()),
    }
    ticks = [events.get(f"xtop.tick_{parity}_d") for parity in "eo"]
    if None in ticks:
        raise spice.SimulationError("the event dump holds no tick nodes")
    figures["sim_tick_events"] = sum(ticks)
    return figures


def arguments(argv):
    parser = argparse.ArgumentParser(description="enkjit top bench")
    parser.add_argument("--method", choices=["gear", "trap"], help="integration method of the whole run")
    parser.add_argument("--max-step", help="maximum time step of the whole run, such as 5p")
    parser.add_argument("--code-at", metavar="VDD,TEMP",
                        help="take the code from block runs at this supply and temperature instead")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    vdd, folder = spice.corner()
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.process_time()

    chain, ring, fast = blocks.run_all(vdd, folder)
    timing, x = blocks.chain_timing(chain, ring)
    ring_period = fast["ring_period_s"]

    edges = clock()
    edges_path = folder / "edges.txt"
    model.write_edges(edges_path, ENABLE_AT * 1e9, edges * 1e9)
    vvp = model.build(folder / "model")
    if options.code_at:
        code_vdd, code_temp = (float(word) for word in options.code_at.split(","))
        chain_at, ring_at = blocks.run_chain_and_ring(code_vdd, folder / "code_at", code_temp)
        window = sweep(vvp, blocks.chain_timing(chain_at, ring_at)[0], edges_path, folder / "model")
    else:
        window = sweep(vvp, timing, edges_path, folder / "model")
    report = model.run(vvp, timing, edges_path, window.cstart, window.cend, folder / "model")
    gain_model = model_gain(report)

    # the chain's slope just around this code's switch time, printed beside the model's x
    delta = switch_delta(report, timing)
    local = blocks.local_chain(vdd, folder, chain, delta)
    timing_local, x_local = blocks.chain_timing(local, ring, blocks.two_point_x(local))
    gain_model_local = model_gain(model.run(vvp, timing_local, edges_path, window.cstart,
                                            window.cend, folder / "model_local"))

    whole = folder / "whole"
    whole.mkdir(parents=True, exist_ok=True)
    build_logic(window.cstart, window.cend, whole)
    write_clock(whole / "clock.sp", edges, vdd)
    spice.run(whole_deck(vdd, options.method, options.max_step), whole, "whole")
    columns = spice.read_columns(whole / "whole.txt", ["time", *[f"v({n})" for n in NODES], "i(vdd)"])
    figures = whole_figures(columns, edges, vdd)
    figures.update(run_profile(whole))

    figures.update({
        "model_gain": gain_model,
        "model_error_pct": 100.0 * abs(gain_model - figures["gain"]) / figures["gain"],
        "model_gain_local": gain_model_local,
        "x": x,
        "x_local": x_local,
        "lf_ns": chain["core_fast_s"] * 1e9,
        "tc_ns": ring["tc_s"] * 1e9,
        "lf_over_tc": chain["core_fast_s"] / ring["tc_s"],
        "ticks_e": report.ticks[0],
        "ticks_o": report.ticks[1],
        "ring_fraction": measure.fraction(PERIOD / ring_period),
        "ring_mhz": 1e-6 / ring_period,
        "cstart": window.cstart,
        "cend": window.cend,
        "window_codes": len(window.codes),
        "switch_fraction": delta / chain["core_fast_s"],
        "code_margin_ns": tester.margin_codes(window, window.cstart) * ring["tc_s"] * 1e9,
        "cpu_min": (time.process_time() - begun) / 60.0,
    })
    children = os.times()
    figures["cpu_min"] += (children.children_user + children.children_system) / 60.0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, tester.WindowError, measure.MeasureError) as error:
        print(f"top: {error}", file=sys.stderr)
        sys.exit(1)
