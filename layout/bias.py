import pathlib

from core import GAP, M1, M3, SEGMENT_PITCH, Block, implants, interleave, rect, segment, snap

# SIZE TABLE
# model, W, L and fingers, as in core.py
BIAS = {
    "XMpdp": ("pfet_01v8", 0.84, 0.5, 1),
    "XMpdn": ("nfet_01v8", 0.42, 0.5, 1),
    "XMextp": ("pfet_01v8", 0.84, 0.5, 1),
    "XMextn": ("nfet_01v8", 0.42, 0.5, 1),
    "XMp1": ("pfet_01v8_lvt", 14, 2, 2),
    "XMp2": ("pfet_01v8_lvt", 14, 2, 2),
    "XMn1": ("nfet_01v8", 5, 1, 1),
    "XMn2a": ("nfet_01v8", 5, 1, 1),
    "XMn2b": ("nfet_01v8", 5, 1, 1),
    "XMn2c": ("nfet_01v8", 5, 1, 1),
    "XMn2d": ("nfet_01v8", 5, 1, 1),
    "XRcore": ("res_high_po_0p35", 0.35, 6.25, 1),
    "XMoffp1": ("pfet_01v8", 0.42, 0.15, 1),
    "XMoffp2": ("pfet_01v8", 0.42, 0.15, 1),
    "XMoffn1": ("nfet_01v8", 0.42, 0.15, 1),
    "XMoffn2": ("nfet_01v8", 0.42, 0.15, 1),
    "XMsu1": ("pfet_01v8", 0.42, 8, 1),
    "XMsu2": ("pfet_01v8", 0.42, 8, 1),
    "XMsu3": ("pfet_01v8", 0.42, 8, 1),
    "XMsense": ("nfet_01v8", 1, 1, 1),
    "XMsoff1": ("nfet_01v8", 0.42, 0.15, 1),
    "XMsoff2": ("nfet_01v8", 0.42, 0.15, 1),
    "XMkick": ("nfet_01v8", 1, 0.5, 1),
    "XMibsw": ("nfet_01v8_lvt", 2, 0.5, 1),
    "XMibd": ("nfet_01v8", 5, 1, 1),
    "XMiboff": ("nfet_01v8", 0.42, 0.15, 1),
    "XMibm": ("nfet_01v8", 5, 1, 1),
    "XMibsel": ("nfet_01v8", 1, 0.15, 1),
    "XMextd": ("pfet_01v8_lvt", 14, 2, 2),
    "XMextoff1": ("pfet_01v8", 0.42, 0.15, 1),
    "XMextoff2": ("pfet_01v8", 0.42, 0.15, 1),
    "XMp3": ("pfet_01v8_lvt", 14, 2, 2),
    "XMexto": ("pfet_01v8_lvt", 14, 2, 2),
    "XMout": ("nfet_01v8", 5, 1, 1),
    "XMoutoff": ("nfet_01v8", 0.42, 0.15, 1),
}

def dummied(row, name, a, b):
    """One straight resistor segment between two dummy segments, whose ends are all on vss."""
    _, _, l, parts = row.block.sizes[name]
    assert parts == 1, f"{name}: one segment"
    length, x = snap(l), snap(row.x + 0.5)
    row.block.drawn.add(name)
    for i, (low, high) in enumerate((("vss", "vss"), (a, b), ("vss", "vss"))):
        cx = x + i * SEGMENT_PITCH
        segment(row.cell, cx, length)
        row.pins += [(low, cx, 0.1, False), (high, cx, length + 4.06, True)]
    end = x + 2 * SEGMENT_PITCH
    implants(row.cell, x, end, length)
    row.x = end + 0.5 + GAP + 0.5
    row.spans.append(None)


def local(row, *nets):
    """Columns of these nets reach nothing outside their diffusion, so they get first metal over
    their contacts and no track."""
    for pin in [pin for pin in row.pins if pin[0] in nets]:
        row.pins.remove(pin)
        rect(row.cell, M1, pin[1] - 0.13, 0.0, pin[1] + 0.13, pin[2])


def bias():
    ports = "vdd vss pd bias_ext ibias nbias"
    block = Block("hs_bias", BIAS, ports, "nbias", ["vss", "nbias", "vdd", "start", "pdb core_r"], edges=True)

    # MIRRORS, PMOS
    # Two-finger units, the diode XMp2 in the middle and each mirror's copies either side of it.
    row = block.row()
    units = {"1": "core_n", "2": "core_p", "3": "nbias", "d": "ext_p", "o": "nbias"}
    gates = {"1": "core_p", "2": "core_p", "3": "core_p", "d": "ext_p", "o": "ext_p"}
    row.dummy("XMp1")
    row.fet("XMp1 XMextd XMp2 XMexto XMp3", *interleave("1d2o3", units, gates, "vdd"))
    row.dummy("XMp1")

    # MIRRORS AND RESISTOR, NMOS
    # Whole 5 um fingers, as in the schematic and in the consumers of nbias, since two fingers of
    # 2.5 um raise the master current by 4% at tt. XMn1 sits between the units of XMn2.
    matched = block.row(1.3)
    matched.dummy("XMn1")
    matched.fet("XMibd XMibm", ["ext_n", "ext_n"], ["ext_n", "vss", "ext_x"])
    matched.fet("XMn2a XMn2b", ["core_n", "core_n"], ["core_r", "core_p", "core_r"])
    matched.mos("XMn1", "core_n core_n vss")
    matched.fet("XMn2c XMn2d", ["core_n", "core_n"], ["core_r", "core_p", "core_r"])
    matched.mos("XMout", "nbias nbias vss")
    matched.dummy("XMn1")
    dummied(matched, "XRcore", "core_r", "vss")

    # START-UP PULL-UP
    # The chain begins with start, on the left beside its spine, to keep that node's wiring short.
    # Each 15 fF on start adds about 50 ns of start-up, as the pull-up is weak.
    row = block.row()
    row.fet("XMsu3 XMsu2 XMsu1", ["core_n", "bias_ext", "pd"], ["start", "start_b", "start_a", "vdd"])
    local(row, "start_a", "start_b")

    # INVERTERS, SWITCHES AND START-UP
    row = block.row()
    row.fet("XMpdn XMextn", ["pd", "bias_ext"], ["pdb", "vss", "bias_extb"])
    row.fet("XMiboff XMoffn1 XMoffn2 XMsoff2 XMsoff1 XMoutoff", ["pd", "pd", "bias_ext", "bias_ext", "pd", "pd"],
            ["ext_n", "vss", "core_n", "vss", "start", "vss", "nbias"])
    row.mos("XMsense", "start core_n vss")
    row.mos("XMkick", "core_p start vss")
    row.mos("XMibsel", "ext_p bias_ext ext_x")
    row.mos("XMibsw", "ibias pdb ext_n")
    row.fet("XMpdp XMextp", ["pd", "bias_ext"], ["pdb", "vdd", "bias_extb"])
    row.fet("XMoffp1 XMextoff2", ["pdb", "pdb"], ["core_p", "vdd", "ext_p"])
    row.mos("XMoffp2", "core_p bias_extb vdd")
    row.mos("XMextoff1", "ext_p bias_ext vdd")

    block.place()

    # GUARD RING AROUND THE NMOS MIRRORS AND XRCORE
    block.ring([matched], 0.0, matched.x - GAP + 1.3)
    block.wire()

    # SUPPLY SPINES TO THE OUTLINE
    # Block.wire ends them at the outermost wires, and the spines of other nets reach past those.
    (_, bottom), (_, top) = block.cell.bounding_box()
    for label in block.cell.labels:
        if label.text in ("vdd", "vss"):
            rect(block.cell, M3, label.origin[0] - 0.165, bottom, label.origin[0] + 0.165, top)
    return block


if __name__ == "__main__":
    out = pathlib.Path(__file__).resolve().parent.parent / "build" / "layout"
    bias().write(out)
