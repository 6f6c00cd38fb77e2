import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402
from flow import FlowError, corner_slacks, derate_pct, read_file, route_violations, total_power_mw, worst_slacks  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
ROUTE_LOG = (CASES / "route.log").read_text()
FINISH = (CASES / "finish.rpt").read_text()
FINAL_SDC = (CASES / "final.sdc").read_text()
POWER = (CASES / "power.rpt").read_text()


def swap_corners(report):
    """The same report with the fast corner's block ahead of the slow one's in the section by corner."""
    head, section = report.rsplit("Corner: slow\n", 1)
    slow, fast = section.split("Corner: fast\n", 1)
    return head + "Corner: fast\n" + fast.rstrip("\n") + "\nCorner: slow\n" + slow


# routing

def test_violations_are_the_last_count():
    assert route_violations(ROUTE_LOG) == 3


def test_clean_routing_reads_zero():
    assert route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_log_without_a_count_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


# slack

def test_slack_by_corner_known_answer():
    slacks = corner_slacks(FINISH)
    assert slacks["slow"] == {"setup": pytest.approx(-0.412), "hold": pytest.approx(0.2747)}
    assert slacks["fast"] == {"setup": pytest.approx(1.8735), "hold": pytest.approx(0.0771)}


@pytest.mark.parametrize("report", [FINISH, swap_corners(FINISH)], ids=["slow_first", "fast_first"])
def test_worst_of_unequal_corners_in_both_orders(report):
    setup, hold = worst_slacks(report)
    assert setup == pytest.approx(-0.412)
    assert hold == pytest.approx(0.0771)


def test_negative_hold_stays_negative():
    report = FINISH.replace("worst slack min 0.0771", "worst slack min -0.0300")
    assert worst_slacks(report)[1] == pytest.approx(-0.03)


def test_flow_summary_line_is_not_taken_for_a_corner():
    # the flow's own worst slack line sits above the section and must not be read as a corner
    report = FINISH.replace("worst slack max -0.4120\n\n", "worst slack max -9.9\n\n", 1)
    assert worst_slacks(report)[0] == pytest.approx(-0.412)


@pytest.mark.parametrize("broken", [
    FINISH.split("finish worst slack by corner")[0],
    FINISH.replace("Corner: fast\nworst slack max 1.8735\nworst slack min 0.0771\n", ""),
    FINISH.replace("worst slack min 0.2747", "worst slack min nan"),
    FINISH.replace("worst slack min 0.2747", "worst slack min"),
    FINISH.replace("worst slack max 1.8735", "worst slack max 1.8735\nworst slack max 1.9"),
    FINISH + "Error: report_checks failed\n",
], ids=["no_section", "no_fast_corner", "nan", "empty_value", "twice", "trailing_error"])
def test_garbled_slack_fails(broken):
    with pytest.raises(FlowError):
        worst_slacks(broken)


# derate

def test_derate_read_back():
    assert derate_pct(FINAL_SDC) == pytest.approx(5)


def test_derate_takes_the_smaller_side():
    assert derate_pct(FINAL_SDC.replace("-late 1.0500", "-late 1.0200")) == pytest.approx(2)
    assert derate_pct(FINAL_SDC.replace("-early 0.9500", "-early 0.9700")) == pytest.approx(3)


@pytest.mark.parametrize("broken", [
    FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""),
    FINAL_SDC.replace("set_timing_derate -early 0.9500\n", ""),
    FINAL_SDC.replace("-late 1.0500", "-late -cell_delay 1.0500"),
    FINAL_SDC.replace("-early 0.9500", "-early"),
], ids=["no_late", "no_early", "cells_only", "no_value"])
def test_partial_derate_fails(broken):
    with pytest.raises(FlowError):
        derate_pct(broken)


# power

def test_power_in_mw():
    assert total_power_mw(POWER) == pytest.approx(43.1)


@pytest.mark.parametrize("broken", [POWER.replace("Total ", "Sum "), POWER + POWER, ""],
                         ids=["no_total", "two_totals", "empty"])
def test_garbled_power_fails(broken):
    with pytest.raises(FlowError):
        total_power_mw(broken)


# files

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_file(tmp_path / "6_finish.rpt")


def test_flow_threads_from_the_environment():
    assert flow.flow_threads({}) == flow.DEFAULT_THREADS
    assert flow.flow_threads({"FLOW_THREADS": "2"}) == 2
    for bad in ("0", "two", "-1", ""):
        with pytest.raises(flow.FlowError):
            flow.flow_threads({"FLOW_THREADS": bad})
