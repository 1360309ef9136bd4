import numpy as np
import pytest

from enkjit import spice, stream, top
from enkjit.measure import MeasureError

PERIOD = 50e-9
RING = 2e-9


def samples(phase, count=8):
    """out rises one clk period apart at a fixed phase of a 2 ns ring, 25 ring periods each."""
    return 1e-6 + PERIOD * np.arange(count) + phase * RING


def test_tap_is_high_over_the_first_half_period():
    assert list(stream.sample(samples(0.25), RING, 0.0, 10e-12)[0]) == [1] * 8
    assert list(stream.sample(samples(0.75), RING, 0.0, 10e-12)[0]) == [0] * 8


def test_half_period_fraction_alternates():
    out = 1e-6 + 25.5 * RING * np.arange(8) + 0.25 * RING
    assert list(stream.sample(out, RING, 0.0, 10e-12)[0]) == [1, 0] * 4


def test_dead_zone_keeps_the_previous_bit():
    # the third sample is 4 ps after the tap's fall, inside a 10 ps dead zone
    out = samples(0.25, 4)
    out[2] = 1e-6 + 2 * PERIOD + 0.5 * RING + 4e-12
    bits, dead = stream.sample(out, RING, 0.0, 10e-12)
    assert (list(bits), dead) == ([1, 1, 1, 1], 1)
    out[2] = 1e-6 + 2 * PERIOD + 0.5 * RING + 6e-12
    bits, dead = stream.sample(out, RING, 0.0, 10e-12)
    assert (list(bits), dead) == ([1, 1, 0, 1], 0)


def test_dead_zone_before_any_clean_bit_reads_zero():
    out = samples(0.25, 3)
    out[0] = 1e-6 + 0.5 * RING - 2e-12
    assert list(stream.sample(out, RING, 0.0, 10e-12)[0]) == [0, 1, 1]


def test_ring_walk_grows_as_the_root_of_the_gap():
    for gap, expected in ((PERIOD, 2e-12), (4 * PERIOD, 4e-12)):
        out = 1e-6 + gap * np.arange(200_001)
        walk = stream.ring_walk(out, 2e-12)
        assert np.std(np.diff(walk)) == pytest.approx(expected, rel=0.01)


def test_stream_edges_cover_wake_and_bits():
    clk = stream.edges(100)
    assert clk.size == top.WAKE_EDGES + top.SPARE_PERIODS + 100 + 1
    assert np.all(np.diff(clk[:top.WAKE_EDGES]) == pytest.approx(PERIOD))
    jitter = np.diff(clk[top.WAKE_EDGES:]) - PERIOD
    assert 10e-12 < np.std(jitter) < 30e-12


@pytest.mark.parametrize("out, ring, dead", [
    ([1e-6, 0.9e-6, 1.1e-6], RING, 10e-12),
    ([1e-6], RING, 10e-12),
    ([1e-6, 1.05e-6], 0.0, 10e-12),
    ([1e-6, 1.05e-6], RING, RING / 2),
    ([[1e-6, 1.05e-6]], RING, 10e-12),
])
def test_garbled_sampling_fails(out, ring, dead):
    with pytest.raises(MeasureError):
        stream.sample(out, ring, 0.0, dead)


def test_sampler_ramp_by_corner(tmp_path):
    assert stream.sampler_ramp("slow_cold") == pytest.approx(450e-12)
    assert stream.sampler_ramp("tt") == pytest.approx(350e-12)
    with pytest.raises(spice.SimulationError):
        stream.sampler_ramp("nokit_corner")
    with pytest.raises(spice.SimulationError):
        stream.sampler_ramp(None)
    config = tmp_path / "sampler.toml"
    config.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(spice.SimulationError):
        stream.sampler_ramp("tt", config)
