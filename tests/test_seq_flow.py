"""Tests of the sequencer flow script's report reading."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import seq_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_slack_known_answer():
    text = case("timing_slow.log")
    assert seq_flow.worst_slack(text, "max") == pytest.approx(7.7082)
    assert seq_flow.worst_slack(text, "min") == pytest.approx(0.5051)


def test_negative_slack_keeps_its_sign():
    assert seq_flow.worst_slack(case("timing_fast_violating.log"), "min") == pytest.approx(-0.0412)


def test_antennas_known_answer():
    assert seq_flow.antenna_violations(case("timing_slow.log")) == (0, 0)
    assert seq_flow.antenna_violations(case("timing_fast_violating.log")) == (2, 3)


def test_garbled_timing_fails():
    text = case("timing_garbled.log")
    for kind in ("max", "min"):
        with pytest.raises(seq_flow.FlowError):
            seq_flow.worst_slack(text, kind)
    with pytest.raises(seq_flow.FlowError):
        seq_flow.antenna_violations(text)


def test_missing_report_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slack("", "max")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.leakage_watts("")


def test_route_count_known_answer():
    assert seq_flow.route_drc_errors(case("route_metrics.json")) == 4


def test_garbled_route_metrics_fail():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_drc_errors(case("route_metrics_garbled.json"))
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_drc_errors('{"detailedroute__route__wirelength": 6841}')


def test_worst_of_both_orders():
    slow_first = {"slow": 7.7082, "fast": -0.25}
    fast_first = {"fast": -0.25, "slow": 7.7082}
    assert seq_flow.worst(slow_first) == (-0.25, "fast")
    assert seq_flow.worst(fast_first) == (-0.25, "fast")
    assert seq_flow.worst({"fast": 0.5051, "slow": 0.1776}) == (0.1776, "slow")


def test_summary_adds_violations_and_takes_the_worst():
    figures = seq_flow.summary({"slow": 7.7082, "fast": 9.3203}, {"slow": 0.5051, "fast": -0.0412}, 4, 2)
    print(figures)
    assert figures["route_violations"] == 6
    assert figures["setup_slack_ns"] == "7.7082"
    assert figures["hold_slack_ns"] == "-0.0412"
    assert figures["hold_slack_slow_ns"] == "0.5051"


def test_leakage_known_answer():
    watts = seq_flow.leakage_watts(case("power.log"))
    assert watts == pytest.approx(3.381698e-06)
    assert watts / 1.95 * 1e6 == pytest.approx(1.7342, abs=1e-4)


def test_garbled_power_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.leakage_watts(case("power_garbled.log"))
