"""Health tests of a raw bit stream, after NIST SP 800-90B, Recommendation for the Entropy
Sources Used for Random Bit Generation: the repetition-count test (Sect. 4.4.1), the
adaptive-proportion test (Sect. 4.4.2) and the Markov min-entropy estimate (Sect. 6.3.3).

The cutoffs are set from the Markov estimate of the same stream, which is reported and not
held to any limit.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import binom

ALPHA = 2.0 ** -20         # false-positive probability of each test
WINDOW = 1024              # adaptive-proportion window for binary samples
SEQUENCE = 128             # length of the most likely sequence in the Markov estimate


class HealthError(ValueError):
    """A stream that is missing, empty or not made of bits, or that gives no cutoff."""


@dataclass
class Assessment:
    bits: int
    ones_fraction: float
    entropy: float           # Markov min-entropy per bit
    longest_run: int
    rct_cutoff: int
    rct_failures: int
    apt_cutoff: int
    apt_failures: int


def as_bits(samples):
    """The samples as an array of 0 and 1, or HealthError."""
    if samples is None:
        raise HealthError("no samples given")
    if isinstance(samples, (str, bytes, bytearray)):
        raise HealthError(f"samples must be integers 0 and 1, not {type(samples).__name__}")
    array = np.asarray(samples)
    if array.dtype.kind not in "iub":
        raise HealthError(f"samples must be integers 0 and 1, not {array.dtype}")
    if array.ndim != 1:
        raise HealthError(f"samples must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise HealthError("the stream is empty")
    if np.any((array != 0) & (array != 1)):
        bad = array[(array != 0) & (array != 1)][0]
        raise HealthError(f"samples must be 0 or 1, found {bad}")
    return array.astype(np.int8)


def markov_entropy(samples):
    """Min-entropy per bit from the first-order Markov model of the stream (Sect. 6.3.3).

    The transition probabilities come from the first L - 1 bits, the bit probabilities from
    all L, and the estimate is that of the most likely sequence of 128 bits, at most 1.
    """
    bits = as_bits(samples)
    if bits.size < 2:
        raise HealthError("the Markov estimate needs at least two bits")
    now, after = bits[:-1], bits[1:]
    zeros_before = np.count_nonzero(now == 0)
    ones_before = now.size - zeros_before
    p00 = np.count_nonzero((now == 0) & (after == 0)) / zeros_before if zeros_before else 0.0
    p10 = np.count_nonzero((now == 1) & (after == 0)) / ones_before if ones_before else 0.0
    p01 = 1.0 - p00 if zeros_before else 0.0
    p11 = 1.0 - p10 if ones_before else 0.0
    p0 = np.count_nonzero(bits == 0) / bits.size
    p1 = 1.0 - p0

    # the six candidates for the most likely sequence, each as (probability, power) factors
    candidates = [
        [(p0, 1), (p00, SEQUENCE - 1)],
        [(p0, 1), (p01, SEQUENCE // 2), (p10, SEQUENCE // 2 - 1)],
        [(p0, 1), (p01, 1), (p11, SEQUENCE - 2)],
        [(p1, 1), (p10, 1), (p00, SEQUENCE - 2)],
        [(p1, 1), (p10, SEQUENCE // 2), (p01, SEQUENCE // 2 - 1)],
        [(p1, 1), (p11, SEQUENCE - 1)],
    ]
    surprisal = []
    for factors in candidates:
        if all(probability > 0.0 for probability, _ in factors):
            surprisal.append(-sum(power * math.log2(probability) for probability, power in factors))
    return min(min(surprisal) / SEQUENCE, 1.0)


def _checked_entropy(entropy):
    if not (isinstance(entropy, (int, float)) and math.isfinite(entropy)) or not 0.0 < entropy <= 1.0:
        raise HealthError(f"a min-entropy of {entropy} bits per bit sets no cutoff")
    return float(entropy)


def rct_cutoff(entropy, alpha=ALPHA):
    """Repetition-count cutoff, 1 + ceil(-log2(alpha) / H) (Sect. 4.4.1)."""
    return 1 + math.ceil(-math.log2(alpha) / _checked_entropy(entropy))


def apt_cutoff(entropy, window=WINDOW, alpha=ALPHA):
    """Adaptive-proportion cutoff, 1 + CRITBINOM(W, 2^-H, 1 - alpha) (Sect. 4.4.2).

    A cutoff above the window means that the test cannot fail at that entropy.
    """
    return 1 + int(binom.isf(alpha, window, 2.0 ** -_checked_entropy(entropy)))


def runs(samples):
    """Start index and length of every run of equal bits."""
    bits = as_bits(samples)
    starts = np.concatenate(([0], np.nonzero(np.diff(bits))[0] + 1))
    lengths = np.diff(np.append(starts, bits.size))
    return starts, lengths


def rct_failures(samples, cutoff):
    """Indices at which the repetition count reaches the cutoff, one for every run that does."""
    if cutoff < 2:
        raise HealthError(f"a repetition-count cutoff of {cutoff} fails every bit")
    starts, lengths = runs(samples)
    failed = lengths >= cutoff
    return starts[failed] + cutoff - 1


def apt_failures(samples, cutoff, window=WINDOW):
    """Indices at which the count of a window's first bit within the window reaches the cutoff,
    over windows that do not overlap; a last, shorter window is tested as far as it goes."""
    if cutoff < 2:
        raise HealthError(f"an adaptive-proportion cutoff of {cutoff} fails every window")
    bits = as_bits(samples)
    failures = []
    for start in range(0, bits.size, window):
        block = bits[start:start + window]
        count = np.cumsum(block == block[0])
        reached = np.nonzero(count >= cutoff)[0]
        if reached.size:
            failures.append(start + reached[0])
    return np.array(failures, dtype=int)


def assess(samples, window=WINDOW, alpha=ALPHA):
    """Markov estimate of the stream, and both tests run on it with cutoffs from that estimate."""
    bits = as_bits(samples)
    entropy = markov_entropy(bits)
    if entropy <= 0.0:
        raise HealthError("the Markov estimate is 0 bits per bit, so no cutoff can be set")
    rct = rct_cutoff(entropy, alpha)
    apt = apt_cutoff(entropy, window, alpha)
    return Assessment(
        bits=int(bits.size),
        ones_fraction=float(np.mean(bits)),
        entropy=entropy,
        longest_run=int(runs(bits)[1].max()),
        rct_cutoff=rct,
        rct_failures=int(rct_failures(bits, rct).size),
        apt_cutoff=apt,
        apt_failures=int(apt_failures(bits, apt, window).size),
    )
