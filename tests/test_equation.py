import math

import pytest

from enkjit import equation


@pytest.mark.parametrize("a", [0.0, 0.5, 1.0, 1.06, 7.0])
def test_unity_at_equal_delays(a):
    assert equation.gain(1.0, a) == pytest.approx(1.0, abs=1e-12)


def test_silent_ring_known_answers():
    # a = 0: G^2 = 2x^2 - 2x + 1, so 3.0 needs x = 2.56 and 5 needs x = 4
    assert equation.gain(4.0, 0.0) == pytest.approx(5.0, abs=1e-12)
    assert equation.gain(2.0, 0.0) == pytest.approx(math.sqrt(5.0), abs=1e-12)
    assert equation.gain(2.5616, 0.0) == pytest.approx(3.0, abs=1e-3)


def test_noisy_ring_known_answer():
    # a = 1, x = 3: 4 * 9 - 6 * 3 + 3 = 21
    assert equation.gain(3.0, 1.0) == pytest.approx(math.sqrt(21.0), abs=1e-12)
    # the noise term only adds where x differs from 1
    assert equation.gain(4.5, 1.0) > equation.gain(4.5, 0.0)


def test_error_is_relative_to_the_equation():
    assert equation.error_pct(5.25, 4.0, 0.0) == pytest.approx(5.0)
    assert equation.error_pct(4.75, 4.0, 0.0) == pytest.approx(5.0)


@pytest.mark.parametrize("x, a", [(0.0, 0.0), (-1.0, 0.0), (2.0, -0.1), (float("nan"), 0.0), (2.0, float("inf"))])
def test_bad_arguments_fail(x, a):
    with pytest.raises(ValueError):
        equation.gain(x, a)
