import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402


def paths(name):
    return [block for block in (CASES / name).read_text().split("\n\n\n") if block.strip()]


# STA REPORT

def test_met_slack_is_the_setup_path():
    assert reports.worst_slack((CASES / "sta_met.rpt").read_text()) == pytest.approx(1.2605, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_violated_slack_is_negative_in_either_order(order):
    text = "\n\n\n".join(paths("sta_violated.rpt")[::order])
    assert reports.worst_slack(text) == pytest.approx(-0.2395, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_reports_in_either_order(order):
    text = "\n\n\n".join((paths("sta_met.rpt")[1:] + paths("sta_violated.rpt"))[::order])
    assert reports.worst_slack(text) == pytest.approx(-0.2395, abs=1e-6)


def test_endpoints_counted_per_path_type():
    text = (CASES / "sta_met.rpt").read_text()
    assert reports.worst_slack(text, endpoints=1) == pytest.approx(1.2605, abs=1e-6)
    with pytest.raises(reports.ReportError, match="reach 1 endpoints, not 2"):
        reports.worst_slack(text, endpoints=2)


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError, match="unreadable slack"):
        reports.worst_slack((CASES / "sta_garbled.rpt").read_text())


def test_slack_sign_against_its_mark_fails():
    text = (CASES / "sta_met.rpt").read_text().replace("1.2605   slack (MET)", "-1.2605   slack (MET)")
    with pytest.raises(reports.ReportError, match="marked MET"):
        reports.worst_slack(text)


def test_setup_paths_alone_fail():
    with pytest.raises(reports.ReportError, match="min paths reach 0"):
        reports.worst_slack(paths("sta_met.rpt")[1])


def test_path_cut_before_its_slack_fails():
    text = paths("sta_met.rpt")[1].split("data required time")[0]
    with pytest.raises(reports.ReportError, match="no slack line"):
        reports.worst_slack(text)


def wire_path(kind, slack):
    arrival = 1.0212
    required = 3.0 if kind == "max" else -1.0
    return f"""Startpoint: trim[0] (input port clocked by virtual)
Endpoint: sel[0] (output port clocked by virtual)
Path Group: virtual
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock virtual (rise edge)
   1.0000    1.0000 v input external delay
   0.0212    {arrival:.4f} v trim[0] (in)
   0.0000    {arrival:.4f} v sel[0] (out)
             {arrival:.4f}   data arrival time

             {required:.4f}   data required time
             {slack:.4f}   slack (MET)
"""


# A select that synthesis leaves as a wire from its trim pin has a path with no cell on it.
def test_wire_from_port_to_port_is_a_path():
    text = wire_path("max", 1.9788) + "\n\n" + wire_path("min", 2.0212)
    assert reports.worst_slack(text, endpoints=1) == pytest.approx(1.9788, abs=1e-6)


def test_report_without_paths_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slack("No paths found.\n")


# ROUTING DRC REPORT

def test_clean_route():
    assert reports.route_violations((CASES / "drc_clean.rpt").read_text()) == 0


def test_two_violations():
    assert reports.route_violations((CASES / "drc_two.rpt").read_text()) == 2


def test_cut_violation_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations((CASES / "drc_garbled.rpt").read_text())


def test_foreign_line_fails():
    with pytest.raises(reports.ReportError, match="unreadable violation"):
        reports.route_violations("Number of violations = 0\nsomething\nelse\n")


# COMMAND LINE

def test_figures_printed(capsys):
    status = reports.main(["--slow", str(CASES / "sta_met.rpt"), "--fast", str(CASES / "sta_violated.rpt"),
                           "--drc", str(CASES / "drc_two.rpt")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 1.2605", "slack_fast_ns = -0.2395", "route_violations = 2"]


def test_missing_report_fails(capsys):
    status = reports.main(["--slow", str(CASES / "sta_met.rpt"), "--fast", str(CASES / "sta_met.rpt"),
                           "--drc", str(CASES / "no_such_report.rpt")])
    assert status == 1
    assert "slack_slow_ns" not in capsys.readouterr().out
