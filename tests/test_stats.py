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
    x = np.array([-1.0, 2.0, 3.0, 4.0, 6.0, 2.5, 3.5, 4.5, 5.0, 3.0])
    result = stats.summary(x, seed=2)

    assert [fit.family for fit in result.fits] == ["normal"]
    assert result.high.source == "normal"
    assert result.anderson_lognormal is None


# max

def test_max_largest_first_and_last():
    middle = [1.0, 2.0, 3.0, 2.5, 1.5, 2.0, 3.5, 1.0, 2.0]
    assert stats.summary([9.0, *middle], seed=2).max == 9.0
    assert stats.summary([*middle, 9.0], seed=2).max == 9.0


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

TEN = [100.0, 101.0, 99.0, 102.0, 98.0, 100.5, 99.5, 101.5, 98.5, 100.0]


@pytest.mark.parametrize("samples, message", [
    ([], "no delay samples"),
    ([100.0], "1 delay samples"),
    (TEN[:9], "9 delay samples; at least 10"),
    ([float("nan"), *TEN[1:]], "non-finite"),
    ([*TEN[:9], float("inf")], "non-finite"),
    (["12ps", *TEN[1:]], "not a number"),
    ([str(value) for value in TEN], "not a number"),
    ([True, *TEN[1:]], "not a number"),
    ("12ps", "text"),
    (np.ones((10, 2)), "1-D"),
    ([5.0] * 10, "no spread"),
])
def test_refused(samples, message):
    with pytest.raises(ValueError, match=message) as raised:
        stats.summary(samples, seed=2)
    assert "\n" not in str(raised.value)


def test_ten_samples_accepted():
    assert stats.summary(TEN, seed=2).count == 10


def test_seed_must_be_an_integer():
    with pytest.raises(ValueError, match="seed"):
        stats.summary(TEN, seed=None)


# intervals of the mean and sigma/mean

def test_mean_interval_covers_the_truth_with_the_width_of_theory():
    x = normal_samples(200, seed=4)
    result = stats.summary(x, seed=2)
    low, high = result.mean_interval
    # 100 +/- 1.96 * 10 / sqrt(200)
    assert low < 100 < high
    assert high - low == pytest.approx(2 * 1.96 * 10 / math.sqrt(200), rel=0.2)


def test_sigma_over_mean_interval_covers_the_truth_with_the_width_of_theory():
    x = normal_samples(200, seed=4)
    result = stats.summary(x, seed=2)
    low, high = result.sigma_over_mean_interval
    # standard error of s/m for a normal sample: (s/m) sqrt(1 / (2n) + (s/m)^2 / n)
    ratio = 0.1
    assert low < ratio < high
    assert high - low == pytest.approx(2 * 1.96 * ratio * math.sqrt(1 / 400 + ratio**2 / 200), rel=0.2)


def test_mean_interval_is_narrower_for_more_samples():
    narrow, wide = (stats.summary(normal_samples(count), seed=2).mean_interval for count in (800, 50))
    assert narrow[1] - narrow[0] < wide[1] - wide[0]


def test_intervals_share_the_resamples_of_the_quantiles():
    x = lognormal_samples(50)
    result = stats.summary(x, seed=2)
    picks = np.random.Generator(np.random.PCG64(2)).integers(0, 50, size=(1000, 50))
    drawn = x[picks]
    means = drawn.mean(axis=-1)
    ratios = drawn.std(axis=-1, ddof=1) / means
    assert list(result.mean_interval) == pytest.approx(np.percentile(means, [2.5, 97.5]), rel=1e-12)
    assert list(result.sigma_over_mean_interval) == pytest.approx(np.percentile(ratios, [2.5, 97.5]), rel=1e-12)


def test_bootstrap_of_a_table_resamples_whole_rows():
    # two columns that move together: a row resample keeps their sum's spread, a column-wise one would not
    column = normal_samples(100)
    table = np.column_stack([column, 200 - column])
    (sums,) = stats.bootstrap(table, (lambda drawn: drawn.mean(axis=-1).sum(axis=-1),), seed=2)
    assert sums == pytest.approx([200, 200], abs=1e-9)


@pytest.mark.parametrize("values, message", [
    (TEN[:9], "9 samples; a bootstrap interval needs at least 10"),
    ([], "0 samples"),
    ([*TEN[:5], float("nan"), *TEN[6:]], "1 samples are not finite numbers, the first is sample 5"),
    (np.column_stack([TEN, [*TEN[:9], float("inf")]]), "the first is sample 9"),
])
def test_bootstrap_refuses(values, message):
    with pytest.raises(ValueError, match=message) as raised:
        stats.bootstrap(values, (stats.mean_of,), seed=2)
    assert "\n" not in str(raised.value)


def test_bootstrap_seed_must_be_an_integer():
    with pytest.raises(ValueError, match="seed"):
        stats.bootstrap(TEN, (stats.mean_of,), seed=2.0)


# sigma/mean by hand

def test_sigma_over_mean_by_hand():
    normals = np.random.default_rng(1).standard_normal((2, 200_000))
    delays = 100e-12 * np.exp(0.1 * normals[0] + 0.05 * normals[1])
    hand = math.sqrt(math.exp(0.1**2 + 0.05**2) - 1)

    assert stats.summary(delays, seed=2).sigma_over_mean == pytest.approx(hand, rel=0.01)
