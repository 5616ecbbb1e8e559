import shutil
from pathlib import Path

import pytest

from midlos.wake import BENCHES, NAMES, evaluate, false_high, main, release_strobes, wake_time
from midlos.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
SD = 2 * NAMES.index("sd") + 1
RELEASE = 2 * NAMES.index("release") + 1


def edit(source, target, column, start, stop, value):
    """Copy a case and set one column to value over [start, stop)."""
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        if start <= float(fields[0]) < stop:
            fields[column] = value
        lines.append(" ".join(fields))
    target.write_text("\n".join(lines) + "\n")


def fill(folder, bench, case):
    """Put a copy of one case under every run name of a bench."""
    for run in BENCHES[bench][1]:
        shutil.copy(CASES / case, folder / f"{run}.txt")


# Known answers

def test_wake_time_known_answer():
    print("fresh wake above the tap")
    wake, early = wake_time(read_wrdata(CASES / "wake_above_1.txt", NAMES))
    assert wake == pytest.approx(111.5e-9, abs=0.01e-9)
    assert early == pytest.approx(2e-9, abs=0.01e-9)


def test_release_strobes_known_answer():
    print("strobes from rdy to the release")
    count, offset = release_strobes(read_wrdata(CASES / "wake_above_1.txt", NAMES))
    assert count == 2
    assert offset == pytest.approx(1.5e-9, abs=0.01e-9)


def test_rewake_known_answer():
    print("re-wake above the tap, timed from the second enable")
    waves = read_wrdata(CASES / "wake_above_rewake.txt", NAMES)
    wake, early = wake_time(waves)
    assert wake == pytest.approx(96.5e-9, abs=0.01e-9)
    assert early == pytest.approx(1e-9, abs=0.01e-9)
    count, offset = release_strobes(waves)
    assert count == 2
    assert offset == pytest.approx(16.5e-9, abs=0.01e-9)


def test_false_high_known_answer():
    print("sd high below the tap, fresh and in power-down")
    assert false_high(read_wrdata(CASES / "wake_below_1.txt", NAMES)) == pytest.approx(3e-9, abs=0.01e-9)
    assert false_high(read_wrdata(CASES / "wake_below_rewake.txt", NAMES)) == pytest.approx(4e-9, abs=0.01e-9)


def test_early_release_counts_one_strobe(tmp_path):
    print("release one strobe early in a re-wake")
    early = tmp_path / "early.txt"
    edit(CASES / "wake_above_rewake.txt", early, RELEASE, 465e-9, 1, "1.2")
    count, _ = release_strobes(read_wrdata(early, NAMES))
    assert count == 1


def test_release_with_rdy_counts_no_strobe(tmp_path):
    print("release with the rdy edge, no clock edge between")
    early = tmp_path / "early.txt"
    edit(CASES / "wake_above_rewake.txt", early, RELEASE, 427e-9, 1, "1.2")
    count, _ = release_strobes(read_wrdata(early, NAMES))
    assert count == 0


def test_rewake_bench_figures(tmp_path):
    print("rewake bench from its one run")
    fill(tmp_path, "rewake", "wake_below_rewake.txt")
    figures, runs = evaluate(tmp_path, "rewake")
    assert figures["sd_high_ns"] == pytest.approx(4, abs=0.01)
    assert figures["release_strobes"] == 2
    assert runs["sd_high_ns"] == "wake_below_rewake"


# Worst of unequal runs, in both orders

@pytest.mark.parametrize("late_run", ["wake_above_ref", "wake_above_4"])
def test_latest_wake_is_picked(tmp_path, late_run):
    print(f"latest wake in {late_run}")
    fill(tmp_path, "wake", "wake_above_rewake.txt")
    shutil.copy(CASES / "wake_above_1.txt", tmp_path / f"{late_run}.txt")
    figures, runs = evaluate(tmp_path, "wake")
    assert runs["t_ns"] == late_run
    assert figures["t_ns"] == pytest.approx(111.5, abs=0.01)
    assert runs["sd_early_ns"] == late_run
    assert figures["sd_early_ns"] == pytest.approx(2, abs=0.01)


@pytest.mark.parametrize("glitch_run", ["wake_below_ref", "wake_below_4"])
def test_longest_false_high_is_picked(tmp_path, glitch_run):
    print(f"longest sd glitch in {glitch_run}")
    fill(tmp_path, "wake_below", "wake_below_1.txt")
    shutil.copy(CASES / "wake_below_rewake.txt", tmp_path / f"{glitch_run}.txt")
    figures, runs = evaluate(tmp_path, "wake_below")
    assert runs["sd_high_ns"] == glitch_run
    assert figures["sd_high_ns"] == pytest.approx(4, abs=0.01)


@pytest.mark.parametrize("early_run", ["wake_above_1", "wake_above_4"])
def test_fewest_strobes_is_picked(tmp_path, early_run):
    print(f"early release in {early_run}")
    fill(tmp_path, "wake", "wake_above_1.txt")
    edit(CASES / "wake_above_1.txt", tmp_path / f"{early_run}.txt", RELEASE, 165e-9, 1, "1.2")
    figures, runs = evaluate(tmp_path, "wake")
    assert figures["release_strobes"] == 1
    assert runs["release_strobes"] == early_run


def test_rewake_above_bench_figures(tmp_path):
    print("rewake_above bench from its one run, timed from the second enable")
    fill(tmp_path, "rewake_above", "wake_above_rewake.txt")
    figures, runs = evaluate(tmp_path, "rewake_above")
    assert figures["t_ns"] == pytest.approx(96.5, abs=0.01)
    assert figures["sd_early_ns"] == pytest.approx(1, abs=0.01)
    assert figures["release_strobes"] == 2
    assert runs["t_ns"] == "wake_above_rewake"


# Missing and garbled input

def test_sd_that_never_settles_fails(tmp_path):
    print("sd low at the end of a run above the tap")
    fill(tmp_path, "wake", "wake_below_1.txt")
    with pytest.raises(WaveformError, match="never settles"):
        evaluate(tmp_path, "wake")


def test_release_that_never_comes_fails(tmp_path):
    print("release low at the end of a run")
    edit(CASES / "wake_below_rewake.txt", tmp_path / "wake_below_rewake.txt", RELEASE, 500e-9, 1, "0")
    with pytest.raises(WaveformError, match="release never settles"):
        evaluate(tmp_path, "rewake")


def test_missing_run_fails(tmp_path):
    print("one run of five missing")
    fill(tmp_path, "wake_below", "wake_below_1.txt")
    (tmp_path / "wake_below_3.txt").unlink()
    with pytest.raises(WaveformError, match="no wake_below_3.txt"):
        evaluate(tmp_path, "wake_below")


def test_garbled_run_fails(tmp_path):
    print("run with a short line")
    fill(tmp_path, "wake_below", "wake_below_1.txt")
    text = (CASES / "wake_below_1.txt").read_text().splitlines()
    text[5] = " ".join(text[5].split()[:-2])
    (tmp_path / "wake_below_2.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(WaveformError, match="columns"):
        evaluate(tmp_path, "wake_below")


def test_main_fails_without_runs(tmp_path, monkeypatch):
    print("post script on an empty folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["wake"]) == 1
    assert main(["nokit"]) == 2


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("post script output of the rewake bench")
    fill(tmp_path, "rewake", "wake_below_rewake.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["rewake"]) == 0
    output = capsys.readouterr().out
    assert "sd_high_ns = 4.000" in output
    assert "release_strobes = 2" in output
