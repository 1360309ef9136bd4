import os
import re
import sys
from pathlib import Path

import numpy as np

from enkjit import measure, spice

CLOCK = "v(x1.clk)"
SITE = re.compile(r"^v\(x(\d+)\.raw\)$")
STEADY = 0.3e-9
FIRST_READ = 2e-9
LAST_READ = 0.1e-9


class DecisionError(ValueError):
    """A run whose decisions cannot be judged."""


def site_names(path):
    """Site numbers in the order that the wrdata header lists them."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    with path.open() as handle:
        header = handle.readline().split()
    sites = [int(match.group(1)) for match in map(SITE.match, header) if match]
    if not sites:
        raise DecisionError(f"{path} holds no sampler output")
    return sites


def judge(time, clock, sites, vdd):
    """Each steady decision of each site, as (site, edge, expected, right, margin).

    sites maps a site number to its (inp, inn, raw) traces. An edge is steady when inp - inn keeps
    its sign for STEADY on either side of out's half-supply rise. raw is read from FIRST_READ after
    that rise up to LAST_READ before the next, and must stay within 10% of the expected rail.
    """
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    if rises.size == 0:
        raise DecisionError("out never rises")
    ends = np.append(rises[1:] - LAST_READ, time[-1])
    results = []
    for site, (inp, inn, raw) in sorted(sites.items()):
        difference = np.asarray(inp) - np.asarray(inn)
        flips = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, edge)
                                        for edge in ("rise", "fall")]))
        for edge, (rise, end) in enumerate(zip(rises, ends), 1):
            margin = np.min(np.abs(flips - rise)) if flips.size else np.inf
            if margin < STEADY:
                raise DecisionError(f"site {site}, edge {edge}: an input edge lies {margin * 1e12:.0f} ps "
                                    f"from out's rise")
            read = (time >= rise + FIRST_READ) & (time <= end)
            if not np.any(read):
                raise DecisionError(f"site {site}, edge {edge}: no time point to read raw")
            expected = bool(np.interp(rise, time, difference) > 0)
            if expected:
                right = bool(np.min(raw[read]) > 0.9 * vdd)
            else:
                right = bool(np.max(raw[read]) < 0.1 * vdd)
            results.append((site, edge, expected, right, margin))
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = folder / "decisions.txt"
    numbers = site_names(path)
    names = ["time", CLOCK] + [f"v(x{n}.{node})" for n in numbers for node in ("inp", "inn", "raw")]
    columns = spice.read_columns(path, names)
    sites = {n: tuple(columns[f"v(x{n}.{node})"] for node in ("inp", "inn", "raw")) for n in numbers}
    results = judge(columns["time"], columns[CLOCK], sites, vdd)
    for site, edge, expected, right, _ in results:
        if not right:
            print(f"wrong decision: site {site}, edge {edge}, input {int(expected)}")
    print(f"decisions = {len(results)}")
    print(f"wrong_decisions = {sum(1 for result in results if not result[3])}")
    print(f"steady_margin_ps = {min(result[4] for result in results) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, spice.SimulationError) as error:
        print(f"decisions: {error}", file=sys.stderr)
        sys.exit(1)
