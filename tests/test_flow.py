# ------------------------------------------------------------------------------
# test_flow.py    known-answer tests of the flow report parser
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from meas import flow
from meas.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROUTE = CASES / "flow_route.log"
SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# Known answers

def test_route_takes_the_last_count_before_completion():
    assert flow.route_violations(ROUTE) == 3


def test_slack_keeps_setup_and_hold_apart():
    assert flow.corner_slack(SLOW, "slow") == (4.3323, 0.3409)
    assert flow.corner_slack(FAST, "fast") == (4.7214, 0.1109)


def test_figures_keep_corners_apart():
    values = flow.figures(ROUTE, {"slow": SLOW, "fast": FAST})
    assert values == {
        "route_violations": 3,
        "setup_slack_slow_ns": 4.3323,
        "hold_slack_slow_ns": 0.3409,
        "setup_slack_fast_ns": 4.7214,
        "hold_slack_fast_ns": 0.1109,
    }


def test_swapped_reports_fail():
    with pytest.raises(MeasureError):
        flow.figures(ROUTE, {"slow": FAST, "fast": SLOW})


def test_main_prints_every_figure(capsys):
    assert flow.main(["--route-log", str(ROUTE), "--slow", str(SLOW), "--fast", str(FAST)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 3",
        "setup_slack_slow_ns = 4.3323",
        "hold_slack_slow_ns = 0.3409",
        "setup_slack_fast_ns = 4.7214",
        "hold_slack_fast_ns = 0.1109",
    ]


# Missing and garbled input

def test_missing_reports_fail(tmp_path, capsys):
    with pytest.raises(MeasureError):
        flow.route_violations(tmp_path / "absent.log")
    with pytest.raises(MeasureError):
        flow.corner_slack(tmp_path / "absent.rpt", "slow")
    assert flow.main(["--route-log", str(ROUTE), "--slow", str(tmp_path / "absent.rpt"),
                      "--fast", str(FAST)]) == 1
    assert capsys.readouterr().out == ""


def test_unfinished_routing_fails(tmp_path):
    log = edited(tmp_path, ROUTE, "[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(MeasureError):
        flow.route_violations(log)


def test_routing_without_a_count_fails(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(MeasureError):
        flow.route_violations(path)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 4.3323", "worst slack max 4.3x23"),
    ("worst slack max 4.3323", "worst slack max INF"),
    ("worst slack min 0.3409\n", ""),
    ("worst slack min 0.3409", "worst slack max 0.3409"),
    ("worst slack min 0.3409", "worst slack min 0.3409 ns"),
    ("== check_setup\n", "== check_setup\nWarning: There is 1 input port missing set_input_delay.\n"),
    ("== end\n", ""),
    ("== worst slack\n", ""),
    ("corner slow", "corner typical"),
])
def test_garbled_timing_report_fails(tmp_path, old, new):
    report = edited(tmp_path, SLOW, old, new)
    with pytest.raises(MeasureError):
        flow.corner_slack(report, "slow")
