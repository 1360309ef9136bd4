"""Driving the behavioural model (model/enkjit_model.sv) in Icarus."""

import subprocess
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/enkjit_model.sv", "model/enkjit_chain.sv", "rtl/enkjit_timing.sv", "rtl/enkjit_count.sv"]
GOOD = "10"


class ModelError(RuntimeError):
    """The model could not be built or run, or wrote a report that cannot be read."""


@dataclass
class Timing:
    """Delays of one corner, in ns, from the block runs."""
    clk_in_ns: float
    run_ns: float
    tick_ns: float
    ctrl_ns: float
    out_ns: float
    enter_ns: float
    mode_ns: float
    ring_start_ns: float
    tc_e_ns: float
    tc_o_ns: float
    chain_in_ns: float
    chain_out_ns: float
    mu_bf_ns: float
    mu_bs_ns: float
    stages: int

    def plusargs(self):
        return [f"+{field.name}={getattr(self, field.name)}" for field in fields(self)]


@dataclass
class Report:
    clk: np.ndarray
    out: np.ndarray
    ctrl: np.ndarray
    fall: np.ndarray
    cycles: list      # (time, bit_valid, bit, dbug) at each rise of the logic's clock
    ticks: tuple      # whole ticks in one clk period on each path's ring (even, odd), as the logic measured them


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "enkjit_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "enkjit_model"]
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("model does not compile:\n" + result.stdout + result.stderr)
    return target


def write_edges(path, enable_ns, clk_ns):
    with open(path, "w") as handle:
        handle.write(f"{enable_ns:.6f}\n")
        for edge in clk_ns:
            handle.write(f"{edge:.6f}\n")


def read_report(path):
    clk, out, ctrl, fall, cycles, ticks = [], [], [], [], [], []
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model wrote no report at {path}")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "clk" and len(words) == 2:
                clk.append(float(words[1]))
            elif words[0] == "out" and len(words) == 2:
                out.append(float(words[1]))
            elif words[0] == "ctrl" and len(words) == 2:
                ctrl.append(float(words[1]))
            elif words[0] == "fall" and len(words) == 2:
                fall.append(float(words[1]))
            elif words[0] == "ticks" and len(words) == 3:
                ticks.append((int(words[1]), int(words[2])))
            elif words[0] == "cycle" and len(words) == 5 and len(words[4]) == 2:
                cycles.append((float(words[1]), int(words[2]), int(words[3]), words[4]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: cannot read {line!r}") from None
    if len(ticks) > 1:
        raise ModelError(f"{path}: the logic measured the period {len(ticks)} times")
    return Report(np.array(clk), np.array(out), np.array(ctrl), np.array(fall), cycles,
                  ticks[0] if ticks else (0, 0))


def run(vvp, timing, edges, cstart, cend, folder, test_en=1, ring_noise_ns=0.0, seeds=(1, 2),
        timeout=120):
    """One model run; ring_noise_ns is the rings' jitter variance per ns of running (ns^2/ns)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"model_{cstart}_{cend}.txt"
    command = ["vvp", "-n", str(vvp), *timing.plusargs(), f"+cstart={cstart}", f"+cend={cend}",
               f"+test_en={test_en}", f"+edges={edges}", f"+report={report}",
               f"+ring_noise_ns={ring_noise_ns:.9g}", f"+seed_e={seeds[0]}", f"+seed_o={seeds[1]}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or "FATAL" in result.stdout or "model:" in result.stdout:
        raise ModelError(f"model run failed for cstart {cstart}:\n{result.stdout}{result.stderr}")
    return read_report(report)
