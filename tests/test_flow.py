from pathlib import Path

import pytest

from pipquietclock import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# timing
def test_slacks_read():
    assert flow.sta_slacks(case("sta_slow.log")) == (1.5245, 0.4751)


def test_unconnected_dummy_loads_pass():
    missing, partial = flow.unannotated_drivers(case("sta_slow.log"))
    assert missing == [] and partial == 0


def test_unannotated_driver_fails():
    with pytest.raises(flow.FlowError, match="_43_/Y"):
        flow.sta_slacks(case("sta_unannotated.log"))


def test_partly_annotated_driver_fails():
    text = case("sta_slow.log").replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(flow.FlowError, match="partly annotated: 1"):
        flow.sta_slacks(text)


def test_annotation_list_shorter_than_count_fails():
    text = case("sta_slow.log").replace(" clkload1/Y\n", "", 1)
    with pytest.raises(flow.FlowError, match="counts 2 drivers but lists 1"):
        flow.sta_slacks(text)


def test_missing_annotation_report_fails():
    text = "\n".join(line for line in case("sta_slow.log").splitlines() if "unannotated" not in line)
    with pytest.raises(flow.FlowError, match="annotation"):
        flow.sta_slacks(text)


def test_missing_hold_slack_fails():
    text = case("sta_slow.log").replace("hold_slack 0.4751\n", "")
    with pytest.raises(flow.FlowError, match="no hold slack"):
        flow.sta_slacks(text)


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "1.2.3"])
def test_unbounded_slack_fails(value):
    # an unconstrained design reports an infinite slack, which must not pass as a figure
    text = case("sta_slow.log").replace("setup_slack 1.5245", f"setup_slack {value}")
    with pytest.raises(flow.FlowError, match="setup slack is not a number"):
        flow.sta_slacks(text)


def test_negative_slack_read():
    text = case("sta_slow.log").replace("hold_slack 0.4751", "hold_slack -0.0312")
    assert flow.sta_slacks(text) == (1.5245, -0.0312)


# routing
def test_route_violations_counted():
    assert flow.route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_clean_route_reads_zero():
    assert flow.route_violations("", case("route_clean.log")) == 0


def test_empty_report_against_violations_in_log_fails():
    with pytest.raises(flow.FlowError, match="lists 0 violations, its log states 2"):
        flow.route_violations("", case("route_two.log"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("", "Total wire length = 1532 um.\n")


# design size
def test_design_figures_read():
    assert flow.design_figures(case("metrics.json")) == (76, 3265.92)


def test_design_figures_missing_key_fails():
    text = case("metrics.json").replace('"finish__design__core__area"', '"finish__design__die__area"')
    with pytest.raises(flow.FlowError, match="core__area"):
        flow.design_figures(text)


def test_design_figures_bad_json_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.design_figures('{"finish__design__instance__count": 76,')
