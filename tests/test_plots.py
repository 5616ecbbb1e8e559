from pathlib import Path

import pytest

from midlos.plots import plot_gmid, plot_wake
from midlos.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_gmid_plot_is_written(tmp_path):
    plot_gmid(tmp_path / "gmid.png")
    assert (tmp_path / "gmid.png").stat().st_size > 1000


def test_wake_plot_is_written(tmp_path):
    plot_wake(CASES / "wake_above_1.txt", tmp_path / "wake.png")
    assert (tmp_path / "wake.png").stat().st_size > 1000


def test_wake_plot_of_missing_run_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        plot_wake(CASES / "no_such_run.txt", tmp_path / "wake.png")


def test_gmid_plot_of_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_gmid(tmp_path / "gmid.png", corner="nokit")
