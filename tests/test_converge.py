import numpy as np
import pytest

from enkjit import converge, measure


def edges(scale, seed=5, count=21):
    """clk edges with seeded jitter, and out edges whose period deviations are scale times those of clk."""
    rng = np.random.default_rng(seed)
    clk = np.cumsum(np.full(count, 50e-9) + rng.normal(0.0, 20e-12, count))
    out = clk[0] + 30e-9 + np.concatenate(([0.0], np.cumsum(50e-9 + scale * (np.diff(clk) - 50e-9))))
    return clk, out


def test_a_run_against_itself_changes_nothing():
    figures = converge.compare(edges(5.0), edges(5.0))
    assert figures["gain_change_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["out_difference_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["correlation"] == pytest.approx(1.0)
    assert figures["slope_on_reference"] == pytest.approx(1.0)


def test_a_run_of_larger_deviations_reads_its_gain_change_and_slope():
    figures = converge.compare(edges(5.0), edges(5.5))
    assert figures["gain_reference"] == pytest.approx(5.0, rel=1e-6)
    assert figures["gain"] == pytest.approx(5.5, rel=1e-6)
    assert figures["gain_change_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["slope_on_reference"] == pytest.approx(1.1, rel=1e-6)
    assert figures["gain_0"] == pytest.approx(5.5, rel=1e-6)
    assert figures["gain_reference_1"] == pytest.approx(5.0, rel=1e-6)


def test_runs_of_other_clocks_are_refused():
    with pytest.raises(measure.MeasureError):
        converge.compare(edges(5.0), edges(5.0, seed=6))

