"""The fast ring's own jitter, an estimate from .noise."""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from enkjit import blocks, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/top/fastring_noise.cir"
STAGES = 7
CLK_PERIOD = 50e-9
F_LOW = 1.0 / CLK_PERIOD
LABEL = "estimate from .noise"

TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$")
MOSFET = re.compile(r"^onoise_total\.m\.(\S+)\.msky130_fd_pr__\w+\s*=\s*(\S+)\s*$")
RESISTOR = re.compile(r"^onoise_total_r\.(\S+?)\s*=\s*(\S+)\s*$")
POLY = "xbias.xrs"

# device groups for the printed shares, by instance path
GROUPS = {
    "stage_sources": ("xstage.xm3sp", "xstage.xm3sn"),
    "stage_switches": ("xstage.xm3p", "xstage.xm3n"),
    "line_diodes": ("xstage.xmdn", "xstage.xmdp"),
    "poly_resistor": (POLY,),
}


@dataclass
class Edge:
    current: float           # A, through the held output
    density: float           # A^2/Hz, mean over the band
    duration: float = 0.0    # s
    jitter: float = 0.0      # s rms
    shares: dict = field(default_factory=dict)


@dataclass
class RingJitter:
    period: float
    fall: Edge
    rise: Edge
    period_jitter: float
    clk_jitter: float        # accumulated over one clk period


def contributions(log_text):
    """Integrated output noise of every device, and the total, from the noise2 plot's print."""
    devices, total = {}, None
    for line in log_text.splitlines():
        line = line.strip()
        for pattern in (MOSFET, RESISTOR):
            match = pattern.match(line)
            if match:
                name = match.group(1)
                if pattern is RESISTOR:
                    if name.endswith(("_thermal", "_1overf")):
                        break
                    # a kit resistor is two elements, head and body, inside one instance
                    name = name.rsplit(".", 1)[0]
                devices[name] = devices.get(name, 0.0) + float(match.group(2))
                break
        else:
            match = TOTAL.match(line)
            if match:
                total = float(match.group(1))
    if total is None or not devices:
        raise spice.SimulationError("the noise run printed no integrated noise")
    if not math.isfinite(total) or total <= 0.0:
        raise spice.SimulationError(f"the integrated noise is {total}")
    if abs(sum(devices.values()) - total) > 0.01 * total:
        raise spice.SimulationError("the devices' noise does not add up to the total; "
                                    "is sqrnoise set?")
    return devices, total


def shares(devices, total):
    result = {}
    for group, paths in GROUPS.items():
        part = sum(value for name, value in devices.items() if name.startswith(paths))
        result[group] = 100.0 * part / total
    result["bias_cell"] = 100.0 * sum(value for name, value in devices.items()
                                      if name.startswith("xbias.")) / total
    return result


def edge_durations(period, fall_current, rise_current):
    """Fall and rise times of one stage, splitting the stage's share of the period, 2 T / 14,
    in inverse proportion to the edge currents."""
    if period <= 0.0 or fall_current <= 0.0 or rise_current <= 0.0:
        raise spice.SimulationError("the ring period and both edge currents must be positive")
    pair = period / STAGES
    return pair * rise_current / (fall_current + rise_current), pair * fall_current / (fall_current + rise_current)


def edge_jitter(density, duration, current):
    """rms shift of one crossing: the charge noise over the edge, S t / 2, over the edge current."""
    if density < 0.0 or duration <= 0.0 or current <= 0.0:
        raise spice.SimulationError("edge jitter needs a non-negative density and a positive time and current")
    return math.sqrt(density * duration / 2.0) / current


def period_jitter(fall, rise):
    return math.sqrt(STAGES * (fall ** 2 + rise ** 2))


def accumulated(jitter, period, span=CLK_PERIOD):
    """Jitter over span, with independent periods."""
    return jitter * math.sqrt(span / period)


def deck(vdd, level, f_high, temp=None):
    body = DECK.read_text()
    for pattern, value in ((r"(?m)^\.param level = \S+$", f".param level = {level:.6g}"),
                           (r"(?m)^set f_low = \S+$", f"set f_low = {F_LOW:.6g}"),
                           (r"(?m)^set f_high = \S+$", f"set f_high = {f_high:.6g}")):
        body, count = re.subn(pattern, value, body)
        if count != 1:
            raise spice.SimulationError(f"the noise deck has no single line for {pattern}")
    lines = ["enkjit fast ring noise", *spice.header_lines(), f".param vdd={vdd}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join([*lines, body, ".end", ""])


def run_edge(vdd, folder, name, level, f_high, temp=None):
    folder = Path(folder) / name
    figures = spice.run(deck(vdd, level, f_high, temp), folder, name, expect=["edge_current_a"])
    devices, total = contributions((folder / f"{name}.log").read_text(errors="replace"))
    if devices.get(POLY, 0.0) <= 0.0:
        raise spice.SimulationError(f"the poly resistor {POLY} makes no noise in {name}")
    return Edge(current=figures["edge_current_a"], density=total / (f_high - F_LOW),
                shares=shares(devices, total))


def estimate(vdd, folder, temp=None, ring_period=None):
    """The fast ring's period jitter and its jitter over one clk period, an estimate from .noise.

    One stage is taken out of the ring, its input at the rail that drives an edge and its output
    held at half supply, so .noise gives the noise current S that the stage and its bias lines
    put into the node at its switching point, averaged from 20 MHz to 1 / (2 t), and the
    operating point gives the edge current I. Over an edge of duration t the node gathers a
    charge error of variance S t / 2, so the crossing moves by sqrt(S t / 2) / I, the noise
    voltage at the switching point over the slew. The fall and rise times split the measured
    stage delay T / 7 in inverse proportion to their currents. Edges are taken as independent,
    so the period jitter is sqrt(7 (s_fall^2 + s_rise^2)), and over 50 ns it grows as the square
    root of the periods in it. Noise below 20 MHz (flicker, slow line drift) and the correlation
    of the shared line noise between stages are left out, which both would add jitter.
    """
    folder = Path(folder)
    if ring_period is None:
        run = spice.run(blocks.deck("fastring", vdd, temp), folder / "fastring", "fastring",
                        expect=["ring_period_s"])
        ring_period = run["ring_period_s"]
    f_high = STAGES / ring_period
    fall = run_edge(vdd, folder, "noise_fall", vdd, f_high, temp)
    rise = run_edge(vdd, folder, "noise_rise", 0.0, f_high, temp)
    fall.duration, rise.duration = edge_durations(ring_period, fall.current, rise.current)
    for edge in (fall, rise):
        edge.jitter = edge_jitter(edge.density, edge.duration, edge.current)
    jitter = period_jitter(fall.jitter, rise.jitter)
    return RingJitter(period=ring_period, fall=fall, rise=rise, period_jitter=jitter,
                      clk_jitter=accumulated(jitter, ring_period))


def figures(result):
    values = {
        "ring_period_ps": result.period * 1e12,
        "ring_period_jitter_fs": result.period_jitter * 1e15,
        "ring_clk_jitter_ps": result.clk_jitter * 1e12,
    }
    for name, edge in (("fall", result.fall), ("rise", result.rise)):
        values[f"{name}_current_ua"] = edge.current * 1e6
        values[f"{name}_density_a2hz"] = edge.density
        values[f"{name}_time_ps"] = edge.duration * 1e12
        values[f"{name}_jitter_fs"] = edge.jitter * 1e15
        for group, share in edge.shares.items():
            values[f"{name}_{group}_pct"] = share
    return values


def main():
    vdd, folder = spice.corner()
    print(f"fast ring jitter, {LABEL}")
    for name, value in figures(estimate(vdd, folder)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
