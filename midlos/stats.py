"""Confidence of a sigma taken from a few mismatch samples."""

import math

from scipy import stats


def sample_sigma(values):
    """Sample standard deviation about the mean (n - 1 in the denominator)."""
    if len(values) < 2:
        raise ValueError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sigma_spread(count, confidence=0.95):
    """Ratio to the true sigma that a sample sigma stays under at this confidence."""
    if count < 2:
        raise ValueError("a sigma needs two samples or more")
    return math.sqrt(stats.chi2.ppf(confidence, count - 1) / (count - 1))


def sigma_upper_bound(sigma, count, confidence=0.95):
    """One-sided upper confidence bound of the true sigma from a sample sigma."""
    if count < 2:
        raise ValueError("a sigma needs two samples or more")
    return sigma * math.sqrt((count - 1) / stats.chi2.ppf(1 - confidence, count - 1))
