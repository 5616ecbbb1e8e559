import shutil
from pathlib import Path

import pytest

from midlos.wake import evaluate, false_high, wake_time, NAMES
from midlos.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_wake_time_known_answer():
    waves = read_wrdata(CASES / "wake_above_1.txt", NAMES)
    wake, early = wake_time(waves)
    assert wake == pytest.approx(200e-9, abs=0.1e-9)
    assert early == pytest.approx(2e-9, abs=0.1e-9)


def test_false_high_known_answer():
    waves = read_wrdata(CASES / "wake_below_1.txt", NAMES)
    assert false_high(waves) == pytest.approx(3e-9, abs=0.1e-9)


def test_worst_run_is_picked(tmp_path):
    shutil.copy(CASES / "wake_above_1.txt", tmp_path / "wake_above_1.txt")
    shutil.copy(CASES / "wake_below_1.txt", tmp_path / "wake_below_1.txt")
    text = (CASES / "wake_above_1.txt").read_text().splitlines()
    # shift sd's settling rise 50 ns later in a second run
    late = []
    for line in text:
        fields = line.split()
        time = float(fields[0])
        if 300e-9 <= time < 350e-9:
            fields[5] = "0"
        late.append(" ".join(fields))
    (tmp_path / "wake_above_2.txt").write_text("\n".join(late) + "\n")
    run, wake, early = evaluate(tmp_path)
    assert run == "wake_above_2"
    assert wake == pytest.approx(250e-9, abs=0.5e-9)
    assert early == pytest.approx(3e-9, abs=0.1e-9)


def test_sd_that_never_settles_fails(tmp_path):
    text = (CASES / "wake_below_1.txt").read_text()
    (tmp_path / "wake_above_1.txt").write_text(text)
    (tmp_path / "wake_below_1.txt").write_text(text)
    with pytest.raises(WaveformError, match="never settles"):
        evaluate(tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(WaveformError, match="no wake_above"):
        evaluate(tmp_path)
