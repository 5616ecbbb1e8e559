import shutil
from pathlib import Path

import pytest

import numpy as np

from midlos.wake import (BENCHES, MISMATCH_NAMES, NAMES, TAIL_NAMES, evaluate, false_high, main,
                         ready_and_release, release_strobes, released_decisions, tail_error, wake_time)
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


def add_tail(source, target, tail=lambda time: 20e-6):
    """Copy a case with a tail current column, a function of time, after its six."""
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        lines.append(" ".join(fields + [fields[0], repr(tail(float(fields[0])))]))
    target.write_text("\n".join(lines) + "\n")


def fill(folder, bench, case):
    """Put a copy of one case under every run name of a bench, with a tail column where it has one."""
    for run in BENCHES[bench][1]:
        if bench == "wake":
            add_tail(CASES / case, folder / f"{run}.txt")
        else:
            shutil.copy(CASES / case, folder / f"{run}.txt")


def step_tail(until, high=21e-6, low=20e-6):
    """A tail current that is high until a time and low after it."""
    return lambda time: high if time < until else low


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

@pytest.mark.parametrize("late_run", ["wake_above_p00", "wake_above_p48"])
def test_latest_wake_is_picked(tmp_path, late_run):
    print(f"latest wake in {late_run}")
    fill(tmp_path, "wake", "wake_above_rewake.txt")
    add_tail(CASES / "wake_above_1.txt", tmp_path / f"{late_run}.txt")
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


@pytest.mark.parametrize("early_run", ["wake_above_p06", "wake_above_p48"])
def test_fewest_strobes_is_picked(tmp_path, early_run):
    print(f"early release in {early_run}")
    fill(tmp_path, "wake", "wake_above_1.txt")
    edit(CASES / "wake_above_1.txt", tmp_path / "early.txt", RELEASE, 165e-9, 1, "1.2")
    add_tail(tmp_path / "early.txt", tmp_path / f"{early_run}.txt")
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


# Tail current at the release, rdy and the release

def test_tail_error_known_answer(tmp_path):
    print("tail 5% high at the release, settled at the end")
    add_tail(CASES / "wake_above_1.txt", tmp_path / "run.txt", step_tail(250e-9))
    waves = read_wrdata(tmp_path / "run.txt", TAIL_NAMES)
    assert tail_error(waves) == pytest.approx(5.0, abs=1e-9)


def test_tail_error_is_a_magnitude(tmp_path):
    print("tail 5% low at the release")
    add_tail(CASES / "wake_above_1.txt", tmp_path / "run.txt", step_tail(250e-9, high=19e-6))
    assert tail_error(read_wrdata(tmp_path / "run.txt", TAIL_NAMES)) == pytest.approx(5.0, abs=1e-9)


def test_tail_that_ends_at_zero_fails(tmp_path):
    print("tail current zero at the end of the run")
    add_tail(CASES / "wake_above_1.txt", tmp_path / "run.txt", lambda time: 0.0)
    with pytest.raises(WaveformError, match="not above zero"):
        tail_error(read_wrdata(tmp_path / "run.txt", TAIL_NAMES))


@pytest.mark.parametrize("slow_run", ["wake_above_p00", "wake_above_p30"])
def test_wake_bench_picks_the_worst_tail(tmp_path, slow_run):
    print(f"unsettled tail at the release in {slow_run}")
    fill(tmp_path, "wake", "wake_above_1.txt")
    add_tail(CASES / "wake_above_1.txt", tmp_path / f"{slow_run}.txt", step_tail(250e-9))
    figures, runs = evaluate(tmp_path, "wake")
    assert figures["tail_err_pct"] == pytest.approx(5.0, abs=1e-9)
    assert runs["tail_err_pct"] == slow_run


def test_wake_reports_rdy_and_release(tmp_path):
    print("rdy and the release from enable")
    ready, release = ready_and_release(read_wrdata(CASES / "wake_above_1.txt", NAMES))
    assert ready == pytest.approx(12.0e-9, abs=0.01e-9)
    assert release == pytest.approx(111.0e-9, abs=0.01e-9)
    fill(tmp_path, "wake", "wake_above_1.txt")
    figures, _ = evaluate(tmp_path, "wake")
    assert figures["rdy_ns"] == pytest.approx(12.0, abs=0.01)
    assert figures["release_ns"] == pytest.approx(111.0, abs=0.01)


def test_wake_run_without_tail_fails(tmp_path):
    print("wake bench run written without its tail column")
    for run in BENCHES["wake"][1]:
        shutil.copy(CASES / "wake_above_1.txt", tmp_path / f"{run}.txt")
    with pytest.raises(WaveformError, match="columns"):
        evaluate(tmp_path, "wake")


# Released decisions with mismatch

def mismatch_run(path, decisions, vin=0.735, release=162.5e-9, stop=400e-9, vdd=1.2):
    """Write a mismatch run: enable at 35 ns, phi_l high from 12 ns + 50 ns * k for 25 ns,
    rdy at 80 ns, the release at a given time, and sd taking each decision from the
    strobe at 162 ns on 2 ns after its strobe."""
    time = np.arange(0, stop + 1e-12, 0.25e-9)
    strobes = 12e-9 + 50e-9 * np.arange(10)
    phase = np.zeros_like(time)
    for strobe in strobes:
        phase[(time >= strobe) & (time < strobe + 25e-9)] = vdd
    sd = np.zeros_like(time)
    for strobe, decision in zip(strobes[3:], decisions):
        sd[time >= strobe + 2e-9] = vdd * decision
    columns = {
        "en": np.where(time >= 35e-9, vdd, 0.0),
        "clk": np.roll(phase, -8),
        "sd": sd,
        "rdy": np.where(time >= 80e-9, vdd, 0.0),
        "phi_l": phase,
        "release": np.where(time >= release, vdd, 0.0),
        "tail": np.full_like(time, 20e-6),
        "vin": np.full_like(time, vin),
        "tap": np.full_like(time, 0.730),
    }
    lines = [" ".join(f"{moment:.6e} {columns[name][index]:.6e}" for name in MISMATCH_NAMES)
             for index, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def test_released_decisions_above_the_tap(tmp_path):
    print("one low decision of five released above the tap")
    mismatch_run(tmp_path / "run.txt", [0, 1, 1, 1, 1])
    assert released_decisions(read_wrdata(tmp_path / "run.txt", MISMATCH_NAMES)) == (5, 1)


def test_released_decisions_below_the_tap(tmp_path):
    print("two high decisions of five released below the tap")
    mismatch_run(tmp_path / "run.txt", [1, 1, 0, 0, 0], vin=0.725)
    assert released_decisions(read_wrdata(tmp_path / "run.txt", MISMATCH_NAMES)) == (5, 2)


def test_decision_before_the_release_is_not_counted(tmp_path):
    print("release one strobe later: the high decision before it is not counted")
    mismatch_run(tmp_path / "run.txt", [1, 0, 0, 0, 0], vin=0.725, release=212.5e-9)
    assert released_decisions(read_wrdata(tmp_path / "run.txt", MISMATCH_NAMES)) == (4, 0)


def test_input_on_the_tap_fails(tmp_path):
    print("input on the tap")
    mismatch_run(tmp_path / "run.txt", [1, 1, 1, 1, 1], vin=0.730)
    with pytest.raises(WaveformError, match="on the tap"):
        released_decisions(read_wrdata(tmp_path / "run.txt", MISMATCH_NAMES))


def test_too_few_released_decisions_fail(tmp_path):
    print("run that ends after one released decision")
    mismatch_run(tmp_path / "run.txt", [1, 1, 1, 1, 1], stop=230e-9)
    with pytest.raises(WaveformError, match="only 1 released decisions"):
        released_decisions(read_wrdata(tmp_path / "run.txt", MISMATCH_NAMES))


def test_release_between_strobes_fails(tmp_path):
    print("release 18 ns after a strobe")
    mismatch_run(tmp_path / "run.txt", [1, 1, 1, 1, 1], release=180e-9)
    with pytest.raises(WaveformError, match="follows no strobe"):
        released_decisions(read_wrdata(tmp_path / "run.txt", MISMATCH_NAMES))


def test_main_prints_mismatch_figures(tmp_path, monkeypatch, capsys):
    print("post script output of the mismatch bench")
    mismatch_run(tmp_path / "wake_mismatch.txt", [0, 1, 1, 1, 1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["wake_mismatch"]) == 0
    output = capsys.readouterr().out
    assert "released_checked = 5" in output
    assert "released_wrong = 1" in output
    assert "tail_err_pct = 0.000" in output


def test_missing_mismatch_run_fails(tmp_path, monkeypatch):
    print("mismatch bench with no waveform")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["wake_mismatch"]) == 1
