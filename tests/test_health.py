import itertools
import math

import numpy as np
import pytest
from scipy.stats import binom

from enkjit import health
from enkjit.health import HealthError


def biased(ones_probability, count=10 ** 6, seed=20261224):
    generator = np.random.default_rng(seed)
    return (generator.random(count) < ones_probability).astype(int)


def test_all_zeros_have_no_entropy():
    assert health.markov_entropy(np.zeros(4096, dtype=int)) == 0.0
    assert health.markov_entropy([1] * 300) == 0.0
    with pytest.raises(HealthError):
        health.assess(np.zeros(4096, dtype=int))


def test_alternating_stream_reads_one_bit_in_128():
    bits = [0, 1] * 2048
    assert health.markov_entropy(bits) == pytest.approx(1 / 128, rel=1e-12)
    result = health.assess(bits)
    assert result.longest_run == 1
    assert result.rct_cutoff == 1 + 20 * 128
    # 2^-H to the power W is above alpha, so no count can reach the cutoff
    assert result.apt_cutoff == health.WINDOW + 1
    assert (result.rct_failures, result.apt_failures) == (0, 0)


def test_one_long_run_fails_where_it_reaches_the_cutoff():
    # the run of ones starts at index 999 and is 31 long
    bits = [0, 1] * 500 + [1] * 30 + [0, 1] * 500
    assert list(health.rct_failures(bits, 21)) == [999 + 20]
    assert list(health.rct_failures(bits, 31)) == [999 + 30]
    assert list(health.rct_failures(bits, 32)) == []

    # transitions counted by hand: no 0 follows a 0, 999 of the 1029 leading ones fall to 0
    p0, p1, p10 = 1000 / 2030, 1030 / 2030, 999 / 1029
    expected = -math.log2(max(p0 * p10 ** 63, p1 * p10 ** 64)) / 128
    assert health.markov_entropy(bits) == pytest.approx(expected, rel=1e-12)


def test_adaptive_proportion_counts_the_first_bit_of_each_window():
    window = [1] + [0] * 600 + [1] * 423
    assert list(health.apt_failures(window, 589)) == []
    flipped = [0] + [0] * 600 + [1] * 423
    assert list(health.apt_failures(flipped, 589)) == [588]
    assert list(health.apt_failures(window + flipped, 589)) == [1024 + 588]


@pytest.mark.parametrize("ones", [0.2, 0.8])
def test_biased_stream_matches_its_analytic_entropy(ones):
    bits = biased(ones)
    expected = -math.log2(0.8)
    assert health.markov_entropy(bits) == pytest.approx(expected, rel=0.01)
    result = health.assess(bits)
    assert result.rct_cutoff == 1 + math.ceil(20 / result.entropy)
    assert result.apt_failures == 0
    # at alpha = 2^-20 a run may still reach the cutoff in a million bits
    lengths = [len(list(group)) for _, group in itertools.groupby(bits)]
    assert result.longest_run == max(lengths)
    assert result.rct_failures == sum(length >= result.rct_cutoff for length in lengths)


def test_claimed_full_entropy_fails_a_biased_stream():
    bits = biased(0.2)
    # the last window is short and holds too few zeros to fail
    whole = bits.size // health.WINDOW * health.WINDOW
    windows = bits[:whole:health.WINDOW]
    assert health.apt_failures(bits, health.apt_cutoff(1.0)).size == np.count_nonzero(windows == 0)


def test_cutoffs_at_full_entropy():
    # Table 2 of the adaptive-proportion test, binary samples at H = 1
    assert health.apt_cutoff(1.0) == 589
    assert health.rct_cutoff(1.0) == 21
    assert health.rct_cutoff(0.5) == 41


@pytest.mark.parametrize("entropy", [0.05, 0.3219, 0.9])
def test_adaptive_cutoff_is_the_binomial_tail(entropy):
    cutoff = health.apt_cutoff(entropy)
    probability = 2.0 ** -entropy
    assert binom.sf(cutoff - 1, health.WINDOW, probability) <= health.ALPHA
    assert binom.sf(cutoff - 2, health.WINDOW, probability) > health.ALPHA


@pytest.mark.parametrize("samples", [
    None,
    [],
    "0110",
    b"\x00\x01",
    [0, 1, 2],
    [0, -1, 1],
    [0.0, 1.0, 1.0],
    [[0, 1], [1, 0]],
    np.array(["0", "1"]),
    [0, 1, None],
])
def test_garbled_stream_fails(samples):
    with pytest.raises(HealthError):
        health.markov_entropy(samples)
    with pytest.raises(HealthError):
        health.rct_failures(samples, 21)
    with pytest.raises(HealthError):
        health.apt_failures(samples, 589)


@pytest.mark.parametrize("entropy", [0, -0.1, 1.5, float("nan"), None, "1"])
def test_entropy_outside_zero_to_one_sets_no_cutoff(entropy):
    with pytest.raises(HealthError):
        health.rct_cutoff(entropy)
    with pytest.raises(HealthError):
        health.apt_cutoff(entropy)


def test_single_bit_has_no_markov_estimate():
    with pytest.raises(HealthError):
        health.markov_entropy([1])
