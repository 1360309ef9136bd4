from types import SimpleNamespace

import numpy as np
import pytest

from enkjit import model, top, window


def test_window_needs_the_block_logs(tmp_path):
    with pytest.raises(OSError):
        window.timing_of(tmp_path)


def synthetic_report(fall_after_clk_ns):
    clk = 100.0 + 50.0 * np.arange(top.probe_slice().stop + 1)
    fall = clk + fall_after_clk_ns if fall_after_clk_ns is not None else np.array([])
    report = model.Report(clk, clk + 18.0, clk + 5.0, fall, [], (31, 31))
    return report, SimpleNamespace(chain_in_ns=1.0, chain_out_ns=1.0)


def test_fall_margins_of_a_known_fall():
    report, timing = synthetic_report(30.0)
    after, before = window.fall_margins(report, timing)
    assert after == pytest.approx(30.0 - 17.0)
    assert before == pytest.approx(51.0 - 30.0)


def test_fall_margins_of_a_ctrl_that_stays_high():
    report, timing = synthetic_report(None)
    assert window.fall_margins(report, timing) is None
