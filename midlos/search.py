"""Threshold search of a clocked comparator, and worst-case picking."""

import math


class SearchError(RuntimeError):
    """The search cannot give a threshold."""


class InvertedSense(SearchError):
    """The comparator reads high below its threshold and low above it."""


def find_threshold(decide, start, step, resolution, limit, log=None):
    """Return the input at which the comparator turns from low to high.

    decide(value) runs one decision and returns (reads_high, guess), where
    guess is None or the caller's estimate of the threshold from the runs so
    far. A guess only chooses the next input: the threshold returned is the
    middle of two decisions, one reading low and one high, at most resolution
    apart. The search starts at start, moves by step in the direction of the
    first reading, and stays within limit of start.
    """
    found = find_thresholds(lambda _, value: decide(value), [None], start, step, resolution,
                            limit, log=log)
    return found[None]


def find_thresholds(decide, keys, start, step, resolution, limit, log=None):
    """Run one search for each key, taking turns, and return {key: threshold}.

    decide(key, value) runs one decision of that key's search. The searches
    take one decision each in turn, so that they can share one transient.
    """
    searches = {key: _search(start, step, resolution, limit) for key in keys}
    asked = {key: next(search) for key, search in searches.items()}
    found = {}
    while asked:
        for key in list(asked):
            reads_high, guess = decide(key, asked[key])
            if guess is not None and not math.isfinite(guess):
                raise SearchError(f"guess {guess!r} after input {asked[key]:g} is not a number")
            _report(log, key, asked[key], reads_high, guess)
            try:
                asked[key] = searches[key].send((reads_high, guess))
            except StopIteration as stop:
                found[key] = stop.value
                del asked[key]
    return found


def _search(start, step, resolution, limit):
    """Yield the inputs to decide, receive each (reads_high, guess), and return the threshold."""
    if not resolution > 0:
        raise SearchError(f"resolution must be positive, not {resolution!r}")
    if not step >= resolution:
        raise SearchError(f"first step {step!r} is below the resolution {resolution!r}")
    if not limit >= step:
        raise SearchError(f"limit {limit!r} is below the first step {step!r}")
    bottom, top = start - limit, start + limit
    low = high = None
    value = start

    # move away from the start until one decision reads each way
    moves = 0
    creep = resolution
    while True:
        reads_high, guess = yield value
        if reads_high:
            high = value
        else:
            low = value
        if low is not None and high is not None:
            break
        upward = high is None
        if value == (top if upward else bottom):
            other_high, _ = yield bottom if upward else top
            if other_high == upward:
                raise InvertedSense(f"reads high at {bottom:g} and low at {top:g}: "
                                    "the input sense is inverted")
            state = "low" if upward else "high"
            raise SearchError(f"reads {state} over the whole window {bottom:g} to {top:g}")
        ahead = None if guess is None else guess - value if upward else value - guess
        if ahead is None:
            move = step * 2 ** moves
        elif ahead > creep:
            move = ahead
        else:
            move = creep
            creep *= 2
        moves += 1
        value = min(value + move, top) if upward else max(value - move, bottom)

    # close in on the guess, halving the bracket at least every three decisions
    # (a bracket one resolution wide ends the search even after rounding)
    widths = []
    while high - low > resolution * (1 + 1e-9):
        widths.append(high - low)
        halved = len(widths) < 4 or widths[-1] <= widths[-4] / 2
        if guess is None or not halved or high - low < 2 * resolution:
            value = (low + high) / 2
        else:
            value = min(max(guess, low + resolution), high - resolution)
        reads_high, guess = yield value
        if reads_high:
            high = value
        else:
            low = value
    return (low + high) / 2


def _report(log, key, value, reads_high, guess):
    if log:
        label = "" if key is None else f"{key}: "
        extra = "" if guess is None else f", guess {guess:.6f}"
        log(f"  {label}input {value:.6f} reads {'high' if reads_high else 'low'}{extra}")


def bisect_threshold(decide, low, high, resolution, widen=(), log=None):
    """Return the input at which decide() turns from False to True, by bisection.

    decide(value) runs one decision and returns True when the comparator
    reads high. The window [low, high] must bracket the threshold; each
    entry of widen is a larger half-width about the window's centre that is
    tried, in order, when it does not. A comparator that reads high at the
    low end and low at the high end raises InvertedSense.
    """
    if not high > low:
        raise SearchError(f"empty window {low!r} to {high!r}")
    if not resolution > 0:
        raise SearchError(f"resolution must be positive, not {resolution!r}")
    centre = (low + high) / 2
    spans = [(low, high)] + [(centre - half, centre + half) for half in widen]
    for low, high in spans:
        at_low = _decide(decide, low, log)
        at_high = _decide(decide, high, log)
        if at_low and not at_high:
            raise InvertedSense(
                f"reads high at {low:g} and low at {high:g}: the input sense is inverted")
        if not at_low and at_high:
            break
    else:
        state = "high" if at_low else "low"
        raise SearchError(f"reads {state} over the whole window {low:g} to {high:g}")

    while high - low > resolution:
        middle = (low + high) / 2
        if _decide(decide, middle, log):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def _decide(decide, value, log):
    reads_high = decide(value)
    _report(log, None, value, reads_high, None)
    return reads_high


def worst(figures, higher_is_worse=True):
    """Return (name, value) of the worst entry of a dict of named figures."""
    if not figures:
        raise ValueError("no figures to pick the worst of")
    for name, value in figures.items():
        if value is None or value != value:
            raise ValueError(f"figure {name} has no value")
    pick = max if higher_is_worse else min
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]
