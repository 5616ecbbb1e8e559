import json
from pathlib import Path

import pytest

from midlos.flow import FlowError, read_report, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"


def timing_report():
    return (CASES / "flow_timing_slow.rpt").read_text()


def split_paths(text):
    head, *paths = text.split("Startpoint:")
    tail_at = paths[-1].index("worst slack max")
    tail = paths[-1][tail_at:]
    paths[-1] = paths[-1][:tail_at]
    return head, ["Startpoint:" + path for path in paths], tail


# Timing reports

def test_slacks_known_answer():
    print("worst setup and hold slack of a cut-down slow report")
    slacks = worst_slacks(timing_report())
    assert slacks["setup"] == pytest.approx(4.0834, abs=1e-4)
    assert slacks["hold"] == pytest.approx(0.3080, abs=1e-4)


def test_worst_taken_in_either_order():
    print("paths in report order and reversed")
    head, paths, tail = split_paths(timing_report())
    for order in (paths, paths[::-1]):
        slacks = worst_slacks(head + "".join(order) + tail)
        assert slacks == {"setup": pytest.approx(4.0834, abs=1e-4), "hold": pytest.approx(0.3080, abs=1e-4)}


def test_negative_slack_keeps_its_sign():
    print("a violated setup path")
    text = timing_report().replace("4.0834   slack (MET)", "-4.0834   slack (VIOLATED)")
    text = text.replace("worst slack max 4.0834", "worst slack max -4.0834")
    assert worst_slacks(text)["setup"] == pytest.approx(-4.0834, abs=1e-4)


def test_report_disagreeing_with_its_paths_fails():
    print("worst slack line that no path gives")
    text = timing_report().replace("worst slack min 0.3080", "worst slack min 0.1540")
    with pytest.raises(FlowError, match="disagrees"):
        worst_slacks(text)


def test_missing_report_fails(tmp_path):
    print("no report file")
    with pytest.raises(FlowError, match="not written"):
        read_report(tmp_path / "timing_slow.rpt")


def test_cut_report_fails():
    print("report without its end line")
    with pytest.raises(FlowError, match="cut short"):
        worst_slacks(timing_report().replace("end of report", ""))


def test_garbled_slack_fails():
    print("slack that is not a number")
    with pytest.raises(FlowError, match="unreadable path"):
        worst_slacks(timing_report().replace("0.3080   slack (MET)", "0.3O80   slack (MET)"))


def test_report_without_hold_paths_fails():
    print("only setup paths")
    head, paths, tail = split_paths(timing_report())
    setup = [path for path in paths if "Path Type: max" in path]
    with pytest.raises(FlowError, match="no min paths"):
        worst_slacks(head + "".join(setup) + tail)


def test_missing_worst_line_fails():
    print("no worst slack max line")
    with pytest.raises(FlowError, match="no worst slack max"):
        worst_slacks(timing_report().replace("worst slack max 4.0834\n", ""))


# Route violations

def route_report():
    return (CASES / "flow_route_drc.rpt").read_text()


def route_metrics():
    return (CASES / "flow_route.json").read_text()


def test_route_violations_known_answer():
    print("three listed violations")
    assert route_violations(route_report(), route_metrics()) == 3


def test_clean_route_reads_zero():
    print("empty DRC report of a clean route")
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    assert route_violations("", metrics) == 0


def test_route_count_disagreement_fails():
    print("metrics and report disagree")
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(FlowError, match="lists 3"):
        route_violations(route_report(), metrics)


def test_garbled_route_metrics_fail():
    print("metrics without the count, and not JSON")
    with pytest.raises(FlowError, match="no whole"):
        route_violations("", json.dumps({"detailedroute__route__net": 198}))
    with pytest.raises(FlowError, match="no whole"):
        route_violations("", json.dumps({"detailedroute__route__drc_errors": "0"}))
    with pytest.raises(FlowError, match="not JSON"):
        route_violations("", route_metrics()[:-10])
