from pathlib import Path

import numpy as np
import pytest

from midlos.waveform import (WaveformError, crossings, first_crossing, read_wrdata,
                             time_above)

CASES = Path(__file__).parent / "cases"


def test_pulse_edges_have_known_times():
    waves = read_wrdata(CASES / "pulse.wrdata", ["sd", "clk"])
    rise = first_crossing(waves["time"], waves["sd"], 0.6, "rise")
    fall = first_crossing(waves["time"], waves["sd"], 0.6, "fall")
    assert rise == pytest.approx(10.5e-9, abs=1e-12)
    assert fall == pytest.approx(30.5e-9, abs=1e-12)


def test_swapped_edge_is_not_taken():
    waves = read_wrdata(CASES / "pulse.wrdata", ["sd", "clk"])
    with pytest.raises(WaveformError):
        first_crossing(waves["time"], waves["clk"], 0.6, "fall")
    assert crossings(waves["time"], waves["clk"], 0.6, "rise").size == 1


def test_time_above_known_pulse():
    waves = read_wrdata(CASES / "pulse.wrdata", ["sd", "clk"])
    high = time_above(waves["time"], waves["sd"], 0.6)
    assert high == pytest.approx(20e-9, rel=2e-3)
    assert time_above(waves["time"], waves["sd"], 0.6, stop=10e-9) == 0


def test_missing_waveform_fails():
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(CASES / "no_such.wrdata", ["sd"])


def test_garbled_waveform_fails():
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(CASES / "garbled.wrdata", ["sd", "clk"])


def test_wrong_vector_count_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "pulse.wrdata", ["sd"])


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "back.wrdata"
    path.write_text("2e-9 0\n1e-9 1\n")
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(path, ["sd"])


def test_unknown_edge_name_fails():
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


def test_time_above_window_edges():
    waves = read_wrdata(CASES / "pulse.wrdata", ["sd", "clk"])
    time, sd = waves["time"], waves["sd"]
    assert time_above(time, sd, 0.6, start=20e-9) == pytest.approx(10.5e-9, rel=1e-9)
    assert time_above(time, sd, 0.6, stop=10.5e-9) == 0
    assert time_above(time, sd, 0.6, start=15e-9, stop=25e-9) == pytest.approx(10e-9, rel=1e-9)
