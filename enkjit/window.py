"""Tester window and ctrl fall margins on the model, from block runs already made (a design aid)."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from enkjit import blocks, measure, model, spice, tester, top

PERIOD_NS = top.PERIOD * 1e9


def timing_of(folder):
    folder = Path(folder)
    chain = spice.parse_figures((folder / "chain" / "chain.log").read_text())
    chain.update(spice.parse_figures((folder / "sweep" / "sweep.log").read_text()))
    ring = spice.parse_figures((folder / "ring" / "ring.log").read_text())
    return blocks.chain_timing(chain, ring)[0], ring["tc_s"]


def build(folder, lead=None):
    """The model, with the RTL's own fall lead or another one set by defparam."""
    if lead is None:
        return model.build(folder)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setting = folder / f"lead_{lead}.sv"
    setting.write_text(f"module enkjit_lead;\n    defparam enkjit_model.timing.FALL_LEAD = {lead};\nendmodule\n")
    target = folder / f"enkjit_model_lead_{lead}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "enkjit_model", "-s", "enkjit_lead",
               *[str(model.ROOT / source) for source in model.SOURCES], str(setting)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise model.ModelError("model does not compile:\n" + result.stdout + result.stderr)
    return target


def fall_margins(report, timing):
    """Least time from the edge leaving the chain to ctrl's fall, and from the fall to the next
    edge entering, over the measured cycles (ns); None for a rise that never falls."""
    entered = report.clk + timing.chain_in_ns
    left = report.out - timing.chain_out_ns
    window = top.measured_slice()
    after, before = [], []
    for rise in report.ctrl:
        flight = np.searchsorted(entered, rise) - 1
        if not window.start <= flight < window.stop - 1:
            continue
        falls = report.fall[report.fall > rise]
        exits = left[left > entered[flight]]
        if falls.size == 0 or exits.size == 0:
            return None
        after.append(falls[0] - exits[0])
        before.append(entered[flight + 1] - falls[0])
    if not after:
        raise measure.MeasureError("the model raised no ctrl in the measured cycles")
    return min(after), min(before)


def scaled(timing, scale):
    return model.Timing(**{**vars(timing), "tc_e_ns": timing.tc_e_ns * scale,
                           "tc_o_ns": timing.tc_o_ns * scale})


def worst_lead_margin(vvp, timing, window, lead, edges_path, folder, steps=120):
    """Least fall-before-entry margin over counter periods at which tick N - lead comes before
    tick cend, from the shortest such period to 15% beyond the run's own. The sweep moves the
    count's fraction through every value."""
    shortest = PERIOD_NS / (window.cend + lead + 2)
    longest = max(timing.tc_e_ns, shortest) * 1.15
    worst = None
    for tc in np.linspace(shortest, longest, steps):
        report = model.run(vvp, scaled(timing, tc / timing.tc_e_ns), edges_path, window.cstart,
                           window.cend, folder)
        if min(report.ticks) - lead > window.cend:
            continue
        margins = fall_margins(report, timing)
        if margins is None:
            return tc, None
        if worst is None or margins[1] < worst[1]:
            worst = (tc, margins[1])
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="tester window and fall margins on the model")
    parser.add_argument("--width", default=str(tester.WIDTH), help="widths W, with commas")
    parser.add_argument("--lead", help="fall leads F in ticks, with commas; default the RTL's")
    parser.add_argument("runs", nargs="+", help="run folders holding chain/chain.log and ring/ring.log")
    options = parser.parse_args(argv)
    widths = [int(word) for word in options.width.split(",")]
    leads = [int(word) for word in options.lead.split(",")] if options.lead else [None]
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        edges_path = scratch / "edges.txt"
        model.write_edges(edges_path, top.ENABLE_AT * 1e9, top.clock() * 1e9)
        for lead in leads:
            vvp = build(scratch / "model", lead)
            for run in options.runs:
                timing, tc = timing_of(run)
                for width in widths:
                    words = [f"{run}: Tc {tc * 1e9:.3f} ns, F {'RTL' if lead is None else lead}, W {width}"]
                    try:
                        found = top.sweep(vvp, timing, edges_path, scratch / "model", width)
                    except tester.WindowError:
                        print("; ".join(words + ["no code"]), flush=True)
                        continue
                    report = model.run(vvp, timing, edges_path, found.cstart, found.cend, scratch / "model")
                    flight = top.switch_delta(report, timing) * 1e9 / (timing.mu_bf_ns * timing.stages)
                    words.append(f"codes {found.codes[0]} to {found.codes[-1]}, cstart {found.cstart}, "
                                 f"switch at {flight:.2f} of the fast flight, "
                                 f"N {report.ticks[0]} and {report.ticks[1]}")
                    margins = fall_margins(report, timing)
                    words.append("ctrl stays high" if margins is None else
                                 f"fall {margins[0]:.2f} ns after exit, {margins[1]:.2f} ns before entry")
                    if lead is not None:
                        worst = worst_lead_margin(vvp, timing, found, lead, edges_path, scratch / "model")
                        if worst is None:
                            words.append("tick cend governs at every period swept")
                        elif worst[1] is None:
                            words.append(f"ctrl stays high at Tc {worst[0]:.3f} ns")
                        else:
                            words.append(f"least {worst[1]:.2f} ns before entry where N - F governs "
                                         f"(Tc {worst[0]:.3f} ns)")
                    print("; ".join(words), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, spice.SimulationError, model.ModelError, measure.MeasureError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
