import pytest

from midlos.stats import sample_sigma, sigma_spread, sigma_upper_bound


def test_sample_sigma_known_answer():
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, rel=1e-6)


def test_thirty_samples_spread_and_bound():
    assert sigma_spread(30) == pytest.approx(1.211, abs=0.002)
    assert sigma_upper_bound(1.0, 30) == pytest.approx(1.281, abs=0.002)
    assert sigma_upper_bound(2.0, 30) == pytest.approx(2 * 1.281, abs=0.004)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        sample_sigma([1.0])
    with pytest.raises(ValueError):
        sigma_upper_bound(1.0, 1)
