import pytest

from midlos.records import (STEP_FIGURES, RecordError, bench_step_ns, compare_steps, read_figures,
                            seconds_ns, tolerance)


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


# Known answers

def test_step_units():
    print("steps in ps and ns")
    assert seconds_ns("0.1n") == pytest.approx(0.1)
    assert seconds_ns("5p") == pytest.approx(0.005)
    assert seconds_ns("10p") == pytest.approx(0.01)


def test_tolerances():
    print("time, crossing and count tolerances")
    assert tolerance("t_ns", 1.5) == pytest.approx(0.03)
    assert tolerance("phi_e_ns", 0.3) == pytest.approx(0.02)
    assert tolerance("vos_mv", -0.3) == pytest.approx(0.05)
    assert tolerance("correct", 12) == 0
    assert tolerance("transistor_crossing_mv_15_low", -0.025) == pytest.approx(0.05)


def test_changed_figures_are_counted():
    print("a delay 0.1 ns longer at half the step, a count that differs")
    base = {"t_ns": 1.50, "correct": 12.0, "vos_mv": 0.10}
    half = {"t_ns": 1.60, "correct": 11.0, "vos_mv": 0.14}
    rows, changed = compare_steps(base, half, ("t_ns", "correct", "vos_mv"))
    assert changed == 2
    assert [row[-1] for row in rows] == ["changed", "changed", "unchanged"]


def test_unchanged_figures_pass():
    print("a delay 20 ps shorter at half the step")
    rows, changed = compare_steps({"t_ns": 1.55}, {"t_ns": 1.53}, ("t_ns",))
    assert changed == 0
    assert rows[0][3] == "-0.02"


def test_figures_read_from_the_corner_folder(tmp_path):
    print("figures of tt and of its half-step folder")
    write_log(tmp_path, "delay", "tt", "t_ns = 1.5\nt_rise_ns = 1.4\n")
    write_log(tmp_path, "delay", "ss_cold_tmax_0.05n", "t_ns = 2.5\n")
    assert read_figures(tmp_path, "delay", "tt", ("t_ns", "t_rise_ns")) == {"t_ns": 1.5, "t_rise_ns": 1.4}
    assert read_figures(tmp_path, "delay", "ss_cold", ("t_ns",)) == {"t_ns": 2.5}


def test_command_bench_log_is_read(tmp_path):
    print("figures of a command bench, from its command.log")
    path = tmp_path / "spec" / "model" / "ss_cold"
    path.mkdir(parents=True)
    (path / "command.log").write_text("crossing_err_mv = 0.088\nstep_ns = 0.2\n")
    assert read_figures(tmp_path, "model", "ss_cold", ("crossing_err_mv",)) == {"crossing_err_mv": 0.088}


def test_post_script_figures_are_read(tmp_path):
    print("a wake run whose t_ns comes from its post script")
    write_log(tmp_path, "wake", "tt", "rdy_delay_ns = 19.8\n")
    (tmp_path / "spec" / "wake" / "tt" / "post.log").write_text("t_ns = 121.630\nrelease_strobes = 2\n")
    figures = read_figures(tmp_path, "wake", "tt", ("t_ns", "release_strobes", "rdy_delay_ns"))
    assert figures == {"t_ns": 121.63, "release_strobes": 2, "rdy_delay_ns": 19.8}


def test_model_figures_name_both_preconditions():
    print("the model bench prints each crossing after the low and the high precondition")
    from midlos.records import STEP_FIGURES
    assert "transistor_crossing_mv_15_high" in STEP_FIGURES["model"]
    assert "transistor_crossing_mv_15" not in STEP_FIGURES["model"]


def test_deck_step_is_read():
    print("the delay deck's step")
    assert bench_step_ns("delay") > 0


def test_every_bench_step_is_read():
    print("the step of every bench of the step record, decks and Python modules alike")
    for bench in STEP_FIGURES:
        assert bench_step_ns(bench) > 0


# Missing and garbled input

def test_clock_record_takes_the_benches_clock_from_a_run(tmp_path, monkeypatch):
    print("the 50% clock from a sign-off run, the other clocks simulated")
    import midlos.records as records
    calls = []
    monkeypatch.setattr(records, "run_parallel", lambda batch, workers: calls.extend(batch))
    base = tmp_path / "ci"
    for corner in records.CORNERS:
        write_log(base, "whole", corner, "correct = 12\n")
        write_log(base, "staircase", corner, "hyst_correct = 13\n")
        for index in (1, 2, 3):
            write_log(tmp_path / f"whole_{index}", "whole", corner, "correct = 11\n")
            write_log(tmp_path / f"staircase_{index}", "staircase", corner, "hyst_correct = 13\n")
    records.clock_record(tmp_path, 1, base)
    assert [call[1].name for call in calls] == ["whole_1", "staircase_1", "whole_2", "staircase_2",
                                                "whole_3", "staircase_3"]
    table = (tmp_path / "clock_record.csv").read_text().splitlines()
    assert table[0] == "clock,corner,correct,hyst_correct"
    assert table[1] == "\"duty 50%, 0.5 ns edges\",tt,12,13"
    assert table[4].endswith(",11,13")


def test_step_record_reuses_finished_runs(tmp_path, monkeypatch):
    print("a half-step run with its figures is kept, missing ones are simulated")
    import midlos.records as records
    calls = []
    monkeypatch.setattr(records, "run_parallel", lambda batch, workers: calls.extend(batch))
    base = tmp_path / "ci"
    for corner in records.CORNERS:
        write_log(base, "delay", corner, "t_rise_ns = 2.50\nt_fall_ns = 2.40\n")
        write_log(tmp_path / "delay_half", "delay", corner, "t_rise_ns = 2.51\nt_fall_ns = 2.40\n")
    assert records.step_record(tmp_path, ["delay"], 1, base, reuse=True) == 0
    assert calls == []
    with pytest.raises(RecordError, match="0 run logs"):
        records.step_record(tmp_path, ["phase"], 1, base, reuse=True)
    assert [call[1].name for call in calls] == ["phase_base", "phase_half"]


def test_base_run_without_every_corner_is_simulated(tmp_path, monkeypatch):
    print("a sign-off run with the delay at ss_cold alone, so the record runs the delay at its step")
    import midlos.records as records
    calls = []
    monkeypatch.setattr(records, "run_parallel", lambda batch, workers: calls.extend(batch))
    write_log(tmp_path / "ci", "delay", "ss_cold", "t_rise_ns = 2.50\nt_fall_ns = 2.40\n")
    with pytest.raises(RecordError):
        records.step_record(tmp_path, ["delay"], 1, tmp_path / "ci")
    assert [call[1].name for call in calls] == ["delay_base", "delay_half"]


def test_missing_run_fails(tmp_path):
    print("no run at ff_hot")
    write_log(tmp_path, "delay", "tt", "t_ns = 1.5\n")
    with pytest.raises(RecordError, match="0 run logs"):
        read_figures(tmp_path, "delay", "ff_hot", ("t_ns",))


def test_two_runs_at_one_corner_fail(tmp_path):
    print("two runs at tt")
    write_log(tmp_path, "delay", "tt", "t_ns = 1.5\n")
    write_log(tmp_path, "delay", "tt_tmax_0.05n", "t_ns = 1.5\n")
    with pytest.raises(RecordError, match="2 run logs"):
        read_figures(tmp_path, "delay", "tt", ("t_ns",))


def test_missing_figure_fails(tmp_path):
    print("a run that printed no t_fall_ns")
    write_log(tmp_path, "delay", "tt", "t_ns = 1.5\nt_fall_ns = nan\n")
    with pytest.raises(RecordError, match="t_fall_ns"):
        read_figures(tmp_path, "delay", "tt", ("t_ns", "t_fall_ns"))


def test_garbled_step_fails():
    print("a step with no unit")
    with pytest.raises(RecordError, match="cannot read"):
        seconds_ns("0.1")


def test_command_bench_at_the_wrong_step_fails(tmp_path):
    print("an offset run that kept its own step")
    from midlos.records import check_step
    write_log(tmp_path, "offset", "tt_tmax_0.1n", "vos_mv = 0.1\nstep_ns = 0.2\n")
    with pytest.raises(RecordError, match="0.2 ns step, 0.1 ns asked"):
        check_step(tmp_path, "offset", "tt", 0.1)
    check_step(tmp_path, "offset", "tt", 0.2)
