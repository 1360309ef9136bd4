import os
import sys
from pathlib import Path

import numpy as np

from enkjit import spice

COLUMNS = ["time", "v(tick_e_rx)", "v(tick_o_rx)", "v(xringe.pgate)", "v(xringe.ngate)",
           "v(pringe)", "v(nringe)"]
FIRST_NS = 475.0
ON_NS = 200.0
ROUND_NS = 250.0
WINDOWS = 7


def rising(t, v, threshold):
    """Time of the first sample above threshold after each rise, not interpolated."""
    high = v > threshold
    return t[np.nonzero(~high[:-1] & high[1:])[0] + 1]


def windows(columns, vdd):
    """Per window: the two counts and the even ring's source gates against their lines, in mV."""
    t = columns["time"]
    ticks_e = rising(t, columns["v(tick_e_rx)"], vdd / 2)
    ticks_o = rising(t, columns["v(tick_o_rx)"], vdd / 2)
    pgate = columns["v(xringe.pgate)"] - columns["v(pringe)"]
    ngate = columns["v(xringe.ngate)"] - columns["v(nringe)"]
    rows = []
    for k in range(WINDOWS):
        start = (FIRST_NS + ROUND_NS * k) * 1e-9
        stop = start + ON_NS * 1e-9
        # ticks that the run's fall lets through within its 1 ns buffer delay still count
        count_e = int(np.sum((ticks_e > start) & (ticks_e < stop + 1e-9)))
        count_o = int(np.sum((ticks_o > start) & (ticks_o < stop + 1e-9)))
        at = np.searchsorted(t, stop) - 1
        rows.append((count_e, count_o, pgate[at] * 1e3, ngate[at] * 1e3))
    return rows


def agreed_window(rows):
    """First window whose sum is within one tick of the window before, or None."""
    sums = [row[0] + row[1] for row in rows]
    return next((k for k in range(1, len(sums)) if abs(sums[k] - sums[k - 1]) <= 1), None)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = windows(spice.read_columns(folder / "wake.txt", COLUMNS), vdd)
    for k, (count_e, count_o, pgate, ngate) in enumerate(rows):
        print(f"count_e_{k} = {count_e}")
        print(f"count_o_{k} = {count_o}")
        print(f"pgate_offset_mv_{k} = {pgate:.4g}")
        print(f"ngate_offset_mv_{k} = {ngate:.4g}")
    agreed = agreed_window(rows)
    if agreed is None:
        print("wake: no two windows in a row agree within one tick", file=sys.stderr)
        sys.exit(1)
    print(f"agreed_window = {agreed}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, spice.SimulationError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
