"""Read ngspice wrdata files and measure edges on them."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform is missing, garbled or lacks the edge asked for."""


def read_wrdata(path, names):
    """Read a wrdata file written with the vectors in the order of names.

    wrdata writes a time column before each vector, so a file of n vectors
    has 2n columns. Returns a dict with 'time' and one array a name.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, {2 * len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number in {line!r}") from error
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two time points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, value, level, edge, after=0.0):
    """First crossing after a time; a missing edge is an error."""
    found = crossings(time, value, level, edge)
    found = found[found >= after]
    if found.size == 0:
        raise WaveformError(f"no {edge} through {level:g} after {after:g}")
    return float(found[0])


def time_above(time, value, level, start=None, stop=None):
    """Total time that value spends above level within [start, stop].

    The edges are interpolated, so a waveform that only touches the level at
    the window's end counts nothing.
    """
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    edges = [(float(moment), True) for moment in crossings(time, value, level, "rise")]
    edges += [(float(moment), False) for moment in crossings(time, value, level, "fall")]
    edges = sorted(edge for edge in edges if start < edge[0] < stop)
    high = bool(np.interp(start, time, value) > level)
    if edges:
        high = not edges[0][1]
    total, since = 0.0, start
    for moment, rising in edges:
        if high and not rising:
            total += moment - since
        high, since = rising, moment
    if high:
        total += stop - since
    return total
