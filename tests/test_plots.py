import csv
import shutil
from pathlib import Path

import pytest

from midlos.plots import (PlotError, hysteresis_thresholds, main, plot_delay, plot_gmid,
                          plot_hysteresis, plot_offset, plot_wake, ramp_decisions, read_delay_sweep,
                          read_offsets)
from midlos.stats import sample_sigma
from midlos.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "plots" / "run"
SWEEP = CASES / "plots" / "sweep"
SWEPT = {"corners": ("tt", "ff_hot"), "overdrives": (1, 10)}
RAMP = CASES / "plots" / "hyst_ramp.txt"


def test_gmid_plot_is_written(tmp_path):
    print("gm/ID plot at tt")
    plot_gmid(tmp_path / "gmid.png")
    assert (tmp_path / "gmid.png").stat().st_size > 1000


def test_wake_plot_is_written(tmp_path):
    print("wake plot of a stored run with a tail current")
    lines = []
    for line in (CASES / "wake_above_1.txt").read_text().splitlines():
        fields = line.split()
        lines.append(" ".join(fields + [fields[0], "2e-05"]))
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    plot_wake(tmp_path / "run.txt", tmp_path / "wake.png")
    assert (tmp_path / "wake.png").stat().st_size > 1000


def test_wake_plot_of_missing_run_fails(tmp_path):
    print("wake plot of a missing run")
    with pytest.raises(WaveformError, match="missing"):
        plot_wake(CASES / "no_such_run.txt", tmp_path / "wake.png")


def test_gmid_plot_of_unknown_corner_fails(tmp_path):
    print("gm/ID plot at an unknown corner")
    with pytest.raises(ValueError):
        plot_gmid(tmp_path / "gmid.png", corner="nokit")


def test_offsets_known_answer(tmp_path):
    print("offset samples of the stored run")
    assert read_offsets(RUN, "tt", 3) == [-1.0, 0.5, 2.0]
    assert sample_sigma(read_offsets(RUN, "tt", 3)) == pytest.approx(1.5)
    assert sample_sigma(read_offsets(RUN, "ss_cold", 3)) == pytest.approx(0.2)
    offsets = plot_offset(RUN, tmp_path / "offset.png", corners=("tt", "ss_cold"), count=3)
    assert offsets["ss_cold"] == [0.2, -0.2, 0.0]
    assert (tmp_path / "offset.png").stat().st_size > 1000


def test_missing_offset_sample_fails(tmp_path):
    print("offset histogram with a sample short")
    with pytest.raises(PlotError, match="tt_sample_4.*missing"):
        plot_offset(RUN, tmp_path / "offset.png", corners=("tt",), count=4)
    assert main(["offset", str(RUN), str(tmp_path / "offset.png")]) == 1


def test_unreadable_offset_sample_fails(tmp_path):
    print("offset sample whose search printed no vos_mv")
    shutil.copytree(RUN, tmp_path / "run")
    log = tmp_path / "run" / "spec" / "offset" / "tt_sample_2" / "command.log"
    log.write_text("offset search at tt, seed 2\noffset: latch undecided at vin 0.732 V\n")
    with pytest.raises(PlotError, match="no value printed for vos_mv"):
        read_offsets(tmp_path / "run", "tt", 3)


def test_delay_sweep_known_answer(tmp_path):
    print("delay sweep record and plot")
    rows = plot_delay(SWEEP, tmp_path / "records" / "delay.csv", tmp_path / "delay.png", **SWEPT)
    assert [(row["corner"], row["overdrive_mv"], row["t_ns"]) for row in rows] == [
        ("tt", 1, 1.8), ("tt", 10, 1.6), ("ff_hot", 1, 1.3), ("ff_hot", 10, 0.9)]
    with open(tmp_path / "records" / "delay.csv", newline="") as handle:
        record = list(csv.DictReader(handle))
    assert record[1] == {"corner": "tt", "overdrive_mv": "10", "t_rise_ns": "1.5",
                         "t_fall_ns": "1.6", "t_ns": "1.6"}
    assert record[3]["t_rise_ns"] == "0.9" and record[3]["t_fall_ns"] == "0.8"
    assert (tmp_path / "delay.png").stat().st_size > 1000


def test_delay_sweep_with_a_run_short_fails():
    print("delay sweep with a missing overdrive")
    with pytest.raises(PlotError, match="tt_overdrive_2m.*missing"):
        read_delay_sweep(SWEEP, ("tt",), (1, 2))


def test_delay_run_with_sd_high_before_the_strobe_fails(tmp_path):
    print("delay run whose output was already high")
    shutil.copytree(SWEEP, tmp_path / "sweep")
    log = tmp_path / "sweep" / "spec" / "delay" / "ff_hot_overdrive_1m" / "run.log"
    log.write_text(log.read_text().replace("sd_before = 7.4e-08", "sd_before = 1.31"))
    with pytest.raises(PlotError, match="high before the rising strobe"):
        read_delay_sweep(tmp_path / "sweep", **SWEPT)


def test_garbled_delay_run_fails(tmp_path):
    print("delay run with a garbled figure")
    shutil.copytree(SWEEP, tmp_path / "sweep")
    log = tmp_path / "sweep" / "spec" / "delay" / "tt_overdrive_10m" / "run.log"
    log.write_text(log.read_text().replace("t_ns = 1.6", "t_ns = 1.6.0"))
    with pytest.raises(PlotError, match="no value printed for t_ns"):
        read_delay_sweep(tmp_path / "sweep", **SWEPT)


def rewrite_sd(source, target, start_ns, stop_ns, level):
    """Copy a ramp waveform with sd forced to level from start_ns to stop_ns."""
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        if start_ns <= float(fields[0]) * 1e9 < stop_ns:
            fields[5] = f"{level:.6e}"
        lines.append(" ".join(fields))
    target.write_text("\n".join(lines) + "\n")


def test_hysteresis_ramp_known_answer(tmp_path):
    print("ramp rising through 0.7302 V and falling through 0.7262 V")
    inputs, highs = ramp_decisions(RAMP, 0)
    assert inputs.size == 21
    assert inputs[0] == pytest.approx(0.725, abs=1e-5)
    found = hysteresis_thresholds(inputs, highs)
    assert found["turn"] == 10
    assert found["rise"] == pytest.approx((0.730, 0.731), abs=1e-5)
    assert found["fall"] == pytest.approx((0.727, 0.726), abs=1e-5)
    assert main(["hysteresis", str(RAMP), str(tmp_path / "hysteresis.png"), "--start-ns", "0",
                 "--assert-code", "15", "--deassert-code", "13"]) == 0
    assert (tmp_path / "hysteresis.png").stat().st_size > 1000


def test_hysteresis_ramp_from_a_later_strobe():
    print("the first three strobes left out")
    inputs, _ = ramp_decisions(RAMP, 150)
    assert inputs.size == 18
    assert inputs[0] == pytest.approx(0.728, abs=1e-5)


def test_hysteresis_ramp_without_a_rise_fails(tmp_path):
    print("sd held low all the way up")
    flat = tmp_path / "flat.txt"
    rewrite_sd(RAMP, flat, 0, 1100, 0.0)
    with pytest.raises(PlotError, match="way up"):
        plot_hysteresis(flat, tmp_path / "hysteresis.png", 0, 15, 13)


def test_hysteresis_ramp_with_a_chatter_fails(tmp_path):
    print("sd low again for one decision after the rise")
    chatter = tmp_path / "chatter.txt"
    rewrite_sd(RAMP, chatter, 363, 410, 0.0)
    with pytest.raises(PlotError, match="changes 3 times on the way up"):
        hysteresis_thresholds(*ramp_decisions(chatter, 0))


def test_missing_hysteresis_ramp_fails(tmp_path):
    print("ramp waveform missing")
    with pytest.raises(WaveformError, match="missing"):
        ramp_decisions(tmp_path / "hyst_ramp.txt", 0)
    assert main(["hysteresis", str(tmp_path / "hyst_ramp.txt"), str(tmp_path / "hysteresis.png"),
                 "--start-ns", "0", "--assert-code", "15", "--deassert-code", "13"]) == 1


def test_garbled_hysteresis_ramp_fails(tmp_path):
    print("ramp waveform with a garbled number")
    garbled = tmp_path / "garbled.txt"
    lines = RAMP.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        ramp_decisions(garbled, 0)
