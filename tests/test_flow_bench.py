import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


def case(name):
    return (CASES / name).read_text()


# SLACK BY CORNER
def test_slack_known_answer():
    slacks = flow_bench.corner_slacks(case("flow_corner_slack.rpt"))
    assert flow_bench.worst_slack(slacks, "max") == pytest.approx(0.2001, abs=1e-4)
    assert flow_bench.worst_slack(slacks, "min") == pytest.approx(0.1796, abs=1e-4)


@pytest.mark.parametrize("name", ["flow_corner_slack_slow_first.rpt", "flow_corner_slack_fast_first.rpt"])
def test_worst_corner_in_either_order(name):
    slacks = flow_bench.corner_slacks(case(name))
    assert flow_bench.worst_slack(slacks, "max") == pytest.approx(-0.0312, abs=1e-4)
    assert flow_bench.worst_slack(slacks, "min") == pytest.approx(0.0850, abs=1e-4)


@pytest.mark.parametrize("name", ["flow_corner_slack_garbled.rpt", "flow_corner_slack_no_path.rpt"])
def test_unreadable_slack_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(case(name))


def test_missing_corner_fails():
    slacks = flow_bench.corner_slacks(case("flow_corner_slack_one_corner.rpt"))
    with pytest.raises(flow_bench.FlowError, match="fast"):
        flow_bench.worst_slack(slacks, "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="missing"):
        flow_bench.read(tmp_path / "6_corner_slack.rpt")


# ROUTE AND ANTENNAS
def test_route_violations_counted():
    log = case("flow_route_dirty.log")
    assert flow_bench.drc_violations(case("flow_route_drc.rpt"), log) == 3
    assert flow_bench.antenna_violations(log) == 2


def test_clean_route():
    log = case("flow_route_clean.log")
    assert flow_bench.drc_violations("", log) == 0
    assert flow_bench.antenna_violations(log) == 0


def test_report_disagreeing_with_log_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.drc_violations(case("flow_route_drc.rpt"), case("flow_route_clean.log"))


def test_log_without_counts_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.drc_violations("", "Design area 1107 um^2 29% utilization.\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# DERATES
def test_derates_found():
    flow_bench.check_derates(case("flow_route.sdc"))


def test_missing_derate_fails():
    text = case("flow_route.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(flow_bench.FlowError, match="late"):
        flow_bench.check_derates(text)
