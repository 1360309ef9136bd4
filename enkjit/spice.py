"""Running ngspice decks and reading what they print and write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
STATISTICS = {
    "Transient timepoints": "points",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Circuit Equations": "equations",
    "Transient analysis time": "seconds",
    "Transient load time": "load_seconds",
    "Transient factor time": "factor_seconds",
    "Transient solve time": "solve_seconds",
}
FAILURE = re.compile(r"(^error|fatal|no such vector|simulation\(s\) aborted|timestep too small)",
                     re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or did not print what was asked of it."""


def corner():
    """Supply and run folder that signoff gives a command bench."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff environment is missing: {error}") from None
    return vdd, folder


def header_lines():
    """Model header and cell netlist that signoff hands a command bench."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} does not name a file")
        lines.append(f".include {path}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise SimulationError(f"kit cells not found at {kit}")
    lines.append(f".include {kit}")
    return lines


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, folder, name, expect=(), timeout=None):
    """Run one deck in folder and return the figures it printed.

    Every name in expect must be printed with a finite value, or the run counts as failed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # one thread, and the compatibility mode that signoff's own decks run in
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}")
    figures = parse_figures(result.stdout)
    for key in expect:
        if key not in figures or not np.isfinite(figures[key]):
            raise SimulationError(f"{name}: {key} was not printed, see {folder / name}.log")
    return figures


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if len(header) != data.shape[1]:
        raise SimulationError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    # a time point is written twice where the run stopped at a breakpoint; keep the later one
    if "time" in header:
        time = data[:, header.index("time")]
        keep = np.append(time[1:] != time[:-1], True)
        data = data[keep]
    columns = {}
    for name in names:
        if name not in header:
            raise SimulationError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def statistics(log_text):
    """The transient's own figures from ngspice's rusage report, by the names in STATISTICS."""
    found = {}
    for line in log_text.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in STATISTICS:
            try:
                found[STATISTICS[name.strip()]] = float(value)
            except ValueError:
                raise SimulationError(f"cannot read the run statistic {line.strip()!r}") from None
    missing = sorted(set(STATISTICS.values()) - set(found))
    if missing:
        raise SimulationError(f"the log holds no run statistics for {', '.join(missing)}")
    return found


def event_counts(path):
    """Value changes of each event node in a VCD file that ngspice's eprvcd wrote."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    names, counts, started, initial = {}, {}, False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$var" and len(words) >= 5:
            names[words[3]] = words[4]
            counts[words[4]] = 0
        elif words[0] == "$enddefinitions":
            started = True
        elif words[0] in ("$dumpvars", "$end"):
            initial = words[0] == "$dumpvars"
        elif not started or words[0].startswith("#"):
            continue
        elif line[0] in "01xz" and line[1:] in names:
            counts[names[line[1:]]] += 0 if initial else 1
        else:
            raise SimulationError(f"{path}: cannot read {line!r}")
    if not names:
        raise SimulationError(f"{path} declares no event node")
    return counts
