"""Jitter gain of the amplifier by Amaki et al., Sect. 2.2, Eq. (4), without the slow-mode term."""

import math


def gain(x, a):
    """Gain from x = mu_bs/mu_bf and a = sigma_ctrl^2/sigma_in^2."""
    if not (math.isfinite(x) and math.isfinite(a)) or x <= 0.0 or a < 0.0:
        raise ValueError(f"the gain needs x > 0 and a >= 0, not x = {x!r} and a = {a!r}")
    return math.sqrt(2.0 * (a + 1.0) * x * x - 2.0 * (2.0 * a + 1.0) * x + (2.0 * a + 1.0))


def error_pct(measured, x, a):
    """Distance of a measured gain from the equation's, in percent of the equation's."""
    expected = gain(x, a)
    return 100.0 * abs(measured - expected) / expected
