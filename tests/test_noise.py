import shutil
from pathlib import Path

import pytest

from midlos.noise import NoiseError, device_path, evaluate, read_totals

CASES = Path(__file__).parent / "cases" / "noise"


def test_known_totals_and_devices():
    total, devices = read_totals(CASES / "amplify.txt", "onoise_total")
    assert total == pytest.approx(3e-3)
    assert devices == pytest.approx({"xcore.xpre.xm1a": 2.4e-3, "xstring.xr3": 1.8e-3})


def test_phases_are_referred_to_the_input():
    total, phases, blocks, devices = evaluate(CASES)
    assert phases["amplify"] == pytest.approx(0.5e-3)
    assert phases["store"] == pytest.approx(1e-3 / 6)
    assert phases["latch"] == pytest.approx(4e-4 / 6)
    assert total == pytest.approx(0.5310e-3, rel=1e-3)
    assert blocks["xstring"] == pytest.approx(0.3e-3)
    assert devices["xcore.xpre.xm1a"] == pytest.approx(0.4e-3)


def test_device_path():
    assert device_path("n.xcore.xpre.xm1a.nsg13_lv_nmos") == "xcore.xpre.xm1a"
    assert device_path("r2") == "r2"


@pytest.mark.parametrize("missing", ["amplify.txt", "store.txt", "latch.txt", "gain.txt"])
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
        read_totals(tmp_path / "amplify.txt", "onoise_total")
