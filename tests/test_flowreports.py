"""Flow report reader tests"""

import json
from pathlib import Path

import pytest

from adctools import flowreports

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_known_count():
    print("two violations in the report, two in the log's last count")
    assert flowreports.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route_is_zero():
    assert flowreports.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(ValueError):
        flowreports.route_violations("", case("flow_route.log"))
    with pytest.raises(ValueError):
        flowreports.route_violations(case("flow_route_drc.rpt"),
                                     "[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        flowreports.route_violations("bbox = ( 1, 2 ) - ( 3, 4 )\n", case("flow_route.log"))
    with pytest.raises(ValueError):
        flowreports.route_violations("", "detailed_route ended\n")


def test_antenna_count_is_the_last_check():
    print("repair found 3 nets, the final check 1")
    assert flowreports.antenna_violations(case("flow_route.log")) == 1


def test_antenna_missing_fails():
    with pytest.raises(ValueError):
        flowreports.antenna_violations("[INFO ANT-0001] Found 1 pin violations.\n")


def test_drc_items_counted():
    assert flowreports.drc_violations(case("flow_drc.lyrdb")) == 3


def test_drc_empty_database_is_zero():
    text = case("flow_drc.lyrdb")
    start, end = text.index(" <items>"), text.index(" </items>")
    assert flowreports.drc_violations(text[:start] + " <items>\n" + text[end:]) == 0


def test_drc_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        flowreports.drc_violations(case("flow_drc_garbled.lyrdb"))
    with pytest.raises(ValueError):
        flowreports.drc_violations("<report-database><categories/></report-database>")
    with pytest.raises(ValueError):
        flowreports.drc_violations("")


def test_slack_keeps_its_sign():
    output = "setup_slack_ns = 98.5905\nhold_slack_ns = -0.2500\n"
    assert flowreports.slack(output, "setup_slack_ns") == pytest.approx(98.5905)
    assert flowreports.slack(output, "hold_slack_ns") == pytest.approx(-0.25)


@pytest.mark.parametrize("output", [
    "",
    "hold_slack_ns = 0.1\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n",
    "setup_slack_ns = abc\n",
    "setup_slack_ns = nan\n",
    "setup_slack_ns = 1e+30\n",
    "setup_slack_ns = -1e+30\n",
])
def test_slack_missing_garbled_or_unconstrained_fails(output):
    with pytest.raises(ValueError):
        flowreports.slack(output, "setup_slack_ns")


def test_least_slack_in_both_orders():
    print("hold at the fast corner is least")
    assert flowreports.least_slack({"slow": (5.0, 0.3), "fast": (4.0, 0.2)}) == 0.2
    assert flowreports.least_slack({"fast": (4.0, 0.2), "slow": (5.0, 0.3)}) == 0.2
    print("a negative setup slack is least")
    assert flowreports.least_slack({"slow": (-1.0, 0.3), "fast": (2.0, 0.1)}) == -1.0
    assert flowreports.least_slack({"fast": (2.0, 0.1), "slow": (-1.0, 0.3)}) == -1.0


def test_least_slack_needs_a_corner():
    with pytest.raises(ValueError):
        flowreports.least_slack({})


def test_final_metrics():
    metrics = {name: 0 for name in flowreports.FINAL_METRICS.values()}
    metrics["finish__design__instance__count__stdcell"] = 672
    metrics["finish__design__instance__area__stdcell"] = 5046.09
    metrics["finish__design__instance__count__class:fill_cell"] = 921
    size = flowreports.final_metrics(json.dumps(metrics))
    assert size["cells"] == 672
    assert size["fill"] == 921
    assert size["area_um2"] == pytest.approx(5046.09)


def test_final_metrics_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        flowreports.final_metrics(json.dumps({"finish__design__instance__count__stdcell": 672}))
    with pytest.raises(ValueError):
        flowreports.final_metrics("{\"finish__")
