import pytest

from conftest import CASES
from rtl import seqbench

STUBS = CASES / "seqbench"


def read(name):
    return (STUBS / name).read_text()


# PARSING

def test_counts_of_good_outputs():
    assert seqbench.parse(read("bench_good.txt"), "failures", "FAILURE at ") == 2
    assert seqbench.parse(read("bench_clean.txt"), "failures", "FAILURE at ") == 0
    assert seqbench.parse(read("reset_good.txt"), "unknown_outputs", "UNKNOWN at ") == 3


@pytest.mark.parametrize("name, figure, message", [
    ("bench_garbled.txt", "failures", "last line"),
    ("bench_miscount.txt", "failures", "2 lines begin"),
    ("bench_twice.txt", "failures", "more than once"),
    ("reset_negative.txt", "unknown_outputs", "last line"),
])
def test_garbled_output_raises(name, figure, message):
    with pytest.raises(ValueError, match=message):
        seqbench.parse(read(name), figure, "FAILURE at " if figure == "failures" else "UNKNOWN at ")


@pytest.mark.parametrize("text", [read("bench_cut.txt"), "", "\n\n"])
def test_missing_count_raises(text):
    with pytest.raises(ValueError):
        seqbench.parse(text, "failures", "FAILURE at ")


def test_count_of_the_other_bench_is_not_taken():
    with pytest.raises(ValueError, match="last line"):
        seqbench.parse(read("reset_good.txt"), "failures", "FAILURE at ")


# RUNNER
# Stub benches on an empty design, so that these tests need neither the kit nor the netlist.

def stub_benches(monkeypatch, tmp_path, failures="failures_tb", unknowns="unknowns_tb", netlist=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seqbench, "KIT_SOURCES", [])
    monkeypatch.setattr(seqbench, "DESIGNS", {"rtl": STUBS / "stub_design.v",
                                              "netlist": netlist or STUBS / "stub_design.v"})
    monkeypatch.setattr(seqbench, "BENCHES", [
        seqbench.Bench("bench", failures, (STUBS / f"{failures}.sv",), "failures", "FAILURE at "),
        seqbench.Bench("reset", unknowns, (STUBS / f"{unknowns}.sv",), "unknown_outputs", "UNKNOWN at "),
    ])


def test_figures_are_summed_over_rtl_and_netlist(monkeypatch, tmp_path, capsys):
    stub_benches(monkeypatch, tmp_path)
    assert seqbench.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "failures_rtl = 1", "failures_netlist = 1", "unknown_outputs_rtl = 0",
        "unknown_outputs_netlist = 0", "failures = 2", "unknown_outputs = 0"]


@pytest.mark.parametrize("bench, message", [
    ("broken_tb", "iverilog failed"),
    ("fatal_tb", "vvp failed"),
    ("cut_tb", "last line"),
])
def test_bench_that_cannot_run_prints_no_figure(monkeypatch, tmp_path, capsys, bench, message):
    stub_benches(monkeypatch, tmp_path, failures=bench)
    assert seqbench.main() != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert message in printed.err


def test_missing_netlist_prints_no_figure(monkeypatch, tmp_path, capsys):
    stub_benches(monkeypatch, tmp_path, netlist=tmp_path / "hs_sequencer.v")
    assert seqbench.main() != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "hs_sequencer.v" in printed.err
