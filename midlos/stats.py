"""Confidence of a sigma taken from a few mismatch samples."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from scipy import stats

SIGMA_WHERE = re.compile(r"(\w+), sigma of (\d+) samples")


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


def sigma_interval(sigma, count, confidence=0.95):
    """Two-sided confidence interval (low, high) of the true sigma from a sample sigma."""
    if count < 2:
        raise ValueError("a sigma needs two samples or more")
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt((count - 1) / stats.chi2.ppf(1 - tail, count - 1)),
            sigma * math.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1)))


def row_values(path, row):
    """Read (where, value) of every line of one row in a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"values file {path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        found = []
        for record in reader:
            if record["row"] != row:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: {row} has no number in {record['value']!r}") from error
            found.append(((record["where"] or "").strip(), value))
    if not found:
        raise ValueError(f"{path} holds no {row} row")
    return found


def sigma_rows(path, row="offset_sigma"):
    """Read (corner, sigma, count) of a sigma row from a sign-off values.csv."""
    found = []
    for where, sigma in row_values(path, row):
        match = SIGMA_WHERE.fullmatch(where)
        if not match:
            raise ValueError(f"{path}: cannot read the samples of {where!r}")
        found.append((match.group(1), sigma, int(match.group(2))))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="95% upper confidence bounds of sigma rows")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--row", default="offset_sigma")
    parser.add_argument("--interval", action="store_true",
                        help="print the two-sided 95%% confidence interval as well")
    options = parser.parse_args(argv)
    try:
        rows = sigma_rows(options.values, options.row)
    except ValueError as error:
        print(f"stats: {error}", file=sys.stderr)
        return 1
    for corner, sigma, count in rows:
        bound = sigma_upper_bound(sigma, count)
        print(f"{options.row} {corner}: sigma {sigma:.3f} over {count} samples, "
              f"95% upper bound {bound:.3f}")
        if options.interval:
            low, high = sigma_interval(sigma, count)
            print(f"{options.row} {corner}: 95% confidence interval {low:.3f} to {high:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
