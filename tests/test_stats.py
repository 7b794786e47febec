import math

import numpy as np
import pytest
from scipy import stats as scipy_stats

from asnear import stats

Z_HIGH = scipy_stats.norm.ppf(0.99865)


def normal_samples(count, seed=1):
    return 100 + 10 * np.random.default_rng(seed).standard_normal(count)


def lognormal_samples(count, seed=1):
    return 100 * np.exp(0.5 * np.random.default_rng(seed).standard_normal(count))


def evenly_spread(count):
    return scipy_stats.norm.ppf((np.arange(count) + 0.5) / count)


def within_widened(quantile, true, widening=0.25):
    margin = widening / 2 * (quantile.high - quantile.low)
    return quantile.low - margin <= true <= quantile.high + margin


# known distributions

@pytest.mark.parametrize("count", [50, 200])
def test_normal_samples(count):
    x = normal_samples(count)
    result = stats.summary(x, seed=2)

    assert result.count == count
    assert result.mean == pytest.approx(np.mean(x), rel=1e-12)
    assert result.sigma == pytest.approx(np.std(x, ddof=1), rel=1e-12)
    assert result.sigma_over_mean == pytest.approx(result.sigma / result.mean, rel=1e-12)
    assert result.median.source == "samples"
    assert result.median.value == pytest.approx(np.median(x), rel=1e-12)
    assert result.low.source == result.high.source == result.fit.family
    assert within_widened(result.high, 100 + 10 * Z_HIGH)
    assert within_widened(result.median, 100)


@pytest.mark.parametrize("count", [50, 200])
def test_lognormal_samples(count):
    x = lognormal_samples(count)
    result = stats.summary(x, seed=2)

    assert result.fit.family == "lognormal"
    assert result.low.source == result.high.source == "lognormal"
    assert result.median.source == "samples"
    assert result.median.value == pytest.approx(np.median(x), rel=1e-12)
    assert within_widened(result.high, 100 * math.exp(0.5 * Z_HIGH))
    assert within_widened(result.median, 100)


# the pick of the fit

def test_better_picks_the_larger_likelihood_in_both_orders():
    worse = stats.Fit("normal", 100.0, 10.0, -210.0)
    larger = stats.Fit("lognormal", 4.6, 0.1, -205.0)

    assert stats.better((worse, larger)) is larger
    assert stats.better((larger, worse)) is larger


def test_pick_flips_from_skewed_to_symmetric():
    skewed = stats.fits(100 * np.exp(0.5 * evenly_spread(200)))
    symmetric = stats.fits(100 + 10 * evenly_spread(200))

    assert skewed[1].log_likelihood > skewed[0].log_likelihood
    assert stats.better(skewed).family == "lognormal"
    assert symmetric[0].log_likelihood > symmetric[1].log_likelihood
    assert stats.better(symmetric).family == "normal"


def test_lognormal_likelihood_is_of_x():
    x = lognormal_samples(200)
    normal, lognormal = stats.fits(x)
    reference = scipy_stats.lognorm.logpdf(x, lognormal.scale, scale=math.exp(lognormal.location)).sum()
    assert lognormal.log_likelihood == pytest.approx(reference, rel=1e-12)

    # same pick in picoseconds and in seconds
    normal_seconds, lognormal_seconds = stats.fits(x * 1e-12)
    margin = lognormal.log_likelihood - normal.log_likelihood
    assert lognormal_seconds.log_likelihood - normal_seconds.log_likelihood == pytest.approx(margin, rel=1e-9)


def test_no_lognormal_with_a_negative_sample():
    x = np.array([-1.0, 2.0, 3.0, 4.0, 6.0])
    result = stats.summary(x, seed=2)

    assert [fit.family for fit in result.fits] == ["normal"]
    assert result.high.source == "normal"
    assert result.anderson_lognormal is None


# max

def test_max_largest_first_and_last():
    assert stats.summary([9.0, 1.0, 2.0, 3.0], seed=2).max == 9.0
    assert stats.summary([1.0, 2.0, 3.0, 9.0], seed=2).max == 9.0


# limit of the sample rule

@pytest.mark.parametrize("count, source", [(7408, "samples"), (7407, "fit"), (7406, "fit")])
def test_tail_rule_at_its_limit(count, source):
    result = stats.summary(normal_samples(count), seed=2)
    expected = result.fit.family if source == "fit" else "samples"
    assert result.low.source == result.high.source == expected


@pytest.mark.parametrize("count, source", [(20, "samples"), (19, "fit")])
def test_median_rule_at_its_limit(count, source):
    result = stats.summary(normal_samples(count), seed=2)
    assert result.median.source == (result.fit.family if source == "fit" else "samples")


# bootstrap

def test_bootstrap_by_hand():
    x = normal_samples(50)
    result = stats.summary(x, seed=2)

    picks = np.random.Generator(np.random.PCG64(2)).integers(0, 50, size=(1000, 50))
    medians = np.quantile(x[picks], 0.5, axis=-1)
    assert [result.median.low, result.median.high] == pytest.approx(np.percentile(medians, [2.5, 97.5]), rel=1e-12)


def test_bootstrap_follows_the_seed():
    x = lognormal_samples(50)
    first, again, other = (stats.summary(x, seed) for seed in (2, 2, 3))
    assert first == again
    assert first.high != other.high


# refused input

@pytest.mark.parametrize("samples, message", [
    ([], "no delay samples"),
    ([100.0], "1 delay samples"),
    ([100.0, 101.0], "2 delay samples"),
    ([100.0, float("nan"), 101.0], "non-finite"),
    ([100.0, 101.0, float("inf")], "non-finite"),
    (["12ps", 13.0, 14.0], "not a number"),
    (["12", "13", "14"], "not a number"),
    ([True, 2.0, 3.0], "not a number"),
    ("12ps", "text"),
    (np.ones((3, 2)), "1-D"),
    ([5.0, 5.0, 5.0], "no spread"),
])
def test_refused(samples, message):
    with pytest.raises(ValueError, match=message):
        stats.summary(samples, seed=2)


def test_three_samples_accepted():
    assert stats.summary([1.0, 2.0, 4.0], seed=2).count == 3


def test_seed_must_be_an_integer():
    with pytest.raises(ValueError, match="seed"):
        stats.summary([1.0, 2.0, 4.0], seed=None)


# sigma/mean by hand

def test_sigma_over_mean_by_hand():
    normals = np.random.default_rng(1).standard_normal((2, 200_000))
    delays = 100e-12 * np.exp(0.1 * normals[0] + 0.05 * normals[1])
    hand = math.sqrt(math.exp(0.1**2 + 0.05**2) - 1)

    assert stats.summary(delays, seed=2).sigma_over_mean == pytest.approx(hand, rel=0.01)
