import gdstk
import pytest

from rtl import build_sequencer as build

CELLS = {
    "sky130_fd_sc_hd__inv_1": (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], True),
    "sky130_fd_sc_hd__decap_3": (["VGND", "VNB", "VPB", "VPWR"], True),
}


def design(cells):
    ports = {"clk": [2], "pd": [3], "count": [4, 5, 6, 7], "phase_req": [8], "ready": [9]}
    return {"modules": {
        "hs_sequencer": {
            "ports": {name: {"bits": bits} for name, bits in ports.items()},
            "netnames": {"_06_": {"bits": [10]}, "remaining[0]": {"bits": [11]}},
            "cells": cells,
        },
        "sky130_fd_sc_hd__inv_1": {"ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}},
    }}


# SPICE

@pytest.mark.parametrize("text, name", [("_06_", "n06"), ("remaining[0]", "remaining_0"),
                                        ("0", "n0"), ("clknet_0_clk", "clknet_0_clk")])
def test_spice_names(text, name):
    assert build.spice_name(text) == name


def test_netlist_with_a_decap(tmp_path):
    target = tmp_path / "hs_sequencer.spice"
    build.write_spice(design({
        "_30_": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [4], "Y": [10]}},
        "input1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [10], "Y": [11]}},
        "DECAP_1": {"type": "sky130_fd_sc_hd__decap_3", "connections": {}},
    }), target, CELLS)
    assert target.read_text().splitlines()[1:] == [
        ".subckt hs_sequencer clk pd count0 count1 count2 count3 phase_req ready vdd vss",
        "XDECAP_1 vss vss vdd vdd sky130_fd_sc_hd__decap_3",
        "Xn30 count0 vss vss vdd vdd n06 sky130_fd_sc_hd__inv_1",
        "Xinput1 n06 vss vss vdd vdd remaining_0 sky130_fd_sc_hd__inv_1",
        ".ends hs_sequencer",
    ]


def test_cell_outside_the_kit_fails(tmp_path):
    with pytest.raises(SystemExit, match="not mapped"):
        build.write_spice(design({"x": {"type": "sky130_fd_sc_hd__fill_1", "connections": {}}}),
                          tmp_path / "out.spice", CELLS)


def test_open_input_fails(tmp_path):
    with pytest.raises(SystemExit, match="unconnected"):
        build.write_spice(design({"x": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [10]}}}),
                          tmp_path / "out.spice", CELLS)


# LAYOUT

def routed(tmp_path, names):
    library = gdstk.Library()
    top = library.new_cell("hs_sequencer")
    for index, name in enumerate(names):
        layer = 71 if name in ("VDD", "VSS") else 69
        top.add(gdstk.rectangle((index, 0), (index + 0.14, 0.5), layer=layer, datatype=16))
        top.add(gdstk.Label(name, (index + 0.07, 0.25), layer=layer, texttype=5))
    path = tmp_path / "6_final.gds"
    library.write_gds(str(path))
    return path


FLOW_PORTS = ["clk", "pd", "count[0]", "count[1]", "count[2]", "count[3]", "phase_req", "ready",
              "VDD", "VSS"]


def test_labels_take_the_port_names(tmp_path):
    target = tmp_path / "hs_sequencer.gds"
    build.write_layout(routed(tmp_path, FLOW_PORTS), target)
    top = gdstk.read_gds(str(target)).cells[0]
    assert sorted(label.text for label in top.labels) == sorted(build.PORTS)
    drawn = [polygon for polygon in top.polygons if polygon.datatype == 20]
    assert len(drawn) == len(FLOW_PORTS)


def test_missing_port_label_fails(tmp_path):
    with pytest.raises(SystemExit, match="count3"):
        build.write_layout(routed(tmp_path, FLOW_PORTS[:5] + FLOW_PORTS[6:]), tmp_path / "out.gds")


def test_unknown_label_fails(tmp_path):
    with pytest.raises(SystemExit, match="names no port"):
        build.write_layout(routed(tmp_path, FLOW_PORTS + ["count[4]"]), tmp_path / "out.gds")
