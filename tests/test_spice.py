import pytest

from midlos import spice
from midlos.offset import Session

def test_values_are_read():
    values = spice.parse_values("vos_mv = -1.25\nnoise\nt_ns = 3e0\n", ["vos_mv"])
    assert values == {"vos_mv": -1.25, "t_ns": 3.0}


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError, match="vos_mv"):
        spice.parse_values("tap_mv = 700\n", ["vos_mv"])


def test_garbled_row_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse_rows("row 0.1 0.2x\n", "row", 2)
    with pytest.raises(spice.SpiceError, match="fields"):
        spice.parse_rows("row 0.1\n", "row", 2)
    with pytest.raises(spice.SpiceError, match="no 'row'"):
        spice.parse_rows("nothing\n", "row", 2)


DIVIDER = """divider
vin in 0 1.0
r1 in out 1k
r2 out 0 3k
.end
"""


def test_session_reads_each_step(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    session = Session(tmp_path / "divider.sp", tmp_path)
    try:
        text = session.run("op", "let out_v = v(out)", "print out_v")
        assert spice.parse_values(text, ["out_v"])["out_v"] == pytest.approx(0.75)
        text = session.run("alter vin dc = 2.0", "op", "let out_v = v(out)", "print out_v")
        assert spice.parse_values(text, ["out_v"])["out_v"] == pytest.approx(1.5)
        with pytest.raises(spice.SpiceError, match="not available"):
            session.run("print no_such_vector")
        with pytest.raises(spice.SpiceError, match="out of interval"):
            session.run("tran 1n 10n", "meas tran late find v(out) at=20n")
    finally:
        session.close()


def test_step_from_the_record(monkeypatch):
    print("the step record's tmax in ns, ps and seconds")
    from midlos.spice import step_ns
    monkeypatch.delenv("SIGNOFF_TMAX", raising=False)
    assert step_ns(0.2) == 0.2
    monkeypatch.setenv("SIGNOFF_TMAX", "0.1n")
    assert step_ns(0.2) == pytest.approx(0.1)
    monkeypatch.setenv("SIGNOFF_TMAX", "50p")
    assert step_ns(0.2) == pytest.approx(0.05)
    monkeypatch.setenv("SIGNOFF_TMAX", "1e-10")
    assert step_ns(0.2) == pytest.approx(0.1)


def test_garbled_step_fails(monkeypatch):
    print("a step that cannot be read, and one of 1 us")
    from midlos.spice import SpiceError, step_ns
    monkeypatch.setenv("SIGNOFF_TMAX", "fast")
    with pytest.raises(SpiceError, match="cannot read"):
        step_ns(0.2)
    monkeypatch.setenv("SIGNOFF_TMAX", "1u")
    with pytest.raises(SpiceError):
        step_ns(0.2)
