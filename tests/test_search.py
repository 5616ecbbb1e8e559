import pytest

from midlos.search import InvertedSense, SearchError, bisect_threshold, bisect_thresholds, worst


def comparator(threshold, inverted=False):
    calls = []

    def decide(value):
        calls.append(value)
        reads_high = value > threshold
        return not reads_high if inverted else reads_high
    decide.calls = calls
    return decide


def test_known_threshold_found_to_005_mv():
    decide = comparator(3.217)
    found = bisect_threshold(decide, -15.0, 15.0, 0.05)
    assert abs(found - 3.217) <= 0.05
    assert len(decide.calls) <= 12


def test_negative_threshold_keeps_its_sign():
    found = bisect_threshold(comparator(-7.9), -15.0, 15.0, 0.05)
    assert abs(found + 7.9) <= 0.05


def test_swapped_polarity_is_reported():
    with pytest.raises(InvertedSense):
        bisect_threshold(comparator(3.217, inverted=True), -15.0, 15.0, 0.05)


def test_threshold_outside_window_is_found_after_widening():
    found = bisect_threshold(comparator(31.0), -15.0, 15.0, 0.05, widen=(45.0,))
    assert abs(found - 31.0) <= 0.05


def test_threshold_outside_every_window_fails():
    with pytest.raises(SearchError, match="whole window"):
        bisect_threshold(comparator(80.0), -15.0, 15.0, 0.05, widen=(45.0,))


def test_bad_window_fails():
    with pytest.raises(SearchError):
        bisect_threshold(comparator(0.0), 1.0, -1.0, 0.05)


def test_two_searches_take_turns():
    thresholds = {"low": -0.41, "high": 0.137}
    calls = []

    def decide(key, value):
        calls.append(key)
        return value > thresholds[key]
    found = bisect_thresholds(decide, ["low", "high"], -5.0, 5.0, 0.05)
    assert abs(found["low"] + 0.41) <= 0.05
    assert abs(found["high"] - 0.137) <= 0.05
    assert calls[:4] == ["low", "high", "low", "high"]
    assert calls.count("low") == calls.count("high")


def test_one_search_of_two_fails_both():
    def decide(key, value):
        return value > (3.0 if key == "inside" else 80.0)
    with pytest.raises(SearchError, match="whole window"):
        bisect_thresholds(decide, ["inside", "outside"], -15.0, 15.0, 0.05, widen=(45.0,))


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_worst_edge_in_both_orders(order):
    delays = {"rise": 2.9, "fall": 3.4}
    figures = {name: delays[name] for name in order}
    assert worst(figures) == ("fall", 3.4)
    assert worst(figures, higher_is_worse=False) == ("rise", 2.9)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"rise": float("nan"), "fall": 1.0})
