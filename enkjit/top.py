"""Top bench: block runs, tester procedure on the model, then the whole circuit.

Run by signoff as a command bench, once for each corner and sample, from the project's root.
Prints every figure as "name = number"; exits non-zero when a run fails.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from enkjit import measure, model, spice, tester

ROOT = Path(__file__).resolve().parent.parent
SEED = 20261222            # the gain run's clock
PERIOD = 50e-9
SIGMA = 20e-12
ENABLE_AT = 100e-9
WAKE_EDGES = 16            # reset, warm-up and bias start-up
SPARE_PERIODS = 2
MEASURED_PERIODS = 50
COSIM_DELAY = 0.3e-9       # d_cosim output delay, about a kit flop's clock to q
STAGES = 6
MAX_LATENCY = 45e-9


def corner():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"signoff environment is missing: {error}") from None
    return vdd, folder


def block_deck(name, vdd):
    body = (ROOT / "benches/top" / f"{name}.cir").read_text()
    lines = [f"enkjit {name} block run", *spice.header_lines(), f".param vdd={vdd}", body, ".end", ""]
    return "\n".join(lines)


def block_runs(vdd, folder):
    chain = spice.run(block_deck("chain", vdd), folder / "chain", "chain",
                      expect=["clk_in_s", "chain_in_s", "chain_out_s", "out_s", "core_fast_s",
                              "ctrl_first_s", "core_first_s", "ctrl_second_s", "core_second_s"])
    ring = spice.run(block_deck("ring", vdd), folder / "ring", "ring",
                     expect=["ring_start_s", "ring_start_first_s", "tc_s"])
    fast = spice.run(block_deck("fastring", vdd), folder / "fastring", "fastring",
                     expect=["ring_period_s"])
    return chain, ring, fast


def chain_timing(chain, ring):
    """Model delays from the block runs.

    The chain's x is taken from the slope of its latency against the ctrl time in mid-flight,
    which is what the gain sees, and the ctrl delay inside the chain from where that line
    meets the stage model.
    """
    slope = (chain["core_first_s"] - chain["core_second_s"]) / (chain["ctrl_second_s"] - chain["ctrl_first_s"])
    x = 1.0 + slope
    if not 1.0 < x < 50.0:
        raise spice.SimulationError(f"chain x of {x:.3f} from the mid-flight runs is not physical")
    mu_bf = chain["core_fast_s"] / STAGES
    mu_bs = x * mu_bf
    switch = (STAGES * mu_bs - chain["core_first_s"]) / (x - 1.0)
    ctrl_delay = switch - chain["ctrl_first_s"]
    ns = 1e9
    timing = model.Timing(
        clk_in_ns=chain["clk_in_s"] * ns,
        run_ns=COSIM_DELAY * ns,
        tick_ns=0.001,
        ctrl_ns=max((COSIM_DELAY + ctrl_delay) * ns, 0.001),
        out_ns=chain["out_s"] * ns,
        ring_start_ns=ring["ring_start_s"] * ns,
        tc_e_ns=ring["tc_s"] * ns,
        tc_o_ns=ring["tc_s"] * ns,
        chain_in_ns=chain["chain_in_s"] * ns,
        chain_out_ns=chain["chain_out_s"] * ns,
        mu_bf_ns=mu_bf * ns,
        mu_bs_ns=mu_bs * ns,
        stages=STAGES,
    )
    return timing, x


def clock():
    """Enable time and clk rises: plain periods to wake, then the seeded jittered periods."""
    first = ENABLE_AT + 25e-9
    wake = first + PERIOD * np.arange(WAKE_EDGES)
    jittered = measure.clock_edges(SEED, SPARE_PERIODS + MEASURED_PERIODS + 1, PERIOD, SIGMA,
                                   start=wake[-1] + PERIOD)
    return np.concatenate((wake, jittered))


def measured_slice():
    start = WAKE_EDGES + SPARE_PERIODS
    return slice(start, start + MEASURED_PERIODS + 1)


def sweep(vvp, timing, edges_path, folder):
    reads = MEASURED_PERIODS + 1
    passing = []
    for cstart in range(5, 128 - tester.WIDTH):
        report = model.run(vvp, timing, edges_path, cstart, cstart + tester.WIDTH, folder)
        if tester.cycle_passes([cycle[3] for cycle in report.cycles], reads):
            passing.append(cstart)
    return tester.choose(passing)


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


NODES = ["clk", "enable", "xtop.ctrl", "xtop.out", "bit", "bit_valid", "dbug1", "dbug0", "unknown"]


def whole_deck(vdd, vvp, edges, stop):
    points = measure.clock_pwl(edges, vdd)
    clk_pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    enable_pwl = f"0 0 {ENABLE_AT - 50e-12:.6e} 0 {ENABLE_AT + 50e-12:.6e} {vdd}"
    saved = " ".join(f"v({node})" for node in NODES) + " i(vdd)"
    lines = [
        "enkjit whole circuit from enable low, seeded 20 ps clock",
        *spice.header_lines(),
        f".param vdd={vdd}",
        f".include {ROOT / 'top/enkjit_top.spice'}",
        f'.model enkjit_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p',
        # trapezoidal integration stopped with a time step too small at fast_hot
        ".options method=gear",
        "vdd vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        f"venable enable_in 0 pwl({enable_pwl})",
        "xenable enable_in 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_4",
        f"vclk clk_in 0 pwl({clk_pwl})",
        "xclk clk_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_4",
        "xtop vdd vdd_logic 0 enable clk bit bit_valid dbug1 dbug0 unknown enkjit_top",
        "cbit bit 0 5f",
        "cvalid bit_valid 0 5f",
        "cdbug1 dbug1 0 5f",
        "cdbug0 dbug0 0 5f",
        ".control",
        f"save {saved}",
        f"tran 5p {stop:.6e} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata whole.txt {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sample_levels(time, value, instants, vdd):
    return (np.interp(instants, time, value) > vdd / 2).astype(int)


def whole_figures(columns, edges, vdd):
    time = columns["time"]
    half = vdd / 2
    if np.any(columns["v(unknown)"] > half):
        raise spice.SimulationError("an unknown value reached the timing logic")

    clk = measure.crossings(time, columns["v(clk)"], half, "rise")
    out = measure.crossings(time, columns["v(xtop.out)"], half, "rise")
    ctrl = measure.crossings(time, columns["v(xtop.ctrl)"], half, "rise")
    if clk.size != edges.size:
        raise spice.SimulationError(f"{clk.size} clk rises at the pin, {edges.size} were driven")

    gain = measure.jitter_gain(*measured_edges(clk, out[out > clk[0]]))
    window = measured_slice()

    # ctrl of edge n + 1 is started by edge n
    ctrl_start = np.searchsorted(clk, ctrl, side="right") - 2
    keep = (ctrl_start >= window.start) & (ctrl_start < window.stop - 1)
    _, ctrl_rms, skew = measure.parity_offsets(clk[ctrl_start[keep]], ctrl[keep])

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

    figures = {
        "gain": gain,
        "dbug_misses": misses,
        "minority_bits": measure.minority(flagged) if flagged.size else 0,
        "valid_bits": int(flagged.size),
        "active_ua": current * 1e6,
        "ctrl_rms_ps": ctrl_rms * 1e12,
        "parity_skew_ps": skew * 1e12,
    }

    # with no bit_valid at all the wake-up has no value, and signoff reports the row unmeasured
    if first_valid.size:
        figures["wakeup_us"] = (first_valid[0] - enable[0]) * 1e6
    else:
        print("top: bit_valid never rose, so wakeup_us is not printed", file=sys.stderr)
    return figures


def main():
    vdd, folder = corner()
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.process_time()

    chain, ring, fast = block_runs(vdd, folder)
    timing, x = chain_timing(chain, ring)
    ring_period = fast["ring_period_s"]

    edges = clock()
    edges_path = folder / "edges.txt"
    model.write_edges(edges_path, ENABLE_AT * 1e9, edges * 1e9)
    vvp = model.build(folder / "model")
    window = sweep(vvp, timing, edges_path, folder / "model")
    report = model.run(vvp, timing, edges_path, window.cstart, window.cend, folder / "model")
    gain_model = model_gain(report)

    logic = build_logic(window.cstart, window.cend, folder)
    stop = edges[-1] + 40e-9
    whole = folder / "whole"
    spice.run(whole_deck(vdd, logic, edges, stop), whole, "whole")
    columns = spice.read_columns(whole / "whole.txt", ["time", *[f"v({n})" for n in NODES], "i(vdd)"])
    figures = whole_figures(columns, edges, vdd)

    figures.update({
        "model_gain": gain_model,
        "model_error_pct": 100.0 * abs(gain_model - figures["gain"]) / figures["gain"],
        "x": x,
        "tc_ns": ring["tc_s"] * 1e9,
        "ring_fraction": measure.fraction(PERIOD / ring_period),
        "cstart": window.cstart,
        "cend": window.cend,
        "window_codes": len(window.codes),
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
