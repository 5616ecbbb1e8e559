"""Threshold search of a clocked comparator, and worst-case picking."""


class SearchError(RuntimeError):
    """The search cannot give a threshold."""


class InvertedSense(SearchError):
    """The comparator reads high below its threshold and low above it."""


def bisect_threshold(decide, low, high, resolution, widen=(), log=None):
    """Return the input at which decide() turns from False to True.

    decide(value) runs one decision and returns True when the comparator
    reads high. The window [low, high] must bracket the threshold; each
    entry of widen is a larger half-width about the window's centre that is
    tried, in order, when it does not. A comparator that reads high at the
    low end and low at the high end raises InvertedSense.
    """
    found = bisect_thresholds(lambda _, value: decide(value), [None], low, high, resolution,
                              widen=widen, log=log)
    return found[None]


def bisect_thresholds(decide, keys, low, high, resolution, widen=(), log=None):
    """Run one bisection for each key, taking turns, and return {key: threshold}.

    decide(key, value) runs one decision of that key's search. The searches
    share the window, resolution and widening of bisect_threshold and take
    one decision each in turn, so that they can share one transient.
    """
    searches = {key: _bisection(low, high, resolution, widen) for key in keys}
    asked = {key: next(search) for key, search in searches.items()}
    found = {}
    while asked:
        for key in list(asked):
            reads_high = decide(key, asked[key])
            _report(log, key, asked[key], reads_high)
            try:
                asked[key] = searches[key].send(reads_high)
            except StopIteration as stop:
                found[key] = stop.value
                del asked[key]
    return found


def _bisection(low, high, resolution, widen):
    """Yield the inputs to decide, receive each reading, and return the threshold."""
    if not high > low:
        raise SearchError(f"empty window {low!r} to {high!r}")
    if not resolution > 0:
        raise SearchError(f"resolution must be positive, not {resolution!r}")
    centre = (low + high) / 2
    spans = [(low, high)] + [(centre - half, centre + half) for half in widen]
    for low, high in spans:
        at_low = yield low
        at_high = yield high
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
        if (yield middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def _report(log, key, value, reads_high):
    if log:
        label = "" if key is None else f"{key}: "
        log(f"  {label}input {value:.6f} reads {'high' if reads_high else 'low'}")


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
