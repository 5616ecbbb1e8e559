"""Committed model sigmas and noise against a sign-off run."""

import argparse
import math
import sys
from pathlib import Path

from .model import ModelError, read_parameters
from .model_parameters import CORNERS, NOISE_ROW, SAMPLES, SIGMAS, run_noise, run_sigma
from .offset import RAW_RESOLUTION_MV, RESOLUTION_MV
from .stats import sigma_interval

CONFIDENCE = 0.95
# The offset rows draw the same seeded samples in every run, so on unchanged netlists each
# sample's crossing moves by at most the search resolution, and the sigma by at most that
# times sqrt(n / (n - 1)). This is far tighter than the sampling interval, which at 30 samples
# still holds a sigma 15% off (0.964 against 0.835 mV at tt).
RESOLUTIONS_MV = {"offset_sigma_mv": RESOLUTION_MV, "raw_offset_sigma_mv": RAW_RESOLUTION_MV}
# The noise comes from .noise with no samples, so a rerun of the same netlists repeats it to the
# printed digit. 0.02 mV is under a tenth of the figure at every corner, so it only lets small
# netlist changes through and still catches a file left at 0 or taken at another temperature.
NOISE_TOLERANCE_MV = 0.02


def compare_sigma(committed, sigma, count, confidence=CONFIDENCE):
    """Return (low, high, passed) of a committed sigma against a run's sigma of count samples."""
    low, high = sigma_interval(sigma, count, confidence)
    return low, high, low <= committed <= high


def seeded_tolerance(name, count):
    """Largest change of a sigma over the same count samples that the search resolution allows."""
    return RESOLUTIONS_MV[name] * math.sqrt(count / (count - 1))


def compare_noise(committed, noise, tolerance=NOISE_TOLERANCE_MV):
    return abs(committed - noise) <= tolerance


def compare_corner(parameters, values, corner, least=SAMPLES):
    """Compare the sigmas and noise of one corner's parameters with a run; yield (passed, line)."""
    # check each sigma against the interval of its row
    for name in SIGMAS:
        committed = parameters[name]
        try:
            sigma, count = run_sigma(values, corner, name, least)
        except ModelError as error:
            yield False, f"{corner} {name}: committed {committed:.3f} mV, FAIL: {error}"
            continue
        low, high, inside = compare_sigma(committed, sigma, count)
        tolerance = seeded_tolerance(name, count)
        repeats = abs(committed - sigma) <= tolerance
        if not inside:
            verdict = "FAIL, outside the interval"
        elif not repeats:
            verdict = "FAIL, more than the seeded tolerance from the run"
        else:
            verdict = "pass"
        yield inside and repeats, (
            f"{corner} {name}: committed {committed:.3f} mV, run {sigma:.3f} mV over {count} samples, "
            f"{CONFIDENCE:.0%} interval {low:.3f} to {high:.3f}, seeded tolerance {tolerance:.3f}, {verdict}")

    # check the noise against the run's figure
    committed = parameters["noise_mv"]
    try:
        noise = run_noise(values, corner)
    except ModelError as error:
        yield False, f"{corner} noise_mv: committed {committed:.4f} mV, FAIL: {error}"
        return
    passed = compare_noise(committed, noise)
    verdict = "pass" if passed else "FAIL, outside the tolerance"
    yield passed, (f"{corner} noise_mv: committed {committed:.4f} mV, run {noise:.4f} mV "
                   f"({NOISE_ROW}), tolerance {NOISE_TOLERANCE_MV} mV, {verdict}")


def compare(values, folder, corners=CORNERS, least=SAMPLES):
    """Print every comparison of the parameter files in folder; return (failures, comparisons)."""
    failures = comparisons = 0
    for corner in corners:
        path = Path(folder) / f"{corner}.txt"
        try:
            parameters = read_parameters(path)
        except ModelError as error:
            print(f"{corner}: FAIL: {error}", flush=True)
            failures += 1
            comparisons += 1
            continue
        print(f"{corner}: {path}", flush=True)
        for passed, line in compare_corner(parameters, values, corner, least):
            print(line, flush=True)
            comparisons += 1
            failures += not passed
    return failures, comparisons


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="compare the committed sigmas and noise of the model with a sign-off run")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--parameters", default="model/parameters",
                        help="folder of the parameter files (default %(default)s)")
    parser.add_argument("--least-samples", type=int, default=SAMPLES,
                        help="fewest samples a run's sigma may have (default %(default)s)")
    options = parser.parse_args(argv)
    values = Path(options.values)
    print(f"model sigmas and noise in {options.parameters} against {values}", flush=True)
    if not values.is_file():
        print(f"model_sigmas: FAIL: values file {values} is missing", file=sys.stderr)
        return 1
    failures, comparisons = compare(values, options.parameters, least=options.least_samples)
    if failures:
        print(f"model_sigmas: {failures} of {comparisons} comparisons failed", file=sys.stderr)
        return 1
    print(f"model_sigmas: all {comparisons} comparisons pass", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
