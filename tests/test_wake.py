import numpy as np
import pytest

from enkjit import wake


def square_wave(t, period):
    """A 0/1.8 V wave with a rise every period, from t = 0."""
    return np.where((t % period) < period / 2, 1.8, 0.0)


def wake_columns(period_e, period_o):
    t = np.arange(0.0, 2200e-9, 0.05e-9)
    flat = np.ones_like(t)
    return {"time": t, "v(tick_e_rx)": square_wave(t, period_e), "v(tick_o_rx)": square_wave(t, period_o),
            "v(xringe.pgate)": 0.648 * flat, "v(pringe)": 0.650 * flat,
            "v(xringe.ngate)": 0.743 * flat, "v(nringe)": 0.743 * flat}


def test_counts_of_steady_rings():
    rows = wake.windows(wake_columns(2e-9, 2.5e-9), 1.8)
    assert len(rows) == wake.WINDOWS
    # 100 rises of a 2 ns wave and 80 of a 2.5 ns wave in 200 ns, give or take the edge
    for count_e, count_o, pgate, ngate in rows:
        assert abs(count_e - 100) <= 1 and abs(count_o - 80) <= 1
        assert pgate == pytest.approx(-2.0) and ngate == pytest.approx(0.0)
    assert wake.agreed_window(rows) == 1


def test_drifting_counts_agree_late():
    rows = [(84, 84, 0, 0), (86, 86, 0, 0), (88, 88, 0, 0), (88, 89, 0, 0)]
    assert wake.agreed_window(rows) == 3
    assert wake.agreed_window(rows[:3]) is None


def test_missing_column_fails():
    columns = wake_columns(2e-9, 2.5e-9)
    del columns["v(tick_o_rx)"]
    with pytest.raises(KeyError):
        wake.windows(columns, 1.8)
