"""Tests of the sequencer flow's report reader against report excerpts."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import seq_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def with_slacks(text, setup, hold):
    lines = [line for line in text.splitlines() if not line.startswith("worst slack")]
    return "\n".join(lines + [f"worst slack max {setup}", f"worst slack min {hold}"]) + "\n"


# routing violations
def test_clean_route_has_no_violations():
    assert seq_report.violations(case("seq_route_clean.txt"), case("seq_drc_clean.rpt")) == 0


def test_route_with_four_violations():
    assert seq_report.violations(case("seq_route_four.txt"), case("seq_drc_four.rpt")) == 4


def test_route_takes_the_last_count():
    assert seq_report.route_count(case("seq_route_four.txt")) == 4


def test_report_and_log_must_agree():
    with pytest.raises(seq_report.ReportError):
        seq_report.violations(case("seq_route_clean.txt"), case("seq_drc_four.rpt"))


def test_route_log_without_count_fails():
    text = "".join(line for line in case("seq_route_clean.txt").splitlines(True) if "DRT-0199" not in line)
    with pytest.raises(seq_report.ReportError):
        seq_report.route_count(text)


def test_garbled_count_fails():
    text = case("seq_route_clean.txt").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(seq_report.ReportError):
        seq_report.route_count(text)


def test_garbled_drc_line_fails():
    text = case("seq_drc_four.rpt").replace("\tsrcs: net:_082_", "\tbbox = (69.4950, 38.78")
    with pytest.raises(seq_report.ReportError):
        seq_report.drc_entries(text)


def test_drc_detail_before_any_entry_fails():
    with pytest.raises(seq_report.ReportError):
        seq_report.drc_entries("\tsrcs: net:_107_\n")


# slack
def test_slow_slack_known_answer():
    assert seq_report.worst_slack(case("seq_sta_slow.txt"), "slow") == pytest.approx(0.348)


def test_negative_hold_slack_is_kept():
    assert seq_report.worst_slack(case("seq_sta_fast_negative.txt"), "fast") == pytest.approx(-0.042)


def test_worst_is_setup_when_setup_is_lower():
    text = with_slacks(case("seq_sta_slow.txt"), "-1.2500", "0.3000")
    assert seq_report.worst_slack(text, "slow") == pytest.approx(-1.25)


def test_worst_is_hold_when_hold_is_lower():
    text = with_slacks(case("seq_sta_slow.txt"), "2.0000", "0.5000")
    assert seq_report.worst_slack(text, "slow") == pytest.approx(0.5)


def test_missing_hold_slack_fails():
    text = case("seq_sta_slow.txt").replace("worst slack min 0.3480\n", "")
    with pytest.raises(seq_report.ReportError):
        seq_report.worst_slack(text, "slow")


def test_missing_library_fails():
    text = "".join(line for line in case("seq_sta_slow.txt").splitlines(True) if not line.startswith("library:"))
    with pytest.raises(seq_report.ReportError):
        seq_report.worst_slack(text, "slow")


def test_garbled_slack_fails():
    text = case("seq_sta_slow.txt").replace("worst slack min 0.3480", "worst slack min 0.34x0")
    with pytest.raises(seq_report.ReportError):
        seq_report.worst_slack(text, "slow")


def test_swapped_library_fails():
    with pytest.raises(seq_report.ReportError):
        seq_report.worst_slack(case("seq_sta_slow.txt"), "fast")


def test_other_time_unit_fails():
    text = case("seq_sta_slow.txt").replace(" time 1ns", " time 1ps")
    with pytest.raises(seq_report.ReportError):
        seq_report.worst_slack(text, "slow")


# whole script
def test_main_prints_three_figures(capsys):
    status = seq_report.main([
        "--route-log", os.path.join(CASES, "seq_route_clean.txt"),
        "--drc", os.path.join(CASES, "seq_drc_clean.rpt"),
        "--slow", os.path.join(CASES, "seq_sta_slow.txt"),
        "--fast", os.path.join(CASES, "seq_sta_fast_negative.txt")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "slack_slow_ns = 0.3480", "slack_fast_ns = -0.0420"]


def test_main_fails_on_a_missing_report(capsys):
    status = seq_report.main([
        "--route-log", os.path.join(CASES, "seq_route_clean.txt"),
        "--drc", os.path.join(CASES, "no_such_report.rpt"),
        "--slow", os.path.join(CASES, "seq_sta_slow.txt"),
        "--fast", os.path.join(CASES, "seq_sta_fast_negative.txt")])
    assert status == 1
    assert capsys.readouterr().out == ""
