import numpy as np
import pytest

from enkjit import measure
from enkjit.measure import MeasureError


def test_crossing_of_coarse_ramp_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25e-9], abs=1e-18)


def test_rise_and_fall_are_not_swapped():
    time = np.array([0.0, 2.0, 2.2, 7.0, 7.4, 10.0]) * 1e-9
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert rise == pytest.approx([2.1e-9], abs=1e-15)
    assert fall == pytest.approx([7.2e-9], abs=1e-15)


def test_sine_crossings_match_the_analytic_times():
    period = 2.5e-9
    time = np.linspace(0, 10e-9, 4001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * time / period)
    rise = measure.crossings(time, value, 0.9, "rise")
    assert rise == pytest.approx(period * np.arange(1, 4), abs=2e-13)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
])
def test_garbled_trace_fails(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


def test_unknown_edge_name_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_rise_times_of_two_unequal_ramps():
    time = np.array([0.0, 1.0, 1.3, 5.0, 5.5, 7.0, 8.0, 8.4, 10.0]) * 1e-9
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8])
    # 10 to 90% of a 300 ps and a 400 ps ramp; the fall between is not counted
    starts, durations = measure.rise_times(time, value, 0.18, 1.62)
    assert starts == pytest.approx([1.03e-9, 8.04e-9], abs=1e-16)
    assert durations == pytest.approx([240e-12, 320e-12], abs=1e-16)


def test_rise_times_need_both_levels_and_their_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    stalls = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.rise_times(time, stalls, 0.18, 1.62)
    with pytest.raises(MeasureError):
        measure.rise_times(time, stalls, 1.62, 0.18)
    dips = np.array([0.0, 0.5, 0.0, 0.5, 1.8])
    with pytest.raises(MeasureError):
        measure.rise_times(time, dips, 0.18, 1.62)


def test_periods_and_their_order():
    assert measure.periods([0.0, 50.0, 101.0]) == pytest.approx([50.0, 51.0])
    with pytest.raises(MeasureError):
        measure.periods([0.0, 50.0, 40.0])
    with pytest.raises(MeasureError):
        measure.periods([1.0])


def test_parity_deviations_known_answer():
    assert measure.parity_deviations([1.0, 10.0, 3.0, 12.0]) == pytest.approx([-1.0, -1.0, 1.0, 1.0])


def ideal_and_jittered(count=41, seed=7):
    ideal = 50e-9 * np.arange(count)
    rng = np.random.default_rng(seed)
    return ideal, ideal + np.concatenate(([0.0], np.cumsum(20e-12 * rng.standard_normal(count - 1))))


@pytest.mark.parametrize("factor, gain", [(4.0, 5.0), (-4.0, 3.0), (1.0, 2.0), (0.0, 1.0)])
def test_gain_known_answers(factor, gain):
    ideal, jittered = ideal_and_jittered()
    output = jittered + 18e-9 + factor * (jittered - ideal)
    assert measure.jitter_gain(jittered, output) == pytest.approx(gain, rel=1e-9)


def test_gain_ignores_a_fixed_even_odd_skew():
    ideal, jittered = ideal_and_jittered()
    output = jittered + 18e-9 + 2.0 * (jittered - ideal)
    output[1::2] += 300e-12
    assert measure.jitter_gain(jittered, output) == pytest.approx(3.0, rel=1e-9)


def test_gain_needs_equal_lists_and_jitter():
    ideal, jittered = ideal_and_jittered()
    with pytest.raises(MeasureError):
        measure.jitter_gain(jittered, jittered[:-1])
    with pytest.raises(MeasureError):
        measure.jitter_gain(ideal, ideal + 1e-9)


def test_parity_offsets_give_rms_and_skew():
    starts = np.arange(8) * 50e-9
    offsets = np.array([5.0, 6.0, 5.1, 6.1, 4.9, 5.9, 5.0, 6.0]) * 1e-9
    _, rms, skew = measure.parity_offsets(starts, starts + offsets)
    assert skew == pytest.approx(-1e-9, abs=1e-15)
    assert rms == pytest.approx(np.sqrt(0.005) * 1e-9, rel=1e-6)


def test_pairing_of_input_and_output_edges():
    inputs = np.array([0.0, 50.0, 100.0, 150.0])
    outputs = np.array([68.0, 118.0, 169.0])
    assert list(measure.pair_edges(inputs, outputs, 45.0)) == [1, 2, 3]
    with pytest.raises(MeasureError):
        measure.pair_edges(inputs, np.array([68.0, 169.0]), 45.0)
    with pytest.raises(MeasureError):
        measure.pair_edges(inputs, np.array([-1.0]), 45.0)
    with pytest.raises(MeasureError):
        measure.pair_edges(inputs, np.array([99.0]), 45.0)


@pytest.mark.parametrize("bits", [[1, 1, 1, 0], [0, 0, 0, 1], [0, 1, 1, 1], [1, 0, 0, 0]])
def test_minority_in_both_orders(bits):
    assert measure.minority(bits) == 1


def test_minority_rejects_other_values():
    with pytest.raises(MeasureError):
        measure.minority([0, 1, 2])


def test_clock_is_reproducible_and_has_its_jitter():
    first = measure.clock_edges(20261222, 53)
    again = measure.clock_edges(20261222, 53)
    assert first.size == 54
    assert np.array_equal(first, again)
    assert not np.array_equal(first, measure.clock_edges(1, 53))
    long = np.diff(measure.clock_edges(3, 20000))
    assert long.mean() == pytest.approx(50e-9, abs=1e-12)
    assert long.std() == pytest.approx(20e-12, rel=0.03)


def test_clock_rejects_bad_arguments():
    with pytest.raises(MeasureError):
        measure.clock_edges(1, 0)
    with pytest.raises(MeasureError):
        measure.clock_edges(1, 10, sigma=-1.0)


def test_clock_pwl_edges_sit_on_the_rises():
    points = measure.clock_pwl([10e-9, 60e-9], 1.8)
    times = np.array([p[0] for p in points])
    volts = np.array([p[1] for p in points])
    assert measure.crossings(times, volts, 0.9, "rise") == pytest.approx([10e-9, 60e-9], abs=1e-15)
    assert measure.crossings(times, volts, 0.9, "fall") == pytest.approx([35e-9, 85e-9], abs=1e-15)
    with pytest.raises(MeasureError):
        measure.clock_pwl([10e-9, 10.1e-9], 1.8)


def test_fraction():
    assert measure.fraction(20.5) == pytest.approx(0.5)
    assert measure.fraction(-0.25) == pytest.approx(0.75)


def test_probe_clock_steps_and_repeats():
    edges = measure.probe_edges(5, 40, start=1e-6)
    steps = np.diff(edges)
    assert edges[0] == 1e-6
    assert set(np.round(steps * 1e10).astype(int)) == {495, 505}
    assert np.array_equal(edges, measure.probe_edges(5, 40, start=1e-6))
    with pytest.raises(MeasureError):
        measure.probe_edges(5, 0)


@pytest.mark.parametrize("first_slope, second_slope", [(0.3, -0.1), (-0.1, 0.3), (0.0, 0.0)])
def test_history_slopes_known_answer(first_slope, second_slope):
    clk = measure.probe_edges(11, 30)
    period = np.diff(clk)
    events = clk + 52e-9
    events[2:] += first_slope * period[1:] + second_slope * period[:-1]
    slopes = measure.history_slopes(clk, events, 2)
    for parity in (0, 1):
        assert slopes[2 * parity][0] == pytest.approx(first_slope, abs=1e-9)
        assert slopes[2 * parity + 1][0] == pytest.approx(second_slope, abs=1e-9)
        assert slopes[2 * parity][1] < 1e-6


def test_history_slopes_per_parity_and_with_noise():
    clk = measure.probe_edges(12, 41)
    period = np.diff(clk)
    events = clk.copy()
    events[2:] += 0.05 * period[1:]
    events[3::2] += 0.2 * period[2::2]
    events += np.random.default_rng(1).normal(0, 4e-12, events.size)
    slopes = measure.history_slopes(clk, events, 2)
    assert slopes[0][0] == pytest.approx(0.05, abs=0.02)
    assert slopes[2][0] == pytest.approx(0.25, abs=0.02)
    assert 0.0005 < slopes[0][1] < 0.02


def test_history_slopes_need_cycles_and_variation():
    clk = 50e-9 * np.arange(30)
    with pytest.raises(MeasureError):
        measure.history_slopes(clk, clk + 1e-9, 2)
    with pytest.raises(MeasureError):
        measure.history_slopes(clk[:8], clk[:8], 2)
    with pytest.raises(MeasureError):
        measure.history_slopes(clk, clk[:-1], 2)


def test_period_fit_recovers_the_two_coefficients():
    # latency growing by 2.5 times the period before it
    generator = np.random.default_rng(7)
    inputs = 50e-9 + 20e-12 * generator.standard_normal(41)
    edges_in = np.concatenate(([0.0], np.cumsum(inputs)))
    latency = 10e-9 + 2.5 * (inputs - 50e-9)
    edges_out = edges_in[1:] + latency
    fit = measure.period_fit(edges_in[1:], edges_out, edges_in[0])
    for now, before, residual in fit:
        assert now == pytest.approx(3.5, rel=1e-6)
        assert before == pytest.approx(-2.5, rel=1e-6)
        assert residual < 1e-15


def test_period_fit_refuses_short_or_unequal_lists():
    with pytest.raises(measure.MeasureError):
        measure.period_fit([0.0, 50e-9, 100e-9], [1e-9, 51e-9], -50e-9)
    with pytest.raises(measure.MeasureError):
        measure.period_fit([0.0, 50e-9, 100e-9], [1e-9, 51e-9, 101e-9], -50e-9)
