import numpy as np
import pytest

from enkjit import wake


def square_wave(t, period):
    """A 0/1.8 V wave with a rise every period, from t = 0."""
    return np.where((t % period) < period / 2, 1.8, 0.0)


def wake_data(period_e, period_o):
    t = np.arange(0.0, 2200e-9, 0.05e-9)
    data = np.zeros((t.size, 12))
    data[:, 0::2] = t[:, None]
    data[:, 1] = square_wave(t, period_e)
    data[:, 3] = square_wave(t, period_o)
    data[:, 5], data[:, 9] = 0.648, 0.650
    data[:, 7], data[:, 11] = 0.743, 0.743
    return data


def test_counts_of_steady_rings():
    rows = wake.windows(wake_data(2e-9, 2.5e-9), 1.8)
    assert len(rows) == wake.WINDOWS
    # 200 ns windows: 100 rises of a 2 ns wave and 80 of a 2.5 ns wave, give or take the edge
    for count_e, count_o, pgate, ngate in rows:
        assert abs(count_e - 100) <= 1 and abs(count_o - 80) <= 1
        assert pgate == pytest.approx(-2.0) and ngate == pytest.approx(0.0)
    assert wake.agreed_window(rows) == 1


def test_drifting_counts_agree_late():
    rows = [(84, 84, 0, 0), (86, 86, 0, 0), (88, 88, 0, 0), (88, 89, 0, 0)]
    assert wake.agreed_window(rows) == 3
    assert wake.agreed_window(rows[:3]) is None


def test_wrong_columns_fail():
    with pytest.raises(ValueError):
        wake.windows(np.zeros((10, 4)), 1.8)
