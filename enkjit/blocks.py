"""Block runs of the chain and the rings, and the model's delays taken from them."""

import re
import sys
from pathlib import Path

from enkjit import model, spice

ROOT = Path(__file__).resolve().parent.parent
COSIM_DELAY = 0.3e-9       # d_cosim output delay, about a kit flop's clock to q
DAC_HALF_RAMP = 25e-12     # half the dac bridge's 50 ps ramp
STAGES = 6

CHAIN_FIGURES = ["clk_in_s", "chain_in_s", "chain_out_s", "out_s", "core_fast_s", "ctrl_first_s",
                 "core_first_s", "ctrl_second_s", "core_second_s", "enter_s", "mode_s", "ctrl_a_mode_s"]


SWEEP_FIGURES = ["chain_x", "chain_linearity_pct", "chain_flight_ns"]
# x at this step is within 0.01% of the chain configuration's 20 ps (tt, drawn chain)
SWEEP_STEP = "50p"
DECKS = {"chain": "benches/lcchain/top.cir", "ring": "benches/top/ring.cir",
         "fastring": "benches/top/fastring.cir"}


def preamble(title, vdd, temp=None, *options):
    lines = [title, *spice.header_lines(), f".param vdd={vdd}", *options]
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines


def deck(name, vdd, temp=None, ctrl_at=None):
    body = (ROOT / DECKS[name]).read_text()
    if ctrl_at:
        for key, fraction in zip(("first_at", "second_at"), ctrl_at):
            body, count = re.subn(rf"(?m)^set {key} = \S+$", f"set {key} = {fraction:.6f}", body)
            if count != 1:
                raise spice.SimulationError(f"the {name} deck has no single {key} line")
    return "\n".join([*preamble(f"enkjit {name} block run", vdd, temp, ".options klu"), body, ".end", ""])


def sweep_deck(vdd, temp=None, max_step=SWEEP_STEP):
    """The chain configuration's own deck, whose least-squares slope is the chain's x."""
    text, count = re.subn(r"(?m)^set max_step = \S+$", f"set max_step = {max_step}",
                          (ROOT / "benches/lcchain/chain.sp").read_text())
    if count != 1:
        raise spice.SimulationError("the chain's sweep deck has no single max_step line")
    title, *body = text.splitlines()
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join([*preamble(title, vdd, temp), *body, ".end", ""])


def run_chain_and_ring(vdd, folder, temp=None):
    folder = Path(folder)
    chain = spice.run(deck("chain", vdd, temp), folder / "chain", "chain", expect=CHAIN_FIGURES)
    sweep = spice.run(sweep_deck(vdd, temp), folder / "sweep", "sweep", expect=SWEEP_FIGURES)
    chain.update(sweep)
    ring = spice.run(deck("ring", vdd, temp), folder / "ring", "ring",
                     expect=["ring_start_s", "ring_start_first_s", "tc_s"])
    return chain, ring


def local_chain(vdd, folder, chain, delta, half_width=0.1e-9):
    """Chain runs with ctrl just before and after delta, the switch time after the edge enters.

    The latency falls along a staircase of two stage delays, so the slope that the gain sees is
    the one at the code's own switch time.
    """
    core = chain["core_fast_s"]
    ctrl_at = ((delta - half_width) / core, (delta + half_width) / core)
    if not 0.0 < ctrl_at[0] < ctrl_at[1] < 1.0:
        raise spice.SimulationError(f"the switch time {delta * 1e9:.3f} ns is outside the flight")
    return spice.run(deck("chain", vdd, ctrl_at=ctrl_at), Path(folder) / "chain_local", "chain",
                     expect=CHAIN_FIGURES)


def run_all(vdd, folder):
    chain, ring = run_chain_and_ring(vdd, folder)
    fast = spice.run(deck("fastring", vdd), Path(folder) / "fastring", "fastring",
                     expect=["ring_period_s"])
    return chain, ring, fast


def two_point_x(chain):
    """x from the slope between the two mid-flight runs of a chain block run."""
    return 1.0 + (chain["core_first_s"] - chain["core_second_s"]) / (chain["ctrl_second_s"] - chain["ctrl_first_s"])


def chain_timing(chain, ring, x=None):
    """Model delays from the block runs, and the chain's x.

    x is the chain configuration's own figure, one minus the least-squares slope of the latency
    against the switch time over 0.15 to 0.85 of the flight. The ctrl delay inside the chain is
    where lines of that slope through the two mid-flight runs meet the stage model. A given x
    takes its place, as for the local slope around a code's switch time.
    """
    if x is None:
        x = chain["chain_x"]
    if not 1.0 < x < 50.0:
        raise spice.SimulationError(f"chain x of {x:.3f} is not physical")
    mu_bf = chain["core_fast_s"] / STAGES
    mu_bs = x * mu_bf
    ctrl_delay = sum((STAGES * mu_bs - chain[f"core_{run}_s"]) / (x - 1.0) - chain[f"ctrl_{run}_s"]
                     for run in ("first", "second")) / 2
    ns = 1e9
    timing = model.Timing(
        clk_in_ns=chain["clk_in_s"] * ns,
        run_ns=COSIM_DELAY * ns,
        tick_ns=0.001,
        ctrl_ns=max((COSIM_DELAY + ctrl_delay) * ns, 0.001),
        out_ns=chain["out_s"] * ns,
        enter_ns=chain["enter_s"] * ns,
        mode_ns=(COSIM_DELAY + DAC_HALF_RAMP + chain["ctrl_a_mode_s"] + chain["mode_s"]) * ns,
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


def main():
    vdd, folder = spice.corner()
    chain, ring, fast = run_all(vdd, folder)
    _, x = chain_timing(chain, ring)
    figures = {
        "x": x,
        "lf_ns": chain["core_fast_s"] * 1e9,
        "tc_ns": ring["tc_s"] * 1e9,
        "lf_over_tc": chain["core_fast_s"] / ring["tc_s"],
        "ring_start_ns": ring["ring_start_s"] * 1e9,
        "ring_mhz": 1e-6 / fast["ring_period_s"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
