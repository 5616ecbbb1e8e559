import re

import numpy as np
import pytest

from midlos import crossing
from midlos.crossing import (FIRST_STROBE_NS, MAX_DECISIONS, PRECONDITIONS, RESOLUTION_MV, Slicer,
                             code_sources, crossing_deck, ideal_tap, transistor_crossing)
from midlos.offset import LatchGuide
from midlos.search import SearchError


class FakeSession:
    """Answers the commands of Slicer for a slicer whose crossing follows the last precondition."""

    def __init__(self, code, crossings_mv, vdd=1.2, zero_offset_mv=-0.03, wrong_precondition=False,
                 undecided=False):
        self.code = code
        self.crossings = crossings_mv
        self.vdd = vdd
        self.zero_offset = zero_offset_mv
        self.wrong_precondition = wrong_precondition
        self.undecided = undecided
        self.vin = PRECONDITIONS["low"]
        self.before = None
        self.until = 0.0
        self.strobe = None

    def sd(self):
        tap = ideal_tap(self.code)
        if self.vin in PRECONDITIONS.values():
            self.before = self.vin
            high = self.vin > tap
            return 0.0 if high == self.wrong_precondition else self.vdd
        if self.undecided:
            return self.vdd / 2
        key = "low" if self.before == PRECONDITIONS["low"] else "high"
        return self.vdd if (self.vin - tap) * 1e3 > self.crossings[key] else 0.0

    def write_latch(self, path):
        key = "low" if self.before == PRECONDITIONS["low"] else "high"
        distance = (self.vin - ideal_tap(self.code)) * 1e3 - self.crossings[key]
        strobe = self.until - 20.0
        time_ns = np.arange(strobe - 5.0, self.until, 0.02)
        after = np.clip(time_ns - strobe, 0.0, None)
        swing = -0.01 * (distance - self.zero_offset) * np.minimum(after, 1.4)
        final = self.vdd if distance > 0 else -self.vdd
        settle = 1 - np.exp(-np.clip(after - 1.4, 0.0, None) / 0.1)
        np.savetxt(path, np.column_stack([time_ns * 1e-9, swing + (final - swing) * settle]))

    def run(self, *commands):
        lines = []
        for command in commands:
            match = re.match(r"alter vin dc = (\S+)", command)
            if match:
                self.vin = float(match.group(1))
            match = re.match(r"stop when time = (\S+)n", command)
            if match:
                self.until = float(match.group(1))
            match = re.match(r"wrdata (\S+) latch_difference", command)
            if match:
                self.write_latch(match.group(1))
            if command == "print sd_now time_now":
                lines += [f"sd_now = {self.sd()}", f"time_now = {self.until}"]
        return "\n".join(lines) + "\n"

    def close(self):
        pass


def fake_slicer(session, folder, vdd=1.2):
    slicer = Slicer.__new__(Slicer)
    slicer.vdd = vdd
    slicer.code = session.code
    slicer.strobe_ns = FIRST_STROBE_NS
    slicer.started = False
    slicer.decisions = 0
    slicer.latch_file = folder / "latch.txt"
    slicer.guides = {key: LatchGuide(vdd) for key in PRECONDITIONS}
    slicer.session = session
    return slicer


def test_deck_at_code_15():
    print("crossing deck at code 15")
    deck = crossing_deck("header.spice", "cells.spice", 15)
    assert "xslicer vdd 0 vin refh refl clk en nocal code0 code1 code2 code3 code4 sd rdy midlos_slicer" in deck
    assert "save v(sd) v(xslicer.outp) v(xslicer.outn)" in deck
    assert "option num_threads=1" in deck
    assert re.search(r"^\.options .*\bklu\b", deck, re.M)
    sources = code_sources(15)
    for bit in range(4):
        assert f"vcode{bit} code{bit}_src 0 {{vdd}}" in sources
    assert "vcode4 code4_src 0 0" in sources


def test_two_searches_in_one_transient(tmp_path, monkeypatch):
    print("crossings of +0.21 and +0.19 mV at code 0 after the two preconditions")
    session = FakeSession(0, {"low": 0.21, "high": 0.19})
    monkeypatch.setattr(crossing, "Slicer", lambda *args: fake_slicer(session, tmp_path))
    lines = []
    found = transistor_crossing("header.spice", "cells.spice", 1.2, 0, tmp_path, lines.append)
    assert found["transistor_crossing_mv_0_low"] == pytest.approx(0.21, abs=RESOLUTION_MV / 2 + 1e-9)
    assert found["transistor_crossing_mv_0_high"] == pytest.approx(0.19, abs=RESOLUTION_MV / 2 + 1e-9)
    decisions = [line for line in lines if line.startswith("  ")]
    assert decisions[0].startswith("  low:") and decisions[1].startswith("  high:")
    assert len(decisions) <= 10


def test_counted_decisions_follow_the_strobes(tmp_path):
    print("each decision takes two strobes")
    slicer = fake_slicer(FakeSession(15, {"low": 0.0, "high": 0.0}), tmp_path)
    assert slicer.decide("low", 1.0) == (True, None)
    assert slicer.decide("low", -1.0)[0] is False
    assert slicer.strobe_ns == FIRST_STROBE_NS + 4 * crossing.PERIOD_NS


def test_wrong_precondition_fails(tmp_path):
    print("sd that reads low after a decision at 1.0 V")
    slicer = fake_slicer(FakeSession(15, {"low": 0.0, "high": 0.0}, wrong_precondition=True), tmp_path)
    with pytest.raises(SearchError, match="after a decision at"):
        slicer.decide("high", 0.5)


def test_undecided_sd_fails(tmp_path):
    print("sd at mid-rail after the counted strobe")
    slicer = fake_slicer(FakeSession(15, {"low": 0.0, "high": 0.0}, undecided=True), tmp_path)
    with pytest.raises(SearchError, match="undecided"):
        slicer.decide("low", 0.5)


def test_decision_count_is_capped(tmp_path):
    print(f"a search that asks for more than {MAX_DECISIONS} decisions")
    slicer = fake_slicer(FakeSession(15, {"low": 0.0, "high": 0.0}), tmp_path)
    for index in range(MAX_DECISIONS):
        slicer.decide("low", 1.0 if index % 2 else -1.0)
    with pytest.raises(SearchError, match="no crossing"):
        slicer.decide("low", 1.0)
