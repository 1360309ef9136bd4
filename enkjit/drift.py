"""Code drift: the code found at 1.8 V and 27 C, on the model at the ends of the ranges."""

import os
import sys
from pathlib import Path

from enkjit import blocks, measure, model, spice, tester, top

SET_AT = (1.8, 27)
CONDITIONS = [(1.62, 27), (1.98, 27), (1.8, -20), (1.8, 85)]


def label(vdd, temp):
    return f"{vdd:.2f}v_{temp}c".replace(".", "p").replace("-", "m")


def timing_at(vdd, temp, folder):
    chain, ring = blocks.run_chain_and_ring(vdd, folder / label(vdd, temp), temp)
    timing, _ = blocks.chain_timing(chain, ring)
    return timing


def misses(report):
    reads = top.MEASURED_PERIODS + 1
    dbug = [cycle[3] for cycle in report.cycles][:top.measured_slice().stop + 1]
    if len(dbug) < reads:
        raise model.ModelError("the model run ends before the measured cycles")
    return sum(value != tester.GOOD for value in dbug[-reads:])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise spice.SimulationError("signoff environment is missing: SIGNOFF_DIR") from None
    folder.mkdir(parents=True, exist_ok=True)

    edges = top.clock()
    edges_path = folder / "edges.txt"
    model.write_edges(edges_path, top.ENABLE_AT * 1e9, edges * 1e9)
    vvp = model.build(folder / "model")

    # block runs of the five conditions in turn: signoff gives the bench one core
    timings = [timing_at(*condition, folder) for condition in [SET_AT, *CONDITIONS]]
    timing_set = timings[0]
    window = top.sweep(vvp, timing_set, edges_path, folder / "model")
    figures = {"cstart": window.cstart, "cend": window.cend, "window_codes": len(window.codes)}
    report = model.run(vvp, timing_set, edges_path, window.cstart, window.cend, folder / "model")
    count_set = max(report.ticks) + window.cstart

    # ctrl after a supply step that follows the measurement: the counts stay, the ring's period moves
    shift = 0.0
    total = 0
    for (vdd, temp), timing in zip(CONDITIONS, timings[1:]):
        if temp == SET_AT[1]:
            # ticks times ns per volt is ps per mV
            shift = max(shift, count_set * abs(timing.tc_e_ns - timing_set.tc_e_ns) / abs(vdd - SET_AT[0]))
        report = model.run(vvp, timing, edges_path, window.cstart, window.cend, folder / "model")
        count = misses(report)
        total += count
        figures[f"misses_{label(vdd, temp)}"] = count
        figures[f"ticks_e_{label(vdd, temp)}"] = report.ticks[0]
        figures[f"ticks_o_{label(vdd, temp)}"] = report.ticks[1]
    figures["misses"] = total
    if shift <= 0.0:
        raise model.ModelError("the ring's period does not move with the supply; no shift per mV")
    figures["ctrl_shift_ps_per_mv"] = shift
    figures["supply_step_mv"] = len(window.codes) * timing_set.tc_e_ns * 1e3 / 2 / shift
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, tester.WindowError, measure.MeasureError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
