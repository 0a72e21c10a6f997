from pathlib import Path

import pytest

from crossings.run import Output, Run, complete, parse

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_figures_of_every_condition():
    output = parse(read("crossings_sim.txt"), "wake")
    assert list(output.figures) == ["ss_hot_1v98", "ss_hot_1v98 bias_ext=1"]
    assert output.figures["ss_hot_1v98"]["wake_us"] == "4.3904"
    assert output.figures["ss_hot_1v98 bias_ext=1"]["ready_error_early_pct"] == "0.0078534"
    assert [status for _, status in output.verdicts] == ["met", "met", "met"]
    assert not output.missed and not output.failures


def test_missed_rows_are_kept_verbatim():
    output = parse(read("crossings_missed.txt"), "settle")
    assert output.missed == [
        "row settling, missed on the schematic: 0.139405 % (at most 0.1) at ss_cold_rc_low",
        "row settling_2msps, missed on the schematic: 0.18124 % (at most 0.1) at ss_cold_rc_low clock_mhz=2",
    ]


def test_failed_run_is_no_figure():
    output = parse(read("crossings_failed.txt"), "settle")
    assert list(output.figures) == ["ss_hot_rc_low"]
    assert output.failures["ss_hot_rc_low clock_mhz=2"].startswith("ngspice: Error: measure error_pos_end failed")
    assert [line.split(",")[0] for line in output.unmeasured] == ["row settling_2msps"]


@pytest.mark.parametrize("name, bench", [("crossings_garbled.txt", "settle"), ("crossings_cut.txt", "wake")])
def test_garbled_output_raises(name, bench):
    with pytest.raises(ValueError):
        parse(read(name), bench)


def test_empty_output_raises():
    with pytest.raises(ValueError, match="no figure line"):
        parse("", "loop")


def settle_run(corner, normal, fast):
    output = Output(figures={corner: normal, f"{corner} clock_mhz=2": fast})
    return Run("settle", corner, 0, output)


def test_fewer_figures_under_other_conditions_pass():
    runs = [settle_run(corner, {"error_pct": "0.01", "memory_mv": "-0.02"}, {"error_pct": "0.02"})
            for corner in ("ss_cold_rc_low", "ff_cold_1v98")]
    complete(runs)
    assert not any(run.problems for run in runs)


def test_figure_missing_under_the_same_conditions_fails():
    runs = [settle_run("ss_cold_rc_low", {"error_pct": "0.01", "memory_mv": "-0.02"}, {"error_pct": "0.02"}),
            settle_run("ff_cold_1v98", {"error_pct": "0.01"}, {"error_pct": "0.02"})]
    complete(runs)
    assert runs[0].problems == []
    assert runs[1].problems == ["settle ff_cold_1v98: did not print memory_mv"]
