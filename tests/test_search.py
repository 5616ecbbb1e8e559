import math
import random

import pytest

from midlos.search import (InvertedSense, SearchError, bisect_threshold, find_threshold,
                           find_thresholds, worst)


def comparator(threshold, inverted=False, guide_offset=None):
    """A decision function with a threshold, guessed with an offset from the second decision on."""
    calls = []

    def decide(value):
        calls.append(value)
        reads_high = value > threshold
        guess = None if guide_offset is None or len(calls) < 2 else threshold + guide_offset
        return (not reads_high if inverted else reads_high), guess
    decide.calls = calls
    return decide


def bracketed(decide, found, resolution):
    """True when two of the decisions, one each way, lie within resolution around found."""
    below = [value for value in decide.calls if value <= found]
    above = [value for value in decide.calls if value >= found]
    return below and above and min(above) - max(below) <= resolution * (1 + 1e-9)


# Guided search

@pytest.mark.parametrize("threshold", [0.4077, -0.0607, 1.83, -3.2])
@pytest.mark.parametrize("guide_offset", [None, 0.0, 0.04, -0.05])
def test_known_threshold_to_the_resolution(threshold, guide_offset):
    print(f"threshold {threshold} mV, guide off by {guide_offset}")
    decide = comparator(threshold, guide_offset=guide_offset)
    found = find_threshold(decide, 0.0, 1.0, 0.05, 40.0)
    assert abs(found - threshold) <= 0.025 + 1e-9
    assert bracketed(decide, found, 0.05)
    limit = 12 if guide_offset is None else 6
    assert len(decide.calls) <= limit


def test_no_end_point_runs_when_the_first_decisions_bracket():
    print("a threshold inside the first step is bracketed by the start and the step")
    decide = comparator(0.4, guide_offset=0.0)
    find_threshold(decide, 0.0, 1.0, 0.05, 40.0)
    assert decide.calls[:2] == [0.0, 1.0]
    assert len(decide.calls) == 4


def test_fewer_decisions_than_bisection_over_a_spread():
    print("200 thresholds with a sigma of 1 mV: guided, unguided and the old bisection")
    rng = random.Random(7)
    counts = {"guided": 0, "unguided": 0, "bisection": 0}
    for _ in range(200):
        threshold = rng.gauss(0.0, 1.0)
        for name, offset in (("guided", 0.05), ("unguided", None)):
            decide = comparator(threshold, guide_offset=offset)
            assert abs(find_threshold(decide, 0.0, 1.0, 0.05, 40.0) - threshold) <= 0.025 + 1e-9
            counts[name] += len(decide.calls)
        decide = comparator(threshold)
        bisect_threshold(lambda value: decide(value)[0], -10.0, 10.0, 0.05, widen=(40.0,))
        counts["bisection"] += len(decide.calls)
    print(counts)
    assert counts["guided"] < 0.4 * counts["bisection"]
    assert counts["unguided"] < 0.8 * counts["bisection"]


def test_a_guess_off_by_far_still_ends_in_a_bracket():
    print("a guide that points 3 mV away")
    decide = comparator(0.7, guide_offset=3.0)
    found = find_threshold(decide, 0.0, 1.0, 0.05, 40.0)
    assert abs(found - 0.7) <= 0.025 + 1e-9
    assert bracketed(decide, found, 0.05)
    assert len(decide.calls) <= 16


def test_threshold_beyond_the_first_step_is_reached():
    print("a raw offset of 44 mV with steps of 2.5 mV and no guide")
    decide = comparator(44.0)
    found = find_threshold(decide, 0.0, 2.5, 0.5, 60.0)
    assert abs(found - 44.0) <= 0.25 + 1e-9


def test_no_bracket_within_the_limit_fails():
    print("a threshold of 70 mV beyond a limit of 60 mV")
    with pytest.raises(SearchError, match="reads low over the whole window"):
        find_threshold(comparator(70.0, guide_offset=0.0), 0.0, 2.5, 0.5, 60.0)
    with pytest.raises(SearchError, match="reads high over the whole window"):
        find_threshold(comparator(-70.0), 0.0, 2.5, 0.5, 60.0)


@pytest.mark.parametrize("threshold", [3.2, -0.5])
def test_inverted_sense_is_reported(threshold):
    print(f"a comparator that reads high below {threshold} mV")
    with pytest.raises(InvertedSense):
        find_threshold(comparator(threshold, inverted=True), 0.0, 1.0, 0.05, 40.0)


def test_undecided_latch_stops_the_search():
    print("a decision that cannot be read")

    def decide(value):
        if value > 0.5:
            raise SearchError(f"latch undecided at {value}")
        return False, None
    with pytest.raises(SearchError, match="undecided"):
        find_threshold(decide, 0.0, 1.0, 0.05, 40.0)


def test_guess_that_is_not_a_number_fails():
    with pytest.raises(SearchError, match="not a number"):
        find_threshold(lambda value: (value > 0.3, math.nan), 0.0, 1.0, 0.05, 40.0)


@pytest.mark.parametrize("step, resolution, limit", [(1.0, 0.0, 40.0), (0.01, 0.05, 40.0),
                                                     (1.0, 0.05, 0.5)])
def test_bad_arguments_fail(step, resolution, limit):
    with pytest.raises(SearchError):
        find_threshold(comparator(0.0), 0.0, step, resolution, limit)


def test_two_searches_take_turns():
    print("two thresholds searched in one sequence of decisions")
    thresholds = {"low": -0.41, "high": 0.137}
    calls = []

    def decide(key, value):
        calls.append(key)
        return value > thresholds[key], thresholds[key] + 0.03
    found = find_thresholds(decide, ["low", "high"], 0.0, 1.0, 0.05, 20.0)
    assert abs(found["low"] + 0.41) <= 0.025 + 1e-9
    assert abs(found["high"] - 0.137) <= 0.025 + 1e-9
    assert calls[:4] == ["low", "high", "low", "high"]


def test_one_search_of_two_fails_both():
    def decide(key, value):
        return value > (3.0 if key == "inside" else 80.0), None
    with pytest.raises(SearchError, match="whole window"):
        find_thresholds(decide, ["inside", "outside"], 0.0, 1.0, 0.05, 20.0)


# Bisection

def bisect_comparator(threshold, inverted=False):
    calls = []

    def decide(value):
        calls.append(value)
        reads_high = value > threshold
        return not reads_high if inverted else reads_high
    decide.calls = calls
    return decide


def test_bisection_finds_a_known_threshold():
    decide = bisect_comparator(3.217)
    found = bisect_threshold(decide, -15.0, 15.0, 0.05)
    assert abs(found - 3.217) <= 0.05
    assert len(decide.calls) <= 12
    assert abs(bisect_threshold(bisect_comparator(-7.9), -15.0, 15.0, 0.05) + 7.9) <= 0.05


def test_bisection_widens_and_fails():
    assert abs(bisect_threshold(bisect_comparator(31.0), -15.0, 15.0, 0.05, widen=(45.0,)) - 31.0) <= 0.05
    with pytest.raises(SearchError, match="whole window"):
        bisect_threshold(bisect_comparator(80.0), -15.0, 15.0, 0.05, widen=(45.0,))
    with pytest.raises(InvertedSense):
        bisect_threshold(bisect_comparator(3.217, inverted=True), -15.0, 15.0, 0.05)
    with pytest.raises(SearchError):
        bisect_threshold(bisect_comparator(0.0), 1.0, -1.0, 0.05)


# Worst case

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
