import re
import shutil
from pathlib import Path

import pytest

from midlos.model_sigmas import compare, compare_noise, compare_sigma, main, seeded_tolerance

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model_sigmas"
# Sigma and noise rows of the run from which model/parameters was written (signoff sim on 2ddc4e3)
VALUES = CASES / "values.csv"


def parameter_folder(folder, tt=None):
    """A copy of the committed parameter files, with tt.txt replaced by the given file."""
    folder.mkdir()
    for path in (ROOT / "model" / "parameters").glob("*.txt"):
        shutil.copy(path, folder / path.name)
    if tt is not None:
        shutil.copy(tt, folder / "tt.txt")
    return folder


def drop_lines(path, source, *prefixes):
    lines = source.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(prefixes)))
    return path


def test_interval_known_answer():
    print("0.835 mV over 30 samples: 95% interval 0.665 to 1.123 mV")
    low, high, passed = compare_sigma(1.0, 0.835473, 30)
    assert (low, high) == pytest.approx((0.665, 1.123), abs=0.001)
    assert passed
    assert not compare_sigma(1.7, 0.835473, 30)[2]
    assert not compare_sigma(0.6, 0.835473, 30)[2]


def test_noise_tolerance():
    print("noise within 0.02 mV of the run passes")
    assert compare_noise(0.2394, 0.2394)
    assert compare_noise(0.255, 0.2394)
    assert not compare_noise(0.0, 0.2394)
    assert not compare_noise(0.2644, 0.2394)


def test_committed_files_pass_against_the_run(capsys):
    print("committed parameter files against the run's values")
    assert main([str(VALUES), "--parameters", str(ROOT / "model" / "parameters")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.count(", pass") == 9
    assert "all 9 comparisons pass" in printed


def test_old_sigma_fails(tmp_path, capsys):
    print("tt file with an earlier release's 0.964 mV against the run's 0.852 mV over 30 samples")
    folder = parameter_folder(tmp_path / "parameters", CASES / "tt_old_sigma.txt")
    assert compare(VALUES, folder) == (1, 9)
    printed = capsys.readouterr().out
    print(printed)
    assert ("tt offset_sigma_mv: committed 0.964 mV, run 0.852 mV over 30 samples, "
            "95% interval 0.679 to 1.146, seeded tolerance 0.051, "
            "FAIL, more than the seeded tolerance from the run") in printed


def test_seeded_tolerance_known_answer():
    print("0.05 mV resolution over 30 samples allows 0.051 mV, 0.5 mV allows 0.509 mV")
    assert seeded_tolerance("offset_sigma_mv", 30) == pytest.approx(0.0509, abs=1e-4)
    assert seeded_tolerance("raw_offset_sigma_mv", 30) == pytest.approx(0.5085, abs=1e-4)


@pytest.mark.parametrize("name, value", [
    ("offset_sigma_mv", "1.700000"),
    ("offset_sigma_mv", "0.600000"),
    ("raw_offset_sigma_mv", "4.500000"),
    ("noise_mv", "0.000000"),
    ("noise_mv", "0.264400"),
])
def test_stale_figure_fails(tmp_path, capsys, name, value):
    print(f"tt file with {name} = {value} against the run")
    tt = tmp_path / "tt.txt"
    text = (ROOT / "model" / "parameters" / "tt.txt").read_text()
    text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1
    tt.write_text(text)
    folder = parameter_folder(tmp_path / "parameters", tt)
    assert main([str(VALUES), "--parameters", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "1 of 9 comparisons failed" in captured.err
    assert "FAIL, outside the" in captured.out


@pytest.mark.parametrize("prefixes, message", [
    (("model_noise,ff_hot",), "0 model_noise rows at ff_hot"),
    (("model_noise",), "holds no model_noise row"),
    (("raw_offset_sigma,",), "holds no raw_offset_sigma row"),
    (('offset_sigma,"ss_cold', 'raw_offset_sigma,"ss_cold', "model_noise,ss_cold"),
     "0 offset_sigma rows at ss_cold"),
])
def test_missing_row_fails(tmp_path, capsys, prefixes, message):
    print(f"run's values without the lines {prefixes}")
    values = drop_lines(tmp_path / "values.csv", VALUES, *prefixes)
    assert main([str(values), "--parameters", str(ROOT / "model" / "parameters")]) == 1
    captured = capsys.readouterr()
    assert message in captured.out
    assert "comparisons failed" in captured.err


def test_few_samples_fail(tmp_path, capsys):
    print("run's sigmas over 10 samples")
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("sigma of 30 samples", "sigma of 10 samples"))
    assert main([str(values), "--parameters", str(ROOT / "model" / "parameters")]) == 1
    assert "has 10 samples, fewer than 30" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    print("parameter folder without ff_hot.txt, and a missing values file")
    folder = parameter_folder(tmp_path / "parameters")
    (folder / "ff_hot.txt").unlink()
    assert main([str(VALUES), "--parameters", str(folder)]) == 1
    assert "ff_hot: FAIL" in capsys.readouterr().out
    assert main([str(tmp_path / "none.csv"), "--parameters", str(folder)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_noise_fails(tmp_path, capsys):
    print("run's values with a noise figure that is not a number")
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("model_noise,tt,0.2403", "model_noise,tt,nan"))
    assert main([str(values), "--parameters", str(ROOT / "model" / "parameters")]) == 1
    assert "model_noise at tt" in capsys.readouterr().out
