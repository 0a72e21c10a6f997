import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wires  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TOP = (CASES / "wires_top.spice").read_text()
BLOCKS = {"block_a": CASES / "wires_block_a.spice", "block_b": CASES / "wires_block_b.spice"}


def femto(loads):
    return {net: round(farads * 1e15, 6) for net, farads in loads.items()}


def test_top_level_wiring_is_the_macro_less_its_blocks():
    # mid: 6.5 + 1.5 + 0.5 in the macro, 2 + 0.5 in block_a and 1 in block_b
    loads = wires.wiring(TOP, CASES / "wires_macro.spice", BLOCKS)
    assert femto(loads) == {"in": 0.5, "mid": 5.0, "out": 2.5}


def test_blocks_in_either_order():
    swapped = {"block_b": BLOCKS["block_b"], "block_a": BLOCKS["block_a"]}
    assert femto(wires.wiring(TOP, CASES / "wires_macro.spice", swapped)) == {"in": 0.5, "mid": 5.0, "out": 2.5}


def test_missing_block_extraction_fails():
    with pytest.raises(wires.WiringError, match="no extraction of block_b"):
        wires.wiring(TOP, CASES / "wires_macro.spice", {"block_a": BLOCKS["block_a"]})


def test_net_missing_from_the_macro_fails():
    top = TOP.replace("Xsecond vdd vss mid out block_b", "Xsecond vdd vss mid far block_b")
    with pytest.raises(wires.WiringError, match="far is not in the macro"):
        wires.wiring(top, CASES / "wires_macro.spice", BLOCKS)


def test_garbled_extraction_fails():
    with pytest.raises(wires.WiringError, match="unreadable capacitor"):
        wires.wiring(TOP, CASES / "wires_macro_garbled.spice", BLOCKS)


def test_port_count_must_agree(tmp_path):
    short = tmp_path / "block_b.spice"
    short.write_text(BLOCKS["block_b"].read_text().replace(".subckt block_b vdd vss mid out", ".subckt block_b vdd vss mid"))
    with pytest.raises(wires.WiringError, match="3 ports extracted, 4 wired"):
        wires.wiring(TOP, CASES / "wires_macro.spice", {**BLOCKS, "block_b": short})


PHASE_TOP = """.subckt hinge_sense vdd vss in
Xgen vdd vss in p1 p1b p1e p1eb p2 p2b p2e p2eb block_a
.ends hinge_sense
"""
PHASE_LOADS = {net: ((k + 1) * 1e-15, "run") for k, net in enumerate(wires.PHASES)}


def test_wired_netlist_puts_each_load_before_the_end():
    text = wires.wired(PHASE_TOP, {"in": (0.5e-15, "a"), **PHASE_LOADS})
    lines = text.splitlines()
    end = lines.index(".ends hinge_sense")
    assert lines[end - 10:end] == ["* TOP-LEVEL WIRING", "Cwire_in in vss 0.50f $ a"] + \
        [f"Cwire_{net} {net} vss {k + 1}.00f $ run" for k, net in enumerate(wires.PHASES)]


def test_phase_wiring_holds_the_phase_lines_alone():
    lines = wires.wired(PHASE_TOP, {"in": (0.5e-15, "a"), **PHASE_LOADS}).splitlines()
    start = lines.index(".subckt hinge_sense_phase_wiring p1 p1b p1e p1eb p2 p2b p2e p2eb vss")
    assert lines[start + 1:] == [f"Cwire_{net} {net} vss {k + 1}.00f $ run" for k, net in enumerate(wires.PHASES)] + \
        [".ends hinge_sense_phase_wiring"]


def test_wired_netlist_needs_every_net():
    with pytest.raises(wires.WiringError, match=r"missing for \['in'\]"):
        wires.wired(PHASE_TOP, PHASE_LOADS)


def test_wired_netlist_needs_phase_lines():
    with pytest.raises(wires.WiringError, match="no phase lines"):
        wires.wired(TOP, {"in": (0.5e-15, "a"), "mid": (5e-15, "b"), "out": (2.5e-15, "c")})


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    wires.write_table({"mid": 5e-15, "out": 2.5e-15}, "run", path)
    table = wires.read_table(path)
    assert {net: (round(farads * 1e15, 6), source) for net, (farads, source) in table.items()} == \
        {"mid": (5.0, "run"), "out": (2.5, "run")}


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("net,capacitance_ff,source\nmid,five,run\n")
    with pytest.raises(wires.WiringError, match="unreadable row"):
        wires.read_table(path)
