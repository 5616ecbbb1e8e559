from pathlib import Path

import pytest

from midlos import seq
from midlos.seq import BENCHES, BenchError, read_bench, read_counts

CASES = Path(__file__).parent / "cases"
BENCH_FIGURES = BENCHES["seq_tb"]["figures"]
RESET_FIGURES = BENCHES["seq_reset_tb"]["figures"]


def bench_log():
    return (CASES / "seq_tb.log").read_text()


def reset_log():
    return (CASES / "seq_reset_tb.log").read_text()


# Known answers

def test_bench_log_known_answer():
    print("figures of the sequencer bench")
    assert read_bench(bench_log(), BENCH_FIGURES) == {"failures": 0, "checks": 106, "intermediate_counts": 104,
                                                      "hysteresis_checks": 300}


def test_reset_log_known_answer():
    print("figures of the reset test")
    assert read_bench(reset_log(), RESET_FIGURES) == {"failures": 0, "unknown_outputs": 0}


def test_failures_counted_with_their_lines():
    print("two reported failures")
    text = bench_log().replace("failures = 0", "failures = 2")
    text = "FAIL at tap 15: frame 1 reads found 1 code 16\nFAIL at tap 15: frame 2 reads found 1 code 16\n" + text
    assert read_bench(text, BENCH_FIGURES)["failures"] == 2


def test_unknown_outputs_counted_with_their_lines():
    print("three unknown output bits")
    text = reset_log().replace("unknown_outputs = 0", "unknown_outputs = 3")
    text = "UNKNOWN rdy low: code 0000x so x\n" * 3 + text
    assert read_bench(text, RESET_FIGURES)["unknown_outputs"] == 3


# Missing or garbled output

def test_missing_figure_fails():
    print("no checks line")
    text = bench_log().replace("\nchecks = 106\n", "\n")
    with pytest.raises(BenchError, match="no checks line"):
        read_bench(text, BENCH_FIGURES)


def test_garbled_figure_fails():
    print("checks that are not a whole number")
    for value in ("1O4", "104.5", "-1", ""):
        text = bench_log().replace("\nchecks = 106", f"\nchecks = {value}")
        with pytest.raises(BenchError):
            read_counts(text, ["checks"])


def test_repeated_figure_fails():
    print("two failures lines")
    with pytest.raises(BenchError, match="2 failures lines"):
        read_counts("failures = 0\nfailures = 0\n", ["failures"])


def test_unfinished_bench_fails():
    print("a log that stops before $finish")
    text = "\n".join(line for line in bench_log().splitlines() if "$finish" not in line)
    with pytest.raises(BenchError, match="finish"):
        read_bench(text, BENCH_FIGURES)


def test_count_that_disagrees_with_its_lines_fails():
    print("failures = 0 after a reported failure")
    text = "FAIL at tap 0: so unknown\n" + bench_log()
    with pytest.raises(BenchError, match="begin with 'FAIL'"):
        read_bench(text, BENCH_FIGURES)
    print("unknown_outputs = 2 with one reported bit")
    text = "UNKNOWN en low: code 00000 so x\n" + reset_log().replace("unknown_outputs = 0", "unknown_outputs = 2")
    with pytest.raises(BenchError, match="UNKNOWN"):
        read_bench(text, RESET_FIGURES)


# Whole command

def test_benches_run(tmp_path, monkeypatch, capsys):
    print("both Icarus benches on the sequencer")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    checks = read_counts("\n".join(lines), ["checks"])["checks"]
    assert checks >= 32


def test_compile_error_fails(tmp_path, monkeypatch):
    print("a source that does not compile")
    broken = tmp_path / "broken.sv"
    broken.write_text("module seq_reset_tb; wire x = ; endmodule\n")
    sources = [broken] + BENCHES["seq_reset_tb"]["sources"][1:]
    monkeypatch.setitem(BENCHES["seq_reset_tb"], "sources", sources)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq.main() == 1


def test_missing_model_parameters_fail(tmp_path, monkeypatch):
    print("a model parameter file that is not there")
    plusargs = [f"+midlos_model={tmp_path / 'none.txt'}"]
    monkeypatch.setitem(BENCHES["seq_tb"], "plusargs", plusargs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq.main() == 1
