from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return run.read(CASES / name)


def test_drc_report_counts_each_violation():
    assert run.drc_violations(case("flow_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert run.drc_violations("") == 0


def test_violations_add_router_and_antenna_counts():
    assert run.violations(case("flow_drc.rpt"), case("flow_route.log")) == 5


def test_router_count_is_the_last_iteration():
    assert run.router_violations(case("flow_route.log")) == 3


def test_drc_report_and_router_log_must_agree():
    with pytest.raises(run.FlowError):
        run.violations("", case("flow_route.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(run.FlowError):
        run.drc_violations(case("flow_drc_garbled.rpt"))


def test_route_log_without_antenna_check_fails():
    log = case("flow_route.log").replace("ANT-0002] Found 2 net", "ANT-0002] Found net")
    with pytest.raises(run.FlowError):
        run.violations(case("flow_drc.rpt"), log)


def test_worst_slack_takes_setup_when_it_is_worse():
    assert run.worst_slack(case("flow_sta_setup_worst.txt")) == pytest.approx(-0.214)


def test_worst_slack_takes_hold_when_it_is_worse():
    assert run.worst_slack(case("flow_sta_hold_worst.txt")) == pytest.approx(-0.056)


def test_garbled_slack_fails():
    with pytest.raises(run.FlowError):
        run.worst_slack(case("flow_sta_garbled.txt"))


def test_unconstrained_slack_fails():
    text = case("flow_sta_hold_worst.txt").replace("0.4120", "1e30")
    with pytest.raises(run.FlowError):
        run.worst_slack(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(tmp_path / "5_route_drc.rpt")


def test_missing_figure_fails():
    text = case("flow_sta_setup_worst.txt").replace("min_slack_ns", "min_slack")
    with pytest.raises(run.FlowError):
        run.worst_slack(text)


def test_datasheet_figures():
    sheet = run.datasheet(case("flow_power.txt"))
    assert sheet["power_w"] == pytest.approx(2.145e-3)
    assert sheet["core_area_um2"] == pytest.approx(412000.0)
    assert sheet["cell_area_um2"] == pytest.approx(201300.5)
    assert sheet["cells"] == 15210


def test_cpu_seconds_add_user_and_system():
    assert run.cpu_seconds(case("flow_time.txt")) == pytest.approx(443.55)


def test_garbled_time_fails():
    with pytest.raises(run.FlowError):
        run.cpu_seconds("Command terminated by signal 9\n")
