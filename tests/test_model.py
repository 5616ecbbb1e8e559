import re
import subprocess
from pathlib import Path

import pytest
from scipy import stats

from midlos.model import (ModelBench, ModelError, bench_deck, check_header, history_share,
                          read_model_output, read_parameters, read_staircase, read_tap_errors,
                          ready_time, run_staircase, skip_strobes, stale_parameters,
                          worst_difference, write_parameters)
from midlos.model_records import (fit_sigma, find_parameter_file, read_noise, threshold_table,
                                  worst_error)
from midlos.spice import parse_values
from midlos.stats import sample_sigma
from midlos.wake import NAMES
from midlos.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_parameters.txt"


def parameters(offset_mv=1.2):
    values = {"offset_mv": offset_mv, "offset_sigma_mv": 0.9, "raw_offset_mv": -3.0,
              "raw_offset_sigma_mv": 4.0, "history_share": -0.0015, "delay_ns": 2.5, "wake_ns": 120.0,
              "rdy_ns": 20.0, "noise_mv": 0.0}
    for code in range(32):
        values[f"tap_error_mv_{code}"] = 0.01 * code - 0.2
    return values


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    print("compile the model and its threshold bench in Icarus")
    return ModelBench(tmp_path_factory.mktemp("icarus"))


# Parameter file

def test_parameters_round_trip(tmp_path):
    print("write a parameter set with a comment line and read it back")
    path = tmp_path / "parameters.txt"
    written = dict(parameters(), seed=7)
    write_parameters(path, written, comment="Generated for a test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated for a test"
    assert "offset_mv = 1.200000" in lines
    assert "history_share = -0.001500" in lines
    read = read_parameters(path)
    assert read == pytest.approx(written, abs=1e-6)


def test_known_parameter_file():
    print("read the known parameter file")
    read = read_parameters(KNOWN)
    assert KNOWN.read_text().startswith("# ")
    assert read["offset_mv"] == 1.2
    assert read["history_share"] == 0.0
    assert read["raw_offset_mv"] == -3.0
    assert read["tap_error_mv_15"] == 0.35
    assert read["tap_error_mv_0"] == -0.2


@pytest.mark.parametrize("case, message", [
    ("model_parameters_garbled.txt", "cannot read"),
    ("model_parameters_no_tap.txt", "tap_error_mv_7"),
    ("none.txt", "missing"),
])
def test_bad_parameter_file_fails(case, message):
    print(f"read {case}")
    with pytest.raises(ModelError, match=message):
        read_parameters(CASES / case)


@pytest.mark.parametrize("line, message", [
    ("offset_mv = abc", "not a number"),
    ("offset_mv = nan", "offset_mv is nan"),
    ("offset_mv = 1.0", "given twice"),
    ("gain_db = 3", "unknown parameter"),
])
def test_bad_parameter_line_fails(tmp_path, line, message):
    print(f"read a file with {line!r}")
    path = tmp_path / "parameters.txt"
    text = KNOWN.read_text()
    if "twice" not in message:
        text = text.replace("offset_mv = 1.200000\n", "", 1)
    path.write_text(text + line + "\n")
    with pytest.raises(ModelError, match=message):
        read_parameters(path)


def test_writer_refuses_missing_or_bad_values(tmp_path):
    print("write incomplete and non-finite parameter sets")
    incomplete = parameters()
    del incomplete["tap_error_mv_31"]
    with pytest.raises(ModelError, match="tap_error_mv_31"):
        write_parameters(tmp_path / "a.txt", incomplete)
    with pytest.raises(ModelError, match="delay_ns"):
        write_parameters(tmp_path / "b.txt", dict(parameters(), delay_ns=float("nan")))
    with pytest.raises(ModelError, match="unknown"):
        write_parameters(tmp_path / "c.txt", dict(parameters(), gain_db=3.0))


# Model output and strobes to skip

def test_model_output_known_answer():
    print("read a count of ones")
    text = "decisions = 1000\nones = 437\nthreshold_tb.sv:52: $finish called at 50030000 (1ps)\n"
    assert read_model_output(text, 1000) == 437


@pytest.mark.parametrize("text, message", [
    ("decisions = 1000\n", "no ones"),
    ("", "no decisions or ones"),
    ("decisions = 1000\nones = 4x7\n", "garbled"),
    ("decisions = 999\nones = 437\n", "999 decisions"),
    ("decisions = 1000\nones = 1001\n", "1001 ones"),
])
def test_bad_model_output_fails(text, message):
    print(f"read model output {text!r}")
    with pytest.raises(ModelError, match=message):
        read_model_output(text, 1000)


def test_skip_strobes():
    print("strobes to pass for a 121.4 ns wake-up")
    assert skip_strobes(dict(parameters(), wake_ns=121.4)) == 4
    with pytest.raises(ModelError, match="delay_ns"):
        skip_strobes(dict(parameters(), delay_ns=25.0))
    with pytest.raises(ModelError, match="negative"):
        skip_strobes(dict(parameters(), wake_ns=-1.0))


# Worst of three codes

@pytest.mark.parametrize("order", [(0, 15, 31), (31, 15, 0)])
def test_worst_difference_in_both_orders(order):
    print(f"pick the worst code in the order {order}")
    model = {0: 0.1, 15: 0.2, 31: -0.3}
    transistor = {0: 0.4, 15: 0.25, 31: -0.2}
    model = {code: model[code] for code in order}
    transistor = {code: transistor[code] for code in order}
    code, difference = worst_difference(model, transistor)
    assert code == 0 and difference == pytest.approx(0.3)
    code, difference = worst_difference(transistor, model)
    assert code == 0 and difference == pytest.approx(0.3)


def test_worst_difference_needs_the_same_codes():
    print("compare crossings of different codes")
    with pytest.raises(ModelError):
        worst_difference({0: 0.1, 15: 0.2}, {0: 0.1, 31: 0.2})


# Measurements on the parameter runs

def test_tap_errors_known_answer():
    print("read 32 echoed tap errors")
    text = "\n".join(f"code{code} error_mv = {0.01 * code - 0.1:.4f}" for code in range(32))
    errors = read_tap_errors("header\n" + text + "\nerr_max_mv = 0.21\n")
    assert len(errors) == 32
    assert errors[0] == pytest.approx(-0.1)
    assert errors[31] == pytest.approx(0.21)


def test_tap_errors_missing_or_garbled_fail():
    print("read tap errors with one missing, then one garbled")
    lines = [f"code{code} error_mv = 0.1" for code in range(32)]
    with pytest.raises(ModelError, match="codes 7"):
        read_tap_errors("\n".join(lines[:7] + lines[8:]))
    lines[3] = "code3 error_mv = 0.1.2"
    with pytest.raises(ModelError, match="not a number"):
        read_tap_errors("\n".join(lines))


def test_ready_time_known_answer():
    print("rdy delay of the wake case")
    waves = read_wrdata(CASES / "wake_above_1.txt", NAMES)
    assert ready_time(waves) == pytest.approx(12e-9, abs=0.01e-9)


def test_header_with_mismatch_fails(tmp_path):
    print("check nominal, mismatch and missing headers")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
                      ".option seed=1\n.temp 27\n")
    assert check_header(header) == ["mos_tt", "res_typ"]
    header.write_text("* tt sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n")
    with pytest.raises(ModelError, match="mismatch"):
        check_header(header)
    with pytest.raises(ModelError, match="missing"):
        check_header(tmp_path / "none.spice")


def test_wake_deck_keeps_the_worst_phase():
    print("cut the wake_below deck down to its reference run and worst phase, 2 mV above the tap")
    from midlos.model import WAKE_EDITS
    deck = bench_deck("wake_below", "/h.spice", "/n.spice", edits=WAKE_EDITS)
    assert ".include /h.spice\n.include /n.spice\n" in deck
    assert ".subckt midlos_slicer" in deck and "../ip/" not in deck
    assert "foreach offset -0.3n\n" in deck
    assert "vin vin_src 0 0.732\n" in deck and "0.728" not in deck
    with pytest.raises(ModelError, match="exactly once"):
        bench_deck("wake", "/h.spice", "/n.spice", edits=(("foreach offset 1n", "x"),))


def test_bench_deck_fills_in_the_root():
    print("the delay deck's CPU time script under the project's root")
    from midlos.model import ROOT
    deck = bench_deck("delay", "/h.spice", "/n.spice")
    assert "$ROOT" not in deck
    assert f"{ROOT}/benches/cpu_time.awk" in deck


# Model in Icarus

def test_model_crossing_known_answer(bench):
    print("crossing of the known parameters at codes 15 and 0")
    assert bench.crossing(KNOWN, 15) == pytest.approx(1.55, abs=0.002)
    assert bench.crossing(KNOWN, 0) == pytest.approx(1.0, abs=0.002)


def test_model_counts_noisy_decisions(bench, tmp_path):
    print("1000 decisions with 0.5 mV of noise at and 1.5 mV above the threshold")
    path = tmp_path / "noisy.txt"
    write_parameters(path, dict(read_parameters(KNOWN), noise_mv=0.5, seed=11))
    at = bench.count_ones(path, 0.730 + 1.55e-3, 15, 1000, 4)
    above = bench.count_ones(path, 0.730 + 3.05e-3, 15, 1000, 4)
    assert 430 < at < 570
    assert above > 990


def test_model_crossing_after_each_precondition(bench, tmp_path):
    print("crossing at code 15 with a history share of -0.0016 after 0.65 V and after 1.0 V")
    path = tmp_path / "history.txt"
    write_parameters(path, dict(read_parameters(KNOWN), history_share=-0.0016))
    tap_mv = 730.0 + 0.35
    for level in (0.65, 1.0):
        expected = 1.55 - 0.0016 * (level * 1e3 - tap_mv)
        assert bench.crossing(path, 15, precondition=level) == pytest.approx(expected, abs=0.002)
    assert bench.crossing(path, 15) == pytest.approx(1.55, abs=0.002)


@pytest.mark.parametrize("case, message", [
    ("model_parameters_garbled.txt", "garbled line"),
    ("model_parameters_no_tap.txt", "lacks parameters"),
])
def test_vvp_fails_on_bad_file(bench, case, message):
    print(f"run the model on {case}")
    with pytest.raises(ModelError, match=message):
        bench.count_ones(CASES / case, 0.731, 15, 1, 4)


# Offset spread

SPREAD = CASES / "model_spread.txt"
SPREAD_LINE = re.compile(r"^instance (\d+) offset_mv = (\S+) raw_offset_mv = (\S+)$", re.M)


@pytest.fixture(scope="module")
def spread_image(tmp_path_factory):
    print("compile 200 model instances")
    image = tmp_path_factory.mktemp("spread") / "spread.vvp"
    sources = [Path(__file__).parents[1] / "model/midlos_model.sv", CASES / "model_spread_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                   check=True)
    return image


def run_spread(image, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), f"+midlos_model={SPREAD}", *plusargs],
                          capture_output=True, text=True, check=True)
    rows = SPREAD_LINE.findall(done.stdout)
    assert sorted(int(index) for index, _, _ in rows) == list(range(200))
    return done.stdout, [float(row[1]) for row in rows], [float(row[2]) for row in rows]


def test_offsets_spread_over_200_instances(spread_image):
    print("draw 200 instances: sigma within 15% and mean within three standard errors")
    text, residual, raw = run_spread(spread_image)
    parameters = read_parameters(SPREAD)
    for values, mean, sigma in ((residual, parameters["offset_mv"], parameters["offset_sigma_mv"]),
                                (raw, parameters["raw_offset_mv"], parameters["raw_offset_sigma_mv"])):
        drawn_mean = sum(values) / len(values)
        drawn_sigma = sample_sigma(values)
        print(f"  mean {drawn_mean:+.4f} against {mean:+.4f}, "
              f"sigma {drawn_sigma:.4f} against {sigma:.4f}")
        assert abs(drawn_sigma / sigma - 1) <= 0.15
        assert abs(drawn_mean - mean) <= 3 * sigma / len(values) ** 0.5
    assert len(set(residual)) == 200 and len(set(raw)) == 200


def test_offsets_repeat_and_follow_the_seed(spread_image):
    print("rerun the 200 instances, then draw them again with +midlos_seed=3")
    text, residual, raw = run_spread(spread_image)
    assert run_spread(spread_image)[0] == text
    _, other, _ = run_spread(spread_image, "+midlos_seed=3")
    assert sum(1 for first, second in zip(residual, other) if first == second) == 0
    same = re.search(r"same_seed offset_mv = (\S+) (\S+) raw_offset_mv = (\S+) (\S+)", text)
    assert same and same.group(1) == same.group(2) and same.group(3) == same.group(4)


# History share

@pytest.mark.parametrize("reverse", [False, True])
def test_history_share_known_answer(reverse):
    print("share from +0.137 mV after 0.65 V and -0.41 mV after 1.0 V, and 0.2 mV more at code 31")
    crossings = {(15, "low"): 0.137, (15, "high"): -0.41, (31, "low"): 0.3, (31, "high"): -0.247}
    if reverse:
        crossings = dict(reversed(list(crossings.items())))
    assert history_share(crossings) == pytest.approx(-0.547 / 350, rel=1e-6)


def test_history_share_needs_both_preconditions():
    print("fit a share with one crossing missing")
    with pytest.raises(ModelError, match="high"):
        history_share({(15, "low"): 0.137, (31, "low"): 0.3, (31, "high"): -0.247})
    with pytest.raises(ModelError, match="no transistor crossings"):
        history_share({})


# Committed parameters

def test_stale_parameters_known_answer():
    print("compare committed and fresh parameters with one tap, the delay and the sigmas off")
    fresh = parameters()
    committed = dict(fresh, tap_error_mv_7=fresh["tap_error_mv_7"] + 0.06,
                     tap_error_mv_8=fresh["tap_error_mv_8"] - 0.04, delay_ns=2.2,
                     offset_sigma_mv=3.0, raw_offset_sigma_mv=9.0, noise_mv=0.3, seed=4)
    stale = stale_parameters(committed, fresh)
    assert [row[0] for row in stale] == ["delay_ns", "tap_error_mv_7"]
    assert stale[0][1:] == pytest.approx((2.2, 2.5, 0.25))
    assert stale_parameters(fresh, committed) == [(name, new, old, limit)
                                                  for name, old, new, limit in stale]
    assert stale_parameters(fresh, dict(fresh)) == []


def test_stale_parameters_missing_fails():
    print("compare with a parameter missing on either side")
    fresh = parameters()
    committed = dict(fresh)
    del committed["history_share"]
    with pytest.raises(ModelError, match="committed parameters lack history_share"):
        stale_parameters(committed, fresh)
    with pytest.raises(ModelError, match="fresh parameters lack history_share"):
        stale_parameters(fresh, committed)


# Hysteresis staircase

STAIRCASE = """step 1, code 15, tap + 2 mV: vin 0.7320 V at code 15, hyst 10, test 0, sd 1, expected 1
step 2, code 15, tap - 2 mV: vin 0.7280 V at code 15, hyst 10, test 0, sd 0, expected 1, WRONG
step 3, code 15, tap - 6 mV: vin 0.7240 V at code 15, hyst 10, test 0, sd 0, expected 0
staircase_steps = 3
staircase_right = 2
staircase_tb.sv:103: $finish called at 1130000 (1ps)
"""


def test_staircase_output_known_answer():
    print("read a staircase of three steps with one wrong")
    assert read_staircase(STAIRCASE) == (3, 2)


@pytest.mark.parametrize("old, new, message", [
    ("staircase_right = 2", "staircase_right = 3", "1 of 3 steps read wrong"),
    ("staircase_steps = 3", "staircase_steps = 4", "printed 3 steps"),
    ("staircase_right = 2\n", "", "0 staircase_right lines"),
    ("staircase_right = 2", "staircase_right = two", "garbled"),
    ("$finish called", "stopped", "did not reach"),
])
def test_bad_staircase_output_fails(old, new, message):
    print(f"read staircase output that fails with {message!r}")
    with pytest.raises(ModelError, match=message):
        read_staircase(STAIRCASE.replace(old, new))


def test_staircase_on_the_macro_model(tmp_path):
    print("run the staircase on the macro model, then with a 3 mV residual offset")
    assert run_staircase(KNOWN, tmp_path / "known") == (13, 13)
    shifted = tmp_path / "shifted.txt"
    write_parameters(shifted, dict(read_parameters(KNOWN), offset_mv=3.0))
    steps, right = run_staircase(shifted, tmp_path / "shifted")
    assert steps == 13 and right < 13


# Records

VALUES = ("row,where,value,unit,netlist\noffset_sigma,tt,0.96,mV,layout\n"
          "noise,tt temp=85,0.2671,mV rms,schematic\n")


def test_noise_row_known_answer(tmp_path):
    print("read the noise row of a values.csv")
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert read_noise(path) == (0.2671, "tt temp=85")


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("noise,", "noise_margin,"), "no noise row"),
    (VALUES.replace("0.2671", "0.2.671"), "not a number"),
    (VALUES.replace("0.2671", "-0.2671"), "noise of"),
])
def test_bad_noise_row_fails(tmp_path, text, message):
    print(f"read a values.csv that fails with {message!r}")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        read_noise(path)
    with pytest.raises(ModelError, match="missing"):
        read_noise(tmp_path / "none.csv")


def test_parameter_file_of_a_run(tmp_path):
    print("find the typical parameter file of a run, then fail on an empty run")
    with pytest.raises(ModelError, match="model bench at tt"):
        find_parameter_file(tmp_path)
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.txt").write_text(KNOWN.read_text())
    assert find_parameter_file(tmp_path) == folder / "model_parameters.txt"


def test_threshold_table_known_answer():
    print("table of thresholds with a 0.4 mV step error at code 9")
    crossings = {code: 0.1 for code in range(32)}
    crossings[10] = 0.5
    rows = threshold_table(crossings)
    assert rows[10]["threshold_v"] == pytest.approx(0.7205)
    assert rows[9]["step_mv"] == pytest.approx(2.4)
    assert rows[10]["step_mv"] == pytest.approx(1.6)
    assert rows[31]["step_mv"] is None
    del crossings[31]
    with pytest.raises(ModelError, match="31 codes"):
        threshold_table(crossings)


@pytest.mark.parametrize("errors", [(0.2, -0.35), (-0.35, 0.2)])
def test_worst_threshold_error_in_both_orders(errors):
    print(f"worst threshold error with codes 3 and 20 at {errors}")
    crossings = {code: 0.0 for code in range(32)}
    crossings[3], crossings[20] = errors
    code, error = worst_error(threshold_table(crossings))
    assert error == -0.35
    assert code == (20 if errors[1] == -0.35 else 3)


@pytest.mark.parametrize("reverse", [False, True])
def test_sigma_fit_known_answer(reverse):
    print("fit a Gaussian CDF of 0.267 mV centred at -0.08 mV")
    inputs = [index * 0.1 - 1.0 for index in range(21)]
    probabilities = [stats.norm.cdf((value + 0.08) / 0.267) for value in inputs]
    if reverse:
        inputs, probabilities = inputs[::-1], probabilities[::-1]
    centre, sigma = fit_sigma(inputs, probabilities)
    assert sigma == pytest.approx(0.267, rel=1e-3)
    assert centre == pytest.approx(-0.08, abs=1e-4)


def test_sigma_fit_of_a_step_fails():
    print("fit a curve with no point between 0 and 1")
    with pytest.raises(ModelError, match="no width"):
        fit_sigma([-0.2, -0.1, 0.0, 0.1, 0.2], [0, 0, 0, 1, 1])
    with pytest.raises(ModelError, match="outside 0 to 1"):
        fit_sigma([-0.2, -0.1, 0.0, 0.1, 0.2], [0, 0.2, 0.5, 1.2, 1])


def test_model_power_down_drops_updates_in_flight(tmp_path):
    print("power down the model during its rdy delay and with a decision in flight")
    image = tmp_path / "powerdown.vvp"
    sources = [Path(__file__).parents[1] / "model/midlos_model.sv", CASES / "model_powerdown_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+midlos_model={KNOWN}"],
                          capture_output=True, text=True, check=True)
    values = parse_values(done.stdout, ["errors", "rdy_rise_ns", "sd_rise_ns"])
    assert values["errors"] == 0
    assert values["rdy_rise_ns"] == pytest.approx(160.0)
    assert values["sd_rise_ns"] == pytest.approx(262.5)
    assert "sd_end = 0" in done.stdout
