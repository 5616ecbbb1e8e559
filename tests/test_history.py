import re

import numpy as np
import pytest

from midlos import history
from midlos.history import (LEAD_NS, PRECONDITIONS, RESOLUTION_MV, TAP_V, Core, history_deck,
                            history_shift, measure, move_time, reads_high, timing)
from midlos.offset import LatchGuide
from midlos.search import SearchError
from midlos.spice import SpiceError


class FakeSession:
    """A comparator whose threshold follows the precondition, answering the commands of Core."""

    def __init__(self, thresholds_mv, tap_shift_mv=0.0, vdd=1.2, drop=None):
        self.thresholds = thresholds_mv
        self.tap_v = TAP_V + tap_shift_mv * 1e-3
        self.vdd = vdd
        self.drop = drop
        self.level = None
        self.jump = None

    def run(self, *commands):
        latch_file = None
        for command in commands:
            match = re.match(r"alter vlevel dc = (\S+)", command)
            if match:
                self.level = float(match.group(1))
            match = re.match(r"alter @vjump\[pulse\] = \[ (\S+) 0 (\S+)n", command)
            if match:
                self.jump = float(match.group(1))
            match = re.match(r"wrdata (\S+) latch_difference", command)
            if match:
                latch_file = match.group(1)
        before = round(self.level + self.jump, 6)
        threshold = self.thresholds[before]
        high = (self.level - self.tap_v) * 1e3 > threshold
        if latch_file:
            self.write_latch(latch_file, high, threshold)
        values = {"outp_v": self.vdd if high else 0.0, "outn_v": 0.0 if high else self.vdd,
                  "tap_v": self.tap_v}
        if self.drop:
            del values[self.drop]
        return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


    def write_latch(self, path, high, threshold):
        """A swing against the decision whose zero lies 0.01 mV below the crossing, then regeneration."""
        _, strobe, stop = timing()
        time_ns = np.arange(0.0, stop, 0.02)
        after = np.clip(time_ns - strobe, 0.0, None)
        distance = (self.level - self.tap_v) * 1e3 - threshold + 0.01
        swing = -0.01 * distance * np.minimum(after, 1.4)
        final = self.vdd if high else -self.vdd
        settle = 1 - np.exp(-np.clip(after - 1.4, 0.0, None) / 0.1)
        np.savetxt(path, np.column_stack([time_ns * 1e-9, swing + (final - swing) * settle]))


def fake_core(session, folder, vdd=1.2, move=50.0):
    core = Core.__new__(Core)
    core.vdd = vdd
    core.taps = []
    core.latch_file = folder / "latch.txt"
    core.guide = LatchGuide(vdd)
    core.session = session
    core.move = move
    return core


def quiet(text):
    pass


def test_known_shift_and_both_crossings(tmp_path):
    print("crossings of 0.30 and -0.15 mV after the two preconditions, tap 0.2 mV high")
    session = FakeSession({0.65: 0.30, 1.0: -0.15}, tap_shift_mv=0.2)
    core = fake_core(session, tmp_path)
    decisions = []
    figures = measure(core, log=decisions.append)
    assert figures["crossing_low_mv"] == pytest.approx(0.30, abs=RESOLUTION_MV / 2 + 1e-9)
    assert figures["crossing_high_mv"] == pytest.approx(-0.15, abs=RESOLUTION_MV / 2 + 1e-9)
    assert figures["history_shift_mv"] == pytest.approx(0.45, abs=RESOLUTION_MV)
    assert sum(line.startswith("  input") for line in decisions) <= 12


def test_shift_is_absolute_in_both_orders():
    assert history_shift({"low": 0.30, "high": -0.15}) == pytest.approx(0.45)
    assert history_shift({"low": -0.15, "high": 0.30}) == pytest.approx(0.45)
    assert history_shift({"low": 0.1, "high": 0.1}) == 0


def test_missing_or_empty_crossing_fails():
    with pytest.raises(SearchError, match="high"):
        history_shift({"low": 0.1})
    with pytest.raises(SearchError, match="no value"):
        history_shift({"low": 0.1, "high": float("nan")})


def test_jump_carries_the_precondition(tmp_path):
    session = FakeSession({0.65: 0.0, 1.0: 0.0})
    fake_core(session, tmp_path).decide(1.0, 1.5)
    assert session.level == pytest.approx(TAP_V + 1.5e-3)
    assert session.level + session.jump == pytest.approx(1.0)


def test_latch_sense_and_undecided_latch():
    assert reads_high({"outp_v": 1.2, "outn_v": 0.01}, 1.2)
    assert not reads_high({"outp_v": 0.01, "outn_v": 1.2}, 1.2)
    with pytest.raises(SearchError, match="undecided"):
        reads_high({"outp_v": 1.1, "outn_v": 1.0}, 1.2)
    with pytest.raises(SearchError, match="undecided"):
        reads_high({"outp_v": 0.1, "outn_v": 0.2}, 1.2)


def test_missing_measure_fails(tmp_path):
    session = FakeSession({0.65: 0.0, 1.0: 0.0}, drop="tap_v")
    with pytest.raises(SpiceError, match="tap_v"):
        fake_core(session, tmp_path).decide(0.65, 0.0)


def test_undecided_latch_stops_the_search(tmp_path):
    print("a latch with both outputs high")
    session = FakeSession({0.65: 0.0, 1.0: 0.0}, vdd=1.2)
    original = session.run

    def undecided(*commands):
        return original(*commands).replace("outn_v = 0.0", "outn_v = 1.2")
    session.run = undecided
    with pytest.raises(SearchError, match="undecided"):
        fake_core(session, tmp_path).crossing(0.65, log=quiet)


def test_move_follows_the_plates():
    precondition_strobe, _, _ = timing()
    clock_fall = precondition_strobe + 25.0
    assert move_time(clock_fall + 3.0) == pytest.approx(clock_fall + 3.0 - LEAD_NS)
    with pytest.raises(SearchError, match="plates open"):
        move_time(clock_fall - 1.0)
    with pytest.raises(SearchError, match="plates open"):
        move_time(clock_fall + 30.0)


def test_deck_sources():
    deck = history_deck("header.spice", "cells.spice")
    assert "rin vin_src vin 5k" in deck
    assert re.search(r"^vjump vin_src level pulse\(", deck, re.M)
    assert re.search(r"^vclk clk_src 0 pulse\(\{vdd\} 0 \S+n 0.5n 0.5n ", deck, re.M)
    assert "option num_threads=1" in deck
    assert set(PRECONDITIONS) == {"low", "high"}


def test_main_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert history.main([]) == 2
    assert "run through signoff" in capsys.readouterr().err
