"""Loaded view: the block netlists with the wiring that their layout adds on sense, vout and across C2.

Usage: build/venv/bin/python loaded/view.py OUT_FOLDER

circuit/{cell}.spice stay the LVS netlists, free of ideal parts. The loads below are the
couplings of 2 fF or more that touch sense (inn in hs_ota), vout or C2's plates, read from
Magic's extraction of the drawn blocks in build/signoff/hs_ota/netlists/hs_ota.spice and
build/signoff/hs_switches/netlists/hs_switches.spice (`signoff run signoff/hs_ota.toml` and
`signoff run signoff/hs_switches.toml`). Blocks that are not drawn are copied unchanged.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("hs_bias", "hs_ota", "hs_switches", "hs_phases")

# net, net, fF
LOADS = {
    "hs_switches": [
        ("sense", "bottom", 3.43),
        ("sense", "vss", 7.10),
        ("sense", "s1_drain", 3.06),
        ("sense", "vdd", 2.53),
        ("vout", "vr", 3.31),
        ("vout", "vss", 2.85),
        ("vout", "drive_x", 2.57),
    ],
    "hs_ota": [
        ("vout", "slow", 265.0),
        ("vout", "vss", 201.6),
        ("vout", "vdd", 106.9),
        ("vout", "stage1", 71.4),
        ("vout", "mirror", 15.3),
        ("vout", "zero", 14.9),
        ("vout", "sref_p", 11.5),
        ("vout", "tail", 8.16),
        ("vout", "sink_ref", 7.35),
        ("vout", "pdb", 6.81),
        ("vout", "pd", 5.88),
        ("vout", "nbias", 5.29),
        ("vout", "slow_switch", 5.07),
        ("vout", "ready", 4.73),
        ("vout", "p1b", 4.68),
        ("vout", "readyb", 3.40),
        ("inn", "vss", 9.66),
        ("inn", "mirror", 2.88),
        ("inn", "tail", 2.82),
    ],
}


def loaded(cell, text):
    loads = LOADS.get(cell, [])
    if not loads:
        return text
    end = text.rindex(f".ends {cell}")
    lines = ["* WIRE LOADS", "* drawn wiring read from the block's extraction; not in the LVS netlist"]
    lines += [f"Cwire_{a}_{b} {a} {b} {value:g}f" for a, b, value in loads]
    return text[:end] + "\n".join(lines) + "\n\n" + text[end:]


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = (ROOT / "circuit" / f"{cell}.spice").read_text()
        (out / f"{cell}.spice").write_text(loaded(cell, text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
