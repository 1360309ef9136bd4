"""Edge and jitter measurements on simulated waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or edge list that cannot give the figure asked for."""


def _as_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated between points."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _as_trace(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rise_times(time, value, low, high):
    """Each rise through low, and the time from it to the next rise through high, both interpolated."""
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    starts = crossings(time, value, low, "rise")
    ends = crossings(time, value, high, "rise")
    index = np.searchsorted(ends, starts)
    if np.any(index >= ends.size):
        raise MeasureError("a rise through the low level never reaches the high level")
    # a dip back through low before high would pair two starts with one end
    if np.any(np.diff(index) == 0):
        raise MeasureError("two rises through the low level share one rise through the high level")
    return starts, ends[index] - starts


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("periods need at least two edges")
    result = np.diff(edges)
    if np.any(result <= 0):
        raise MeasureError("edges are not in order")
    return result


def parity_deviations(values):
    """Deviation of each value from the mean of the values of the same index parity."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise MeasureError("parity deviations need at least four values")
    result = np.empty_like(values)
    for parity in (0, 1):
        result[parity::2] = values[parity::2] - values[parity::2].mean()
    return result


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("rms of nothing")
    return float(np.sqrt(np.mean(values ** 2)))


def pair_edges(inputs, outputs, max_latency):
    """For each output edge, the latest input edge before it, within max_latency."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0 or outputs.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(inputs, outputs, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before every input edge")
    latency = outputs - inputs[index]
    if np.any(latency > max_latency):
        raise MeasureError("an output edge has no input edge within the latency bound")
    if np.any(np.diff(index) != 1):
        raise MeasureError("output edges do not follow the input edges one to one")
    return index


def jitter_gain(input_edges, output_edges):
    """rms output period deviation over rms input period deviation, same cycles.

    Both lists hold the same number of edges, the output edge k caused by input edge k.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.shape != output_edges.shape:
        raise MeasureError("input and output edge lists differ in length")
    deviation_in = parity_deviations(periods(input_edges))
    deviation_out = parity_deviations(periods(output_edges))
    sigma_in = rms(deviation_in)
    # below a femtosecond the input deviations are rounding, not jitter
    if sigma_in < 1e-15:
        raise MeasureError("the input has no jitter")
    return rms(deviation_out) / sigma_in


def period_fit(input_edges, output_edges, previous_edge):
    """Per parity, the least-squares fit of each output period on the input period that it
    follows and on the one before: out(k) = c + now * in(k) + before * in(k - 1).

    The edge lists are those of jitter_gain, and previous_edge is the input edge before the first.
    A chain switched at a fixed time after the earlier edge gives now = 1 + |s'| and
    before = -|s|, s being the latency's slope against the switch time for the edge that
    starts the output period and s' that for the edge that ends it. Returns
    [(now, before, residual rms)] for parity 0 and parity 1.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.shape != output_edges.shape:
        raise MeasureError("input and output edge lists differ in length")
    inputs = periods(np.concatenate(([previous_edge], input_edges)))
    outputs = periods(output_edges)
    result = []
    for parity in (0, 1):
        index = np.arange(parity, outputs.size, 2)
        if index.size < 5:
            raise MeasureError(f"{index.size} periods of one parity cannot fit three terms")
        design = np.column_stack((np.ones(index.size), inputs[index + 1], inputs[index]))
        coefficients, _, rank, _ = np.linalg.lstsq(design, outputs[index], rcond=None)
        if rank < 3:
            raise MeasureError("the input periods do not vary independently")
        residual = outputs[index] - design @ coefficients
        result.append((float(coefficients[1]), float(coefficients[2]), rms(residual)))
    return result


def parity_offsets(starts, events):
    """Offsets events - starts, with their rms deviation per parity and the even-odd skew."""
    offsets = np.asarray(events, dtype=float) - np.asarray(starts, dtype=float)
    deviation = parity_deviations(offsets)
    skew = offsets[0::2].mean() - offsets[1::2].mean()
    return offsets, rms(deviation), float(skew)


def minority(bits):
    bits = [int(b) for b in bits]
    if any(b not in (0, 1) for b in bits):
        raise MeasureError("bits must be 0 or 1")
    ones = sum(bits)
    return min(ones, len(bits) - ones)


def clock_edges(seed, periods_count=53, period=50e-9, sigma=20e-12, start=0.0):
    """Rising edges of a clock with Gaussian period jitter, from a fixed seed."""
    if periods_count < 1 or period <= 0 or sigma < 0:
        raise MeasureError("clock needs positive periods and a non-negative sigma")
    generator = np.random.default_rng(seed)
    steps = period + sigma * generator.standard_normal(periods_count)
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def clock_pwl(rise_edges, high, rise_time=100e-12, duty=0.5, period=50e-9):
    """PWL points (time, volts) for a clock whose rises are at rise_edges."""
    rise_edges = np.asarray(rise_edges, dtype=float)
    if rise_edges.size == 0 or np.any(np.diff(rise_edges) <= 2 * rise_time):
        raise MeasureError("clock edges are missing or too close")
    points = [(0.0, 0.0)]
    for edge in rise_edges:
        fall = edge + duty * period
        points += [
            (edge - rise_time / 2, 0.0),
            (edge + rise_time / 2, high),
            (fall - rise_time / 2, high),
            (fall + rise_time / 2, 0.0),
        ]
    times = [p[0] for p in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("clock edges overlap")
    return points


def fraction(value):
    return value - math.floor(value)


def probe_edges(seed, periods_count, period=50e-9, step=0.5e-9, start=0.0):
    """Rising edges whose periods step by +-step about period, signs from a fixed seed."""
    if periods_count < 1 or period <= 2 * step or step <= 0:
        raise MeasureError("probe clock needs positive periods and a step below half the period")
    generator = np.random.default_rng(seed)
    signs = generator.choice((-1.0, 1.0), size=periods_count)
    return start + np.concatenate(([0.0], np.cumsum(period + step * signs)))


def history_slopes(clk, events, first):
    """Least-squares slopes of events[n] - clk[n] on P(n-1) and P(n-2), fitted per parity.

    events[n] is the event started by clk[n]; cycles from index first on are fitted, which
    must leave two earlier periods. Returns [(slope, standard error)] for P(n-1) and P(n-2)
    of each parity, four pairs in all.
    """
    clk = np.asarray(clk, dtype=float)
    events = np.asarray(events, dtype=float)
    if clk.shape != events.shape or clk.ndim != 1:
        raise MeasureError("clk and event lists differ in length")
    if first < 2:
        raise MeasureError("the fit needs two periods before its first cycle")
    period = np.diff(clk)
    result = []
    for parity in (0, 1):
        index = np.arange(first, clk.size)
        index = index[(index - first) % 2 == parity]
        if index.size < 5:
            raise MeasureError(f"{index.size} cycles of one parity cannot fit three terms")
        offset = events[index] - clk[index]
        design = np.column_stack((np.ones(index.size), period[index - 1], period[index - 2]))
        coefficients, _, rank, _ = np.linalg.lstsq(design, offset, rcond=None)
        if rank < 3:
            raise MeasureError("the earlier periods do not vary independently")
        residual = offset - design @ coefficients
        variance = residual @ residual / (index.size - 3)
        errors = np.sqrt(variance * np.diag(np.linalg.inv(design.T @ design)))
        result += [(coefficients[1], errors[1]), (coefficients[2], errors[2])]
    return result
