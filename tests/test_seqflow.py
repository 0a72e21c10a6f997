from pathlib import Path

import pytest

from flow.seqflow import antenna_count, required, route_drc_count, worst_slack

CASES = Path(__file__).resolve().parent / "cases" / "seqflow"


def read(name):
    return (CASES / name).read_text()


# TIMING

@pytest.mark.parametrize("name, slack", [
    ("timing_max_first.log", 0.606),
    ("timing_min_first.log", 1.25),
    ("timing_negative.log", -0.412),
])
def test_worst_of_setup_and_hold(name, slack):
    assert worst_slack(read(name)) == pytest.approx(slack, abs=1e-9)


@pytest.mark.parametrize("name", ["timing_unconstrained.log", "timing_no_path.log", "timing_cut.log"])
def test_timing_that_cannot_be_read_raises(name):
    with pytest.raises(ValueError):
        worst_slack(read(name))


def test_empty_timing_log_raises():
    with pytest.raises(ValueError):
        worst_slack("")


# ROUTE DRC

def test_route_violations_are_counted():
    assert route_drc_count(read("route_drc_two.rpt"), read("route_two.log")) == 2


def test_empty_report_of_a_clean_route():
    assert route_drc_count("", read("route_clean.log")) == 0


def test_empty_report_against_violations_raises():
    with pytest.raises(ValueError):
        route_drc_count("", read("route_two.log"))


def test_report_against_clean_log_raises():
    with pytest.raises(ValueError):
        route_drc_count(read("route_drc_two.rpt"), read("route_clean.log"))


def test_garbled_route_report_raises():
    with pytest.raises(ValueError):
        route_drc_count(read("route_drc_garbled.rpt"), read("route_two.log"))


def test_route_log_without_count_raises():
    with pytest.raises(ValueError):
        route_drc_count("", "")


# ANTENNAS

def test_antenna_pins_are_counted():
    assert antenna_count(read("antenna_violations.log")) == 3
    assert antenna_count(read("antenna_clean.log")) == 0


def test_antenna_log_without_pin_count_raises():
    with pytest.raises(ValueError):
        antenna_count(read("antenna_cut.log"))


# REPORTS

def test_missing_report_raises(tmp_path):
    with pytest.raises(RuntimeError):
        required(tmp_path / "5_route_drc.rpt")
