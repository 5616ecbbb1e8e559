import csv
import shutil
from pathlib import Path

import pytest

from midlos.plots import (PlotError, main, plot_delay, plot_gmid, plot_offset, plot_wake,
                          read_delay_sweep, read_offsets)
from midlos.stats import sample_sigma
from midlos.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "plots" / "run"
SWEEP = CASES / "plots" / "sweep"
SWEPT = {"corners": ("tt", "ff_hot"), "overdrives": (1, 10)}


def test_gmid_plot_is_written(tmp_path):
    print("gm/ID plot at tt")
    plot_gmid(tmp_path / "gmid.png")
    assert (tmp_path / "gmid.png").stat().st_size > 1000


def test_wake_plot_is_written(tmp_path):
    print("wake plot of a stored run")
    plot_wake(CASES / "wake_above_1.txt", tmp_path / "wake.png")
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
