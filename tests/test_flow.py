import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
from run_flow import (  # noqa: E402
    STAGE_PATH, FlowError, check_derates, collect, read_corner_slacks, read_route_violations, worst_slack,
)


def work_area(tmp_path, corners="corners_slow_worse.rpt", route="route_three.json",
              report="report_slow_worse.json", sdc="final.sdc"):
    places = {
        corners: tmp_path / "reports" / STAGE_PATH / "6_finish_corners.rpt",
        route: tmp_path / "logs" / STAGE_PATH / "5_2_route.json",
        report: tmp_path / "logs" / STAGE_PATH / "6_report.json",
        sdc: tmp_path / "results" / STAGE_PATH / "6_final.sdc",
    }
    for case, place in places.items():
        place.parent.mkdir(parents=True, exist_ok=True)
        if case:
            shutil.copy(CASES / case, place)
    return tmp_path


# worst over the corners

def test_worst_slack_at_slow():
    slacks = read_corner_slacks(CASES / "corners_slow_worse.rpt")
    assert worst_slack(slacks, "setup") == pytest.approx(246.5794, abs=1e-9)
    assert worst_slack(slacks, "hold") == pytest.approx(0.0423, abs=1e-9)


def test_worst_slack_at_fast_keeps_its_sign():
    slacks = read_corner_slacks(CASES / "corners_fast_worse.rpt")
    assert worst_slack(slacks, "setup") == pytest.approx(-3.125, abs=1e-9)
    assert worst_slack(slacks, "hold") == pytest.approx(-0.0625, abs=1e-9)


# corner report faults

@pytest.mark.parametrize("case, message", [
    ("corners_garbled.rpt", "unparsed line"),
    ("corners_no_fast.rpt", "corners"),
    ("corners_unconstrained.rpt", "no constrained path"),
    ("no_such_report.rpt", "missing"),
])
def test_bad_corner_report_fails(case, message):
    with pytest.raises(FlowError, match=message):
        read_corner_slacks(CASES / case)


# route violations

def test_route_violations_after_the_last_iteration():
    assert read_route_violations(CASES / "route_three.json") == 3
    assert read_route_violations(CASES / "route_clean.json") == 0


@pytest.mark.parametrize("case, message", [
    ("route_garbled.json", "not JSON"),
    ("route_no_count.json", "no detailedroute__route__drc_errors"),
    ("no_such_route.json", "missing"),
])
def test_bad_route_metrics_fail(case, message):
    with pytest.raises(FlowError, match=message):
        read_route_violations(CASES / case)


# derate in the final constraints

def test_derates_found():
    check_derates(CASES / "final.sdc")


@pytest.mark.parametrize("case", ["final_no_derate.sdc", "final_late_10pct.sdc", "no_such.sdc"])
def test_missing_or_wrong_derate_fails(case):
    with pytest.raises(FlowError):
        check_derates(CASES / case)


# whole work area

def test_collect_gives_the_three_figures(tmp_path):
    figures = collect(work_area(tmp_path))
    assert figures == {
        "route_violations": 3,
        "setup_slack_ns": pytest.approx(246.5794, abs=1e-9),
        "hold_slack_ns": pytest.approx(0.0423, abs=1e-9),
    }


def test_corner_report_against_flow_metric_fails(tmp_path):
    with pytest.raises(FlowError, match="flow metric"):
        collect(work_area(tmp_path, corners="corners_fast_worse.rpt"))


def test_collect_without_corner_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        collect(work_area(tmp_path, corners=None))


def run_report_only(work_home):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "run_flow.py"), "--report-only", "--work-home", str(work_home)],
        capture_output=True, text=True,
    )


def test_script_prints_the_figures(tmp_path):
    done = run_report_only(work_area(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 246.5794",
        "hold_slack_ns = 0.0423",
    ]


def test_script_fails_on_a_garbled_report(tmp_path):
    done = run_report_only(work_area(tmp_path, corners="corners_garbled.rpt"))
    assert done.returncode != 0
    assert done.stdout == ""
