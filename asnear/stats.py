"""Mean, spread and 3-sigma quantiles of the Monte Carlo delay samples of one arc edge."""

import dataclasses
import numbers

import numpy as np
from scipy import stats

PROBABILITIES = (0.00135, 0.5, 0.99865)
RESOLVED_COUNT = 10
LEAST_SAMPLES = 10
RESAMPLES = 1000
CONFIDENCE = 0.95
BATCH_VALUES = 1 << 22


@dataclasses.dataclass(frozen=True)
class Quantile:
    probability: float
    value: float
    low: float  # bootstrap interval
    high: float
    source: str  # samples, normal or lognormal


@dataclasses.dataclass(frozen=True)
class Fit:
    family: str  # normal or lognormal
    location: float  # of x for the normal, of log x for the log-normal
    scale: float
    log_likelihood: float  # of x in the units of the samples


@dataclasses.dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    max: float
    sigma: float
    sigma_over_mean: float
    mean_interval: tuple  # bootstrap (low, high), from the resamples of the quantiles
    sigma_over_mean_interval: tuple
    low: Quantile
    median: Quantile
    high: Quantile
    fit: Fit  # the better of fits
    fits: tuple  # normal, then log-normal when every sample is positive
    anderson_normal: float
    anderson_lognormal: float | None  # None when a sample is not positive


def summary(samples, seed):
    """Summary of delay samples; the bootstrap draws from PCG64 seeded by seed."""
    x = checked(samples)

    sigma = float(np.std(x, ddof=1))
    if sigma == 0:
        raise ValueError(f"all {x.size} samples equal {float(x[0])}; no spread to fit")
    mean = float(np.mean(x))
    if mean == 0:
        raise ValueError("sample mean is zero; sigma/mean undefined")

    candidates = fits(x)
    chosen = better(candidates)
    values = estimates(x, chosen.family)
    (low, high), means, ratios = bootstrap(x, (lambda drawn: estimates(drawn, chosen.family), mean_of, sigma_over_mean_of), seed)
    quantiles = [
        Quantile(p, float(values[i]), float(low[i]), float(high[i]), source(x.size, p, chosen.family))
        for i, p in enumerate(PROBABILITIES)
    ]

    positive = x.min() > 0
    return Summary(
        count=int(x.size),
        mean=mean,
        max=float(np.max(x)),
        sigma=sigma,
        sigma_over_mean=sigma / mean,
        mean_interval=(float(means[0]), float(means[1])),
        sigma_over_mean_interval=(float(ratios[0]), float(ratios[1])),
        low=quantiles[0],
        median=quantiles[1],
        high=quantiles[2],
        fit=chosen,
        fits=candidates,
        anderson_normal=anderson(x),
        anderson_lognormal=anderson(np.log(x)) if positive else None,
    )


def checked(samples):
    """The samples as a 1-D float array, or ValueError saying what is wrong."""
    if isinstance(samples, (str, bytes)):
        raise ValueError(f"delay samples must be numbers, got the text {samples!r}")
    if isinstance(samples, np.ndarray):
        if samples.ndim != 1 or samples.dtype.kind not in "iuf":
            raise ValueError(f"delay samples must be a 1-D numeric array, got {samples.ndim}-D {samples.dtype}")
        entries = samples
    else:
        try:
            entries = list(samples)
        except TypeError:
            raise ValueError(f"delay samples must be a sequence of numbers, got {samples!r}") from None
        for i, value in enumerate(entries):
            if not isinstance(value, numbers.Real) or isinstance(value, bool):
                raise ValueError(f"delay sample {i} is not a number: {value!r}")

    if len(entries) == 0:
        raise ValueError("no delay samples")
    if len(entries) < LEAST_SAMPLES:
        raise ValueError(f"{len(entries)} delay samples; at least {LEAST_SAMPLES} are needed for a spread, a fit and their intervals")

    x = np.asarray(entries, dtype=float)
    bad = np.flatnonzero(~np.isfinite(x))
    if bad.size:
        raise ValueError(f"{bad.size} non-finite delay samples, the first is sample {bad[0]}: {float(x[bad[0]])}")
    return x


def resolved(count, probability):
    return count * min(probability, 1 - probability) >= RESOLVED_COUNT


def source(count, probability, family):
    return "samples" if resolved(count, probability) else family


def fits(x):
    """The normal fit, and the log-normal one when every sample is positive.

    Scales use ddof=1; that shifts both log-likelihoods by the same amount, so the pick
    between them is the one the maximum-likelihood scales would make.
    """
    location, scale = float(np.mean(x)), float(np.std(x, ddof=1))
    found = [Fit("normal", location, scale, float(stats.norm.logpdf(x, location, scale).sum()))]

    if x.min() > 0:
        logs = np.log(x)
        location, scale = float(np.mean(logs)), float(np.std(logs, ddof=1))
        # density of x, not of log x: the Jacobian 1/x keeps both in the same units
        likelihood = stats.norm.logpdf(logs, location, scale).sum() - logs.sum()
        found.append(Fit("lognormal", location, scale, float(likelihood)))
    return tuple(found)


def better(candidates):
    """The fit of the largest log-likelihood; the first of them on a tie."""
    return max(candidates, key=lambda fit: fit.log_likelihood)


def fitted_quantile(family, location, scale, probability):
    value = location + scale * stats.norm.ppf(probability)
    return np.exp(value) if family == "lognormal" else value


def estimates(x, family):
    """Each quantile of PROBABILITIES along the last axis of x, from the samples or the family's fit."""
    count = x.shape[-1]
    values = np.quantile(x, PROBABILITIES, axis=-1)
    unresolved = [i for i, p in enumerate(PROBABILITIES) if not resolved(count, p)]

    if unresolved:
        fitted = np.log(x) if family == "lognormal" else x
        location, scale = fitted.mean(axis=-1), fitted.std(axis=-1, ddof=1)
        for i in unresolved:
            values[i] = fitted_quantile(family, location, scale, PROBABILITIES[i])
    return np.moveaxis(values, 0, -1)


def mean_of(drawn):
    return drawn.mean(axis=-1)


def sigma_over_mean_of(drawn):
    return drawn.std(axis=-1, ddof=1) / drawn.mean(axis=-1)


def bootstrap(values, statistics, seed):
    """Low and high ends of the percentile bootstrap interval of each statistic, all from the same resamples.

    values holds one sample per row; each statistic takes the resampled sets, one per leading index, with the
    samples along the last axis, and gives one value or one row of values per set.
    """
    if not isinstance(seed, numbers.Integral) or isinstance(seed, bool):
        raise ValueError(f"bootstrap seed must be an integer, got {seed!r}")
    values = np.asarray(values, dtype=float)
    count = values.shape[0] if values.ndim else 0
    if count < LEAST_SAMPLES:
        raise ValueError(f"{count} samples; a bootstrap interval needs at least {LEAST_SAMPLES}")
    bad = np.flatnonzero(~np.isfinite(values.reshape(count, -1)).all(axis=1))
    if bad.size:
        raise ValueError(f"{bad.size} samples are not finite numbers, the first is sample {bad[0]}")
    generator = np.random.Generator(np.random.PCG64(seed))
    rows = max(1, BATCH_VALUES // values.size)

    # batches bound the memory; their size depends on the values' size alone, so a seed gives one answer
    found = [[] for _ in statistics]
    for start in range(0, RESAMPLES, rows):
        picks = generator.integers(0, count, size=(min(rows, RESAMPLES - start), count))
        drawn = np.moveaxis(values[picks], 1, -1) if values.ndim > 1 else values[picks]
        for statistic, kept in zip(statistics, found):
            kept.append(statistic(drawn))

    tail = 100 * (1 - CONFIDENCE) / 2
    return [np.percentile(np.concatenate(kept), [tail, 100 - tail], axis=0) for kept in found]


def anderson(values):
    return float(stats.anderson(values, dist="norm", method="interpolate").statistic)
