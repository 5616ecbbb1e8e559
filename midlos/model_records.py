"""Records of the real-number model over all codes and with input noise."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import optimize, stats  # noqa: E402

from .model import (TAPS, ModelBench, ModelError, ideal_tap, read_parameters,  # noqa: E402
                    skip_strobes, write_parameters)
from .search import worst  # noqa: E402

NOISE_ROW = "noise"
NOISE_WHERE = "tt"
NOISE_CODE = 15
SPAN_MV = 1.0
STEP_MV = 0.1
DECISIONS = 1000
SEED = 20
SIZE = (6, 3.5)
DPI = 100


def find_parameter_file(run):
    """model_parameters.txt of the newest typical model run under a sign-off folder."""
    folder = Path(run) / "spec" / "model"
    found = sorted(folder.glob("tt*/model_parameters.txt"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise ModelError(f"no {folder}/tt*/model_parameters.txt; run the model bench at tt first")
    return found[-1]


def read_noise(values):
    """The input-referred noise in mV rms of the typical noise row of a values.csv."""
    path = Path(values)
    if not path.is_file():
        raise ModelError(f"{path} is missing; it must hold the noise row of a sign-off run")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == NOISE_ROW
                and (row.get("where") or "").split()[:1] == [NOISE_WHERE]]
    if not rows:
        raise ModelError(f"{path} holds no {NOISE_ROW} row at {NOISE_WHERE}")
    if len(rows) > 1:
        raise ModelError(f"{path} holds {len(rows)} {NOISE_ROW} rows at {NOISE_WHERE}")
    try:
        noise = float(rows[0]["value"])
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path}: noise value {rows[0]['value']!r} is not a number") from error
    if not noise > 0 or not math.isfinite(noise):
        raise ModelError(f"{path}: noise of {noise} mV rms")
    return noise, rows[0]["where"]


def threshold_table(crossings_mv):
    """Rows of code, ideal tap, threshold, error against the tap and step to the next code."""
    if sorted(crossings_mv) != list(range(TAPS)):
        raise ModelError(f"thresholds of {len(crossings_mv)} codes, {TAPS} expected")
    rows = []
    for code in range(TAPS):
        tap = ideal_tap(code)
        threshold = tap + crossings_mv[code] * 1e-3
        step = None
        if code + 1 < TAPS:
            step = (ideal_tap(code + 1) + crossings_mv[code + 1] * 1e-3 - threshold) * 1e3
        rows.append({"code": code, "ideal_tap_v": round(tap, 6), "threshold_v": round(threshold, 8),
                     "error_mv": round(crossings_mv[code], 5),
                     "step_mv": None if step is None else round(step, 5)})
    return rows


def worst_error(rows):
    """Return (code, error in mV) of the threshold farthest from its tap."""
    code, _ = worst({row["code"]: abs(row["error_mv"]) for row in rows})
    return code, rows[code]["error_mv"]


def fit_sigma(inputs_mv, probabilities):
    """Centre and sigma in mV of a Gaussian CDF fitted to the probability of a one."""
    inputs_mv = np.asarray(inputs_mv, dtype=float)
    probabilities = np.asarray(probabilities, dtype=float)
    if inputs_mv.size < 4 or inputs_mv.size != probabilities.size:
        raise ModelError("a sigma fit needs four points or more, as many inputs as probabilities")
    if np.any((probabilities < 0) | (probabilities > 1)):
        raise ModelError("a probability lies outside 0 to 1")
    inside = (probabilities > 0) & (probabilities < 1)
    if np.count_nonzero(inside) < 2:
        raise ModelError("fewer than two points lie between 0 and 1, so the curve has no width")
    guess = (inputs_mv[np.argmin(abs(probabilities - 0.5))], np.ptp(inputs_mv) / 4)
    (centre, sigma), _ = optimize.curve_fit(
        lambda value, centre, sigma: stats.norm.cdf((value - centre) / sigma),
        inputs_mv, probabilities, p0=guess)
    return float(centre), abs(float(sigma))


def write_csv(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: "" if value is None else value for name, value in row.items()})


def plot_thresholds(rows, path):
    codes = [row["code"] for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(codes, [row["ideal_tap_v"] * 1e3 for row in rows], color="0.6", label="ideal tap")
    top.plot(codes, [row["threshold_v"] * 1e3 for row in rows], "o", markersize=3, label="model")
    top.set_ylabel("threshold (mV)")
    top.legend(fontsize=7)
    bottom.plot(codes, [row["error_mv"] for row in rows], "o-", markersize=3)
    bottom.axhline(0, color="0.6", linewidth=0.8)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("code")
    for side in (top, bottom):
        side.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_probability(points, threshold_mv, noise_mv, path):
    inputs = np.array([point["input_mv"] for point in points])
    dense = np.linspace(inputs.min(), inputs.max(), 201)
    figure, side = plt.subplots(figsize=SIZE)
    side.plot(dense, stats.norm.cdf((dense - threshold_mv) / noise_mv), color="0.6",
              label=f"Gaussian, {noise_mv:.3f} mV rms")
    side.plot(inputs, [point["probability"] for point in points], "o", markersize=4,
              label=f"model, {DECISIONS} decisions a point")
    side.set_xlabel(f"input from tap {NOISE_CODE} (mV)")
    side.set_ylabel("probability of a one")
    side.grid(True, alpha=0.3)
    side.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


class Record:
    """Print lines and keep them in a log."""

    def __init__(self, path):
        self.path = Path(path)
        self.path.write_text("")

    def __call__(self, text):
        print(text, flush=True)
        with self.path.open("a") as log:
            log.write(text + "\n")


def make_records(run, values, out, doc, record):
    parameter_file = find_parameter_file(run)
    parameters = read_parameters(parameter_file)
    noise_mv, where = read_noise(values)
    record(f"parameters from {parameter_file}")
    record(f"noise {noise_mv:.4f} mV rms from the {NOISE_ROW} row at {where} in {values}")
    bench = ModelBench(out / "icarus")

    # find the noise-free threshold of every code
    crossings_mv = {}
    for code in range(TAPS):
        crossings_mv[code] = bench.crossing(parameter_file, code)
    rows = threshold_table(crossings_mv)
    write_csv(out / "model_thresholds.csv", rows)
    plot_thresholds(rows, doc / "model_thresholds.png")
    worst_code, worst_mv = worst_error(rows)
    steps = [row["step_mv"] for row in rows if row["step_mv"] is not None]
    record(f"thresholds of {TAPS} codes in {bench.runs} runs of vvp")
    record(f"worst threshold error {worst_mv:+.4f} mV at code {worst_code}")
    record(f"steps from {min(steps):.4f} to {max(steps):.4f} mV")

    # count ones around tap 15 with the input noise on
    noisy_file = out / "model_parameters_noisy.txt"
    write_parameters(noisy_file, dict(parameters, noise_mv=noise_mv, seed=SEED))
    skip = skip_strobes(parameters)
    count = round(2 * SPAN_MV / STEP_MV) + 1
    points = []
    for index in range(count):
        input_mv = -SPAN_MV + index * STEP_MV
        ones = bench.count_ones(noisy_file, ideal_tap(NOISE_CODE) + input_mv * 1e-3,
                                NOISE_CODE, DECISIONS, skip)
        ideal = stats.norm.cdf((input_mv - crossings_mv[NOISE_CODE]) / noise_mv)
        points.append({"input_mv": round(input_mv, 6), "ones": ones, "decisions": DECISIONS,
                       "probability": ones / DECISIONS, "ideal_probability": round(ideal, 5)})
    write_csv(out / "model_noise.csv", points)
    plot_probability(points, crossings_mv[NOISE_CODE], noise_mv, doc / "model_noise.png")
    centre, sigma = fit_sigma([point["input_mv"] for point in points],
                              [point["probability"] for point in points])
    record(f"{count} inputs of {DECISIONS} decisions at code {NOISE_CODE}, seed {SEED}")
    record(f"fitted sigma {sigma:.4f} mV against a noise figure of {noise_mv:.4f} mV "
           f"(ratio {sigma / noise_mv:.3f})")
    record(f"fitted centre {centre:+.4f} mV against a noise-free threshold of "
           f"{crossings_mv[NOISE_CODE]:+.4f} mV")
    record(f"records in {out}, plots {doc / 'model_thresholds.png'} and {doc / 'model_noise.png'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the midlos model")
    parser.add_argument("--run", default="build/signoff/midlos",
                        help="sign-off folder that holds spec/model/tt*/model_parameters.txt")
    parser.add_argument("--values", default="build/signoff/midlos/spec/values.csv",
                        help="values.csv that holds the noise row")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc")
    options = parser.parse_args(argv)
    out, doc = Path(options.out), Path(options.doc)
    out.mkdir(parents=True, exist_ok=True)
    doc.mkdir(parents=True, exist_ok=True)
    record = Record(out / "model_records.log")
    try:
        make_records(options.run, options.values, out, doc, record)
    except (ModelError, OSError, RuntimeError, ValueError) as error:
        record(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
