from pathlib import Path

import pytest

from flow import seqflow, stock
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


# THE BUILD'S FLOW RUN

SETTINGS_TEXT = """\
RESULTS_DIR: /flow/results
REPORTS_DIR: /flow/reports
LOG_DIR: /flow/logs
SLOW_LIB_FILES: /kit/ss.lib
FAST_LIB_FILES: /kit/ff.lib
"""


@pytest.fixture
def run_folder(monkeypatch, tmp_path):
    work = tmp_path / "flow"
    monkeypatch.setattr(stock, "WORK", work)
    monkeypatch.setattr(stock, "FINISHED", work / "finished")
    monkeypatch.setattr(stock, "SETTINGS_LOG", work / "settings.log")
    monkeypatch.setattr(seqflow, "CHECKS", work / "checks")
    return work


def finish(work, sources=None):
    work.mkdir(exist_ok=True)
    (work / "settings.log").write_text(SETTINGS_TEXT)
    (work / "finished").write_text(sources or stock.fingerprint())


def test_settings_of_a_finished_run(run_folder):
    finish(run_folder)
    settings = stock.finished_run()
    assert settings["RESULTS_DIR"] == "/flow/results"
    assert settings["FAST_LIB_FILES"] == "/kit/ff.lib"


def test_missing_run_raises(run_folder):
    with pytest.raises(RuntimeError, match="no flow run"):
        stock.finished_run()


def test_unfinished_run_raises(run_folder):
    run_folder.mkdir()
    (run_folder / "settings.log").write_text(SETTINGS_TEXT)
    with pytest.raises(RuntimeError, match="unfinished"):
        stock.finished_run()


def test_run_of_other_sources_raises(run_folder):
    sources = stock.fingerprint().replace(stock.fingerprint()[:8], "0" * 8, 1)
    finish(run_folder, sources)
    with pytest.raises(RuntimeError, match="older than rtl/hs_sequencer.sv"):
        stock.finished_run()


def test_garbled_settings_raise():
    with pytest.raises(RuntimeError, match="LOG_DIR"):
        stock.read_settings(SETTINGS_TEXT.replace("LOG_DIR: /flow/logs", "LOG_DIR:"))


def test_missing_results_fail_and_the_run_stays(run_folder, monkeypatch):
    finish(run_folder)
    results = run_folder / "results"
    results.mkdir()
    (results / "6_final.odb").write_text("")
    monkeypatch.setattr(stock, "read_settings",
                        lambda text: dict.fromkeys(stock.SETTINGS, str(results)))
    with pytest.raises(RuntimeError, match="6_final.gds"):
        seqflow.main()
    assert (results / "6_final.odb").is_file()
    assert (run_folder / "finished").is_file()


def test_unfinished_run_fails_and_stays(run_folder):
    log = run_folder / "flow.log"
    run_folder.mkdir()
    log.write_text("make finish\n")
    with pytest.raises(RuntimeError, match="unfinished"):
        seqflow.main()
    assert log.read_text() == "make finish\n"
