"""Library leakage of the timing logic, added to the transistor power-down current."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/enkjit_timing.sv", "rtl/enkjit_count.sv"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SUPPLY_V = 1.8

# Every input is held low in power-down (clk and enter behind the enable gate, out held low, the
# rings stopped), and every register sits in its reset state, so the leakage is that of one state
# rather than OpenSTA's default of inputs high half the time.
POWER_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {top}
set_power_activity -input -density 0 -duty 0
foreach register [get_cells -quiet [all_registers]] {{
  set duty [expr {{[string match *dfst* [get_property $register ref_name]] ? 1 : 0}}]
  foreach pin [get_pins -quiet -of_objects $register -filter "direction == output"] {{
    set_power_activity -pins $pin -density 0 -duty $duty
  }}
}}
puts "cells = [llength [get_cells *]]"
report_power -digits 6
"""


class LeakageError(RuntimeError):
    """Synthesis or OpenSTA failed, or a figure cannot be found."""


def read_power_report(text):
    """Cell count and the Total row of OpenSTA's report_power, in watts."""
    cells = re.findall(r"^cells = (\d+)\s*$", text, re.MULTILINE)
    if len(cells) != 1:
        raise LeakageError("OpenSTA printed no cell count")
    number = r"([-+0-9.eE]+)"
    rows = re.findall(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+[0-9.]+%\s*$",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise LeakageError(f"report_power printed {len(rows)} Total rows, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError as error:
        raise LeakageError(f"unreadable Total row: {rows[0]}") from error
    return {"cells": int(cells[0]), "internal_w": internal, "switching_w": switching,
            "leakage_w": leakage, "total_w": total}


def sta_power(liberty_path, netlist, top):
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "power.tcl"
        script.write_text(POWER_SCRIPT.format(liberty=liberty_path, netlist=netlist, top=top))
        try:
            result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                    capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise LeakageError(f"OpenSTA did not run: {error}") from error
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(Error|Warning)\b", text, re.MULTILINE):
        raise LeakageError("OpenSTA failed or warned:\n" + text[-3000:])
    return read_power_report(text)


def synthesise(liberty_path, netlist):
    sources = " ".join(str(ROOT / source) for source in SOURCES)
    script = (f"read_slang {sources} --top enkjit_timing; synth -top enkjit_timing; "
              f"dfflibmap -liberty {liberty_path}; abc -liberty {liberty_path}; "
              f"opt_clean; write_verilog -noattr {netlist}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not Path(netlist).is_file():
        raise LeakageError("synthesis failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])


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
    with tempfile.TemporaryDirectory() as work:
        netlist = Path(work) / "enkjit_timing.v"
        synthesise(liberty_path, netlist)
        power = sta_power(liberty_path, netlist, "enkjit_timing")
    logic = power["leakage_w"] * 1e9 / SUPPLY_V
    print(f"logic_cells = {power['cells']}")
    print(f"logic_leakage_na = {logic:.6g}")
    print(f"current_na = {analog + logic:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LeakageError, OSError, ValueError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
