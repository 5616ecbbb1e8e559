import shutil
from pathlib import Path

import pytest

from midlos.noise import NoiseError, evaluate, read_totals, with_source

CASES = Path(__file__).parent / "cases" / "noise"


def test_known_totals():
    totals = read_totals(CASES / "amplify.txt")
    assert totals == pytest.approx({"onoise_total": 3e-3, "inoise_total": 5e-4})


def test_phases_are_referred_to_the_input():
    total, phases, network = evaluate(CASES)
    assert phases["amplify"] == pytest.approx(3e-3 / 7.5)
    assert phases["store"] == pytest.approx(1e-3 / 6)
    assert phases["latch"] == pytest.approx(4e-4 / 6)
    assert total == pytest.approx(0.43845e-3, rel=1e-3)
    assert network == pytest.approx({"tap_path": 2.5e-4, "input_network": 3e-4})


@pytest.mark.parametrize("missing", ["amplify.txt", "store.txt", "latch.txt", "gain.txt",
                                     "tap.txt", "inputs.txt"])
def test_missing_file_fails(tmp_path, missing):
    for path in CASES.iterdir():
        if path.name != missing:
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises(NoiseError, match="missing"):
        evaluate(tmp_path)


def test_garbled_listing_fails(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "store.txt").write_text("onoise_total = 1.0e-03\nonoise_total_x = 1.0e-0#3\n")
    with pytest.raises(NoiseError, match="not a number"):
        evaluate(tmp_path)
    (tmp_path / "store.txt").write_text("Error: no such vector\n")
    with pytest.raises(NoiseError, match="cannot read"):
        evaluate(tmp_path)


def test_listing_without_total_fails(tmp_path):
    (tmp_path / "amplify.txt").write_text("inoise_total = 1.0e-03\n")
    with pytest.raises(NoiseError, match="no onoise_total"):
        read_totals(tmp_path / "amplify.txt")


def test_gain_missing_from_file_fails(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "gain.txt").write_text("a_plate = 6.0\n")
    with pytest.raises(NoiseError, match="no a_amp"):
        evaluate(tmp_path)


def test_source_noise_is_added():
    print("second pass with the source's thermal noise")
    _, phases, _ = evaluate(CASES)
    total, noisy = with_source(CASES, phases)
    assert noisy["amplify"] == pytest.approx(3.75e-3 / 7.5)
    assert noisy["store"] == pytest.approx(1.2e-3 / 6)
    assert noisy["latch"] == pytest.approx(phases["latch"])
    assert total == pytest.approx(0.54263e-3, rel=1e-3)


@pytest.mark.parametrize("missing", ["amplify_source.txt", "store_source.txt"])
def test_missing_source_listing_fails(tmp_path, missing):
    print(f"second pass without {missing}")
    for path in CASES.iterdir():
        if path.name != missing:
            shutil.copy(path, tmp_path / path.name)
    _, phases, _ = evaluate(tmp_path)
    with pytest.raises(NoiseError, match="missing"):
        with_source(tmp_path, phases)


def test_source_listing_below_the_row_fails(tmp_path):
    print("second pass quieter than the first, as with swapped listings")
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(CASES / "amplify.txt", tmp_path / "amplify_source.txt")
    shutil.copy(CASES / "amplify_source.txt", tmp_path / "amplify.txt")
    _, phases, _ = evaluate(tmp_path)
    with pytest.raises(NoiseError, match="less than"):
        with_source(tmp_path, phases)
