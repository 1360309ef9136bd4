"""The tester's window on the model, from block runs already made, at other widths W.

A design aid, not a bench: it reads the chain and counter-ring logs of top or blocks run
folders and runs the tester procedure on the model (top.sweep) for each W = cend - cstart given:

    python3 -m enkjit.window --width 16,14,12 RUN [RUN ...]

It prints, per run folder and W, the highest group of passing codes and the code the tester
would set. Only the fall of ctrl moves with W; the rise, and with it the gain at a given code,
does not.
"""

import argparse
import sys
import tempfile
from pathlib import Path

from enkjit import blocks, measure, model, spice, tester, top


def timing_of(folder):
    folder = Path(folder)
    chain = spice.parse_figures((folder / "chain" / "chain.log").read_text())
    ring = spice.parse_figures((folder / "ring" / "ring.log").read_text())
    return blocks.chain_timing(chain, ring)[0], ring["tc_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="tester window on the model at other widths")
    parser.add_argument("--width", default=str(tester.WIDTH), help="widths W, with commas")
    parser.add_argument("runs", nargs="+", help="run folders holding chain/chain.log and ring/ring.log")
    options = parser.parse_args(argv)
    widths = [int(word) for word in options.width.split(",")]
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        edges = top.clock()
        edges_path = scratch / "edges.txt"
        model.write_edges(edges_path, top.ENABLE_AT * 1e9, edges * 1e9)
        vvp = model.build(scratch / "model")
        for run in options.runs:
            timing, tc = timing_of(run)
            words = [f"{run}: Tc {tc * 1e9:.3f} ns"]
            for width in widths:
                try:
                    found = top.sweep(vvp, timing, edges_path, scratch / "model", width)
                    words.append(f"W {width}: codes {found.codes[0]} to {found.codes[-1]}, cstart {found.cstart}")
                except tester.WindowError:
                    words.append(f"W {width}: no code")
            print("; ".join(words), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, spice.SimulationError, model.ModelError, measure.MeasureError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
