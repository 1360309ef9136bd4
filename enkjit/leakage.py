"""Library leakage of the timing logic, added to the transistor power-down current."""

import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/enkjit_timing.sv", "rtl/enkjit_count.sv"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class LeakageError(RuntimeError):
    """Synthesis failed, or a cell or figure cannot be found."""


def liberty_leakage(text):
    """cell name -> cell_leakage_power, in the library's leakage unit."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?1(\w+)"?', text)
    if not unit or unit.group(1) != "nW":
        raise LeakageError("library leakage unit is not 1 nW")
    leakage = {}
    for match in re.finditer(r'\bcell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text):
        rest = text[match.end():match.end() + 200000]
        next_cell = re.search(r'\bcell\s*\(', rest)
        body = rest[:next_cell.start()] if next_cell else rest
        value = re.search(r'cell_leakage_power\s*:\s*([-+0-9.eE]+)', body)
        if value:
            leakage[match.group(1)] = float(value.group(1))
    if not leakage:
        raise LeakageError("no cell_leakage_power in the library")
    return leakage


def synthesised_cells(liberty_path):
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "timing.json"
        sources = " ".join(str(ROOT / source) for source in SOURCES)
        script = (f"read_slang {sources} --top enkjit_timing; synth -top enkjit_timing; "
                  f"dfflibmap -liberty {liberty_path}; abc -liberty {liberty_path}; "
                  f"opt_clean; write_json {netlist}")
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0 or not netlist.is_file():
            raise LeakageError("synthesis failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
        design = json.loads(netlist.read_text())
    cells = Counter()
    for cell in design["modules"]["enkjit_timing"]["cells"].values():
        cells[cell["type"]] += 1
    return cells


def total_leakage_nw(cells, leakage):
    total = 0.0
    for name, count in cells.items():
        if name not in leakage:
            raise LeakageError(f"{name} has no leakage in the library")
        total += count * leakage[name]
    return total


def analog_figure(log_text):
    values = re.findall(r"^\s*analog_na\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
    if len(values) != 1:
        raise LeakageError(f"the deck printed analog_na {len(values)} times, not once")
    return float(values[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise LeakageError(f"no deck log at {log}")
    analog = analog_figure(log.read_text(errors="replace"))
    liberty_path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty_path.is_file():
        raise LeakageError(f"no Liberty at {liberty_path}")
    cells = synthesised_cells(liberty_path)
    # leakage power at 1.8 V over the supply gives the current
    logic = total_leakage_nw(cells, liberty_leakage(liberty_path.read_text())) / 1.8
    print(f"logic_cells = {sum(cells.values())}")
    print(f"logic_leakage_na = {logic:.6g}")
    print(f"current_na = {analog + logic:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LeakageError, OSError, KeyError, ValueError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
