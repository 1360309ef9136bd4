import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "enkjit_timing"
TYPICAL = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNERS = ("slow", "fast")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    """The flow failed, or a report is missing or cannot be read."""


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: found {len(found)} times, not once")
    return found[0]


def read_slacks(text):
    """Worst setup and hold slack, in ns, from report_worst_slack."""
    setup = float(one_match(rf"^worst slack max {NUMBER}\s*$", text, "worst setup slack"))
    hold = float(one_match(rf"^worst slack min {NUMBER}\s*$", text, "worst hold slack"))
    return setup, hold


def read_antennas(text):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = one_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna nets")
    pins = one_match(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", text, "antenna pins")
    return int(nets), int(pins)


def read_route_violations(log_text):
    """Violations left after the last iteration of the detailed router."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text, re.MULTILINE):
        raise FlowError("the detailed-route log does not end its routing")
    return int(counts[-1])


def read_total_power(text):
    """Total of report_power, in watts."""
    row = one_match(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[0-9.]+%\s*$",
                    text, "report_power Total row")
    return float(row[3])


def worst(figures):
    return min(figures.values())


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                cwd=cwd)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}:\n"
                        + text[-3000:])
    return text


def make(work, target):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", target]


def corner_libraries(work):
    text = run(make(work, "print-SLOW_LIB_FILES") + ["print-FAST_LIB_FILES"], work / "libs.log")
    libraries = {}
    for corner in CORNERS:
        files = one_match(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", text, f"{corner} Liberty")
        if not Path(files).is_file():
            raise FlowError(f"no Liberty at {files}")
        libraries[corner] = files
    return libraries


def openroad(work, name, mode, liberty, results):
    env = dict(os.environ, ENKJIT_MODE=mode, ENKJIT_LIBERTY=str(liberty),
               ENKJIT_RESULTS=str(results))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT)],
               work / f"{name}.log", env=env)
    if re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise FlowError(f"openroad printed an error; see {work / name}.log")
    return text


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    libraries = corner_libraries(work)
    run(make(work, "finish") + ["NUM_CORES=1"], work / "flow.log")
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError("the flow left no detailed-route log")
    drc = read_route_violations(route_log.read_text(errors="replace"))

    setup, hold, antennas = {}, {}, {}
    for corner in CORNERS:
        text = openroad(work, f"sta_{corner}", "timing", libraries[corner], results)
        setup[corner], hold[corner] = read_slacks(text)
        antennas[corner] = read_antennas(text)
    if antennas["slow"] != antennas["fast"]:
        raise FlowError("the antenna check differs between two loads of one database")

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (pdk / TYPICAL).is_file():
        raise FlowError(f"no Liberty at {pdk / TYPICAL}")
    power = read_total_power(openroad(work, "power_tt", "power", pdk / TYPICAL, results))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"route_drc_violations = {drc}")
    nets, pins = antennas["slow"]
    print(f"antenna_nets = {nets}")
    print(f"antenna_pins = {pins}")
    print(f"violations = {drc + nets}")
    print(f"power_uw = {power * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
