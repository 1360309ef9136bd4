import numpy as np
import pytest

from enkjit import measure, model, modelbench, top


def synthetic(cycles, sigma_in, sigma_ctrl, seed=5, drop=None):
    """A model report whose ctrl for edge n rises sigma_ctrl-jittered 54 ns after it."""
    generator = np.random.default_rng(seed)
    clk = modelbench.long_clock(cycles) * 1e9
    clk = clk[0] + np.concatenate(([0.0], np.cumsum(50.0 + sigma_in * generator.standard_normal(clk.size - 1))))
    ctrl = clk[:-1] + 54.0 + sigma_ctrl * generator.standard_normal(clk.size - 1)
    out = clk + 30.0
    if drop is not None:
        ctrl = np.delete(ctrl, drop)
    return model.Report(clk=clk, out=out, ctrl=ctrl, fall=np.array([]), cycles=[], ticks=(31, 31))


def test_variance_ratio_known_answer():
    report = synthetic(4000, 0.02, 0.02 * np.sqrt(2.0))
    clk_in, _, starts, rises = modelbench.measured(report, 4000)
    assert modelbench.ring_variance_ratio(clk_in, starts, rises) == pytest.approx(2.0, rel=0.08)


def test_silent_ctrl_gives_zero():
    report = synthetic(400, 0.02, 0.0)
    clk_in, _, starts, rises = modelbench.measured(report, 400)
    assert modelbench.ring_variance_ratio(clk_in, starts, rises) < 1e-12


def test_spread_of_a_fixed_gain_is_small():
    report = synthetic(4000, 0.02, 0.0)
    clk_in, out, _, _ = modelbench.measured(report, 4000)
    assert measure.jitter_gain(clk_in, out) == pytest.approx(1.0, abs=1e-6)
    assert modelbench.gain_spread(clk_in, out) < 1e-6


def test_missing_ctrl_rise_fails():
    report = synthetic(400, 0.02, 0.0, drop=200)
    with pytest.raises(measure.MeasureError):
        modelbench.measured(report, 400)


def test_short_run_fails():
    report = synthetic(400, 0.02, 0.0)
    with pytest.raises(measure.MeasureError):
        modelbench.measured(report, 800)
