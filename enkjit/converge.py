import argparse
import sys
from pathlib import Path

import numpy as np

from enkjit import measure, spice, top

# clk edges further apart than this belong to another clock
SAME_EDGE = 1e-12


def run_edges(folder, vdd):
    """The measured clk rises of a run and the out rise that each caused."""
    columns = spice.read_columns(Path(folder) / "whole" / "whole.txt", ["time", "v(clk)", "v(xtop.out)"])
    clk = measure.crossings(columns["time"], columns["v(clk)"], vdd / 2, "rise")
    out = measure.crossings(columns["time"], columns["v(xtop.out)"], vdd / 2, "rise")
    return top.measured_edges(clk, out[out > clk[0]])


def compare(reference, run):
    """Figures of run against reference, both given as (clk edges, out edges) of the same cycles.

    Raises MeasureError when the two runs were not driven by the same clk edges.
    """
    clk_ref, out_ref = (np.asarray(edges, dtype=float) for edges in reference)
    clk_run, out_run = (np.asarray(edges, dtype=float) for edges in run)
    if clk_ref.shape != clk_run.shape or np.max(np.abs(clk_ref - clk_run)) > SAME_EDGE:
        raise measure.MeasureError("the two runs were not driven by the same clk edges")
    deviation_in = measure.parity_deviations(measure.periods(clk_ref))
    deviation_ref = measure.parity_deviations(measure.periods(out_ref))
    deviation_run = measure.parity_deviations(measure.periods(out_run))
    gain_ref = measure.jitter_gain(clk_ref, out_ref)
    gain_run = measure.jitter_gain(clk_run, out_run)
    figures = {
        "gain_reference": gain_ref,
        "gain": gain_run,
        "gain_change_pct": 100.0 * (gain_run - gain_ref) / gain_ref,
        "out_difference_ps": measure.rms(deviation_run - deviation_ref) * 1e12,
        "out_reference_ps": measure.rms(deviation_ref) * 1e12,
        "correlation": float(np.corrcoef(deviation_ref, deviation_run)[0, 1]),
        "slope_on_reference": float(np.polyfit(deviation_ref, deviation_run, 1)[0]),
        "latency_reference_ns": float(np.mean(out_ref - clk_ref)) * 1e9,
        "latency_ns": float(np.mean(out_run - clk_run)) * 1e9,
    }
    for parity in (0, 1):
        sigma_in = measure.rms(deviation_in[parity::2])
        figures[f"gain_reference_{parity}"] = measure.rms(deviation_ref[parity::2]) / sigma_in
        figures[f"gain_{parity}"] = measure.rms(deviation_run[parity::2]) / sigma_in
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare whole-circuit runs cycle by cycle")
    parser.add_argument("reference", help="run folder of the reference, such as the gear run")
    parser.add_argument("runs", nargs="+", help="run folders to compare with it")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the runs; edges at half")
    options = parser.parse_args(argv)
    reference = run_edges(options.reference, options.vdd)
    for folder in options.runs:
        print(f"{folder} against {options.reference}:")
        for name, value in compare(reference, run_edges(folder, options.vdd)).items():
            print(f"  {name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, spice.SimulationError, measure.MeasureError) as error:
        print(f"converge: {error}", file=sys.stderr)
        sys.exit(1)
