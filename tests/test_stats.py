import pytest

from midlos.stats import (main, row_values, sample_sigma, sigma_interval, sigma_rows,
                          sigma_spread, sigma_upper_bound)


def test_sample_sigma_known_answer():
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944, rel=1e-6)


def test_thirty_samples_spread_and_bound():
    assert sigma_spread(30) == pytest.approx(1.211, abs=0.002)
    assert sigma_upper_bound(1.0, 30) == pytest.approx(1.281, abs=0.002)
    assert sigma_upper_bound(2.0, 30) == pytest.approx(2 * 1.281, abs=0.004)


def test_two_hundred_samples_interval():
    print("95% interval of a sigma of 2 mV over 200 samples")
    low, high = sigma_interval(2.0, 200)
    assert low == pytest.approx(2 * 0.9107, abs=0.002)
    assert high == pytest.approx(2 * 1.1089, abs=0.002)
    assert sigma_interval(1.0, 30)[1] > sigma_upper_bound(1.0, 30)
    with pytest.raises(ValueError):
        sigma_interval(1.0, 1)


def test_interval_printed(tmp_path, capsys):
    values = write_values(tmp_path / "values.csv", [
        'raw_offset_sigma,"tt, sigma of 200 samples",4.0,mV,extracted'])
    assert main([str(values), "--row", "raw_offset_sigma", "--interval"]) == 0
    printed = capsys.readouterr().out
    assert "raw_offset_sigma tt: sigma 4.000 over 200 samples" in printed
    assert "raw_offset_sigma tt: 95% confidence interval 3.643 to 4.436" in printed


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        sample_sigma([1.0])
    with pytest.raises(ValueError):
        sigma_upper_bound(1.0, 1)


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_sigma_rows_known_answer(tmp_path, capsys):
    values = write_values(tmp_path / "values.csv", [
        'offset_sigma,"tt, sigma of 30 samples",1.0,mV,extracted',
        'offset_sigma,"ss_cold, sigma of 30 samples",2.0,mV,extracted',
        'offset_sigma_stretch,"tt, sigma of 30 samples",1.0,mV,extracted',
        'delay,ss_cold,1.6,ns,extracted'])
    assert sigma_rows(values) == [("tt", 1.0, 30), ("ss_cold", 2.0, 30)]
    assert main([str(values)]) == 0
    printed = capsys.readouterr().out
    assert "offset_sigma ss_cold: sigma 2.000 over 30 samples, 95% upper bound 2.559" in printed


def test_sigma_rows_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        sigma_rows(tmp_path / "none.csv")
    garbled = write_values(tmp_path / "garbled.csv", ['offset_sigma,"tt, 30 runs",1.0,mV,x'])
    with pytest.raises(ValueError, match="cannot read"):
        sigma_rows(garbled)
    no_number = write_values(tmp_path / "nan.csv", ['offset_sigma,"tt, sigma of 30 samples",,mV,x'])
    with pytest.raises(ValueError, match="no number"):
        sigma_rows(no_number)
    other = write_values(tmp_path / "other.csv", ['delay,ss_cold,1.6,ns,x'])
    with pytest.raises(ValueError, match="no offset_sigma"):
        sigma_rows(other)
    assert main([str(tmp_path / "none.csv")]) == 1


def test_row_values_known_answer(tmp_path):
    print("read a plain row at each corner, apart from a row at one temperature")
    values = write_values(tmp_path / "values.csv", [
        'noise,tt temp=85,0.2644,mV rms,schematic',
        'model_noise,tt,0.2394,mV rms,schematic',
        'model_noise,ss_cold,0.2208,mV rms,schematic'])
    assert row_values(values, "model_noise") == [("tt", 0.2394), ("ss_cold", 0.2208)]
    assert row_values(values, "noise") == [("tt temp=85", 0.2644)]
    with pytest.raises(ValueError, match="no model_noise_tt"):
        row_values(values, "model_noise_tt")
