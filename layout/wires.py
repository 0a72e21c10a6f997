"""Wire loads of the top cell, for the benches.

Usage: build/venv/bin/python layout/wires.py table     (make wire-loads, after `signoff extract`)
       build/venv/bin/python layout/wires.py netlist   (make all)

circuit/hinge_sense.spice is the macro's LVS netlist and holds no ideal part. The benches take
build/hinge_sense_wired.spice instead: the same subcircuit with a capacitor to vss on each net that
the top cell wires, of the value in layout/top_wiring.csv. That table is written from the macro's
extraction: a net's capacitance in the flat macro, less what the blocks' own extractions hold on the
pins it joins, is the top cell's wiring and the blocks' coupling to it.
"""

import csv
import os
import sys
from collections import defaultdict
from pathlib import Path

from macro import PHASES

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from loaded.view import ExtractionError, couplings  # noqa: E402

TOP = ROOT / "circuit/hinge_sense.spice"
TABLE = ROOT / "layout/top_wiring.csv"
WIRED = ROOT / "build/hinge_sense_wired.spice"
MACRO = "hinge_sense"
PHASE_WIRING = "hinge_sense_phase_wiring"


class WiringError(Exception):
    pass


# NETLISTS

def logical_lines(text):
    """Lines with their continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports, and the element lines, of one subcircuit."""
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    ends = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".ends", name]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise WiringError(f"no single .subckt {name} ... .ends {name}")
    ports = [word for word in lines[starts[0]].split()[2:] if "=" not in word]
    return ports, lines[starts[0] + 1:ends[0]]


def instances(text, name):
    """Block instances of a subcircuit: instance name, its nets in order, and the block."""
    _, body = subcircuit(text, name)
    found = []
    for line in body:
        if line[0].upper() == "X":
            words = [word for word in line.split() if "=" not in word]
            found.append((words[0], words[1:-1], words[-1]))
    return found


def capacitances(cell, path):
    """Capacitance on each net of an extracted subcircuit, to ground and to every other net."""
    try:
        pairs = couplings(cell, path)
    except ExtractionError as error:
        raise WiringError(str(error)) from None
    total = defaultdict(float)
    for pair, farads in pairs.items():
        for net in pair:
            total[net] += farads
    return total


# TABLE

def extraction(cell):
    """Magic's extraction of a drawn cell, as `signoff extract` writes it."""
    return ROOT / "build/extracted" / f"{cell}.spice"


def top_nets(text):
    """Nets that the top cell wires: every net of the top subcircuit that reaches a block."""
    nets = []
    for _, pins, _ in instances(text, MACRO):
        nets += [net for net in pins if net not in nets and net not in ("vdd", "vss")]
    return nets


def wiring(top_text, macro_path, block_paths):
    """Top-level capacitance of each wired net, in farads: the macro's less its blocks' on the
    pins that the net joins."""
    macro = capacitances(MACRO, macro_path)
    blocks = {}
    for instance, pins, block in instances(top_text, MACRO):
        if block not in block_paths:
            raise WiringError(f"no extraction of {block}")
        try:
            ports, _ = subcircuit(block_paths[block].read_text(), block)
        except OSError as error:
            raise WiringError(f"{block}: {error}") from None
        if len(ports) != len(pins):
            raise WiringError(f"{block}: {len(ports)} ports extracted, {len(pins)} wired")
        blocks[instance] = (dict(zip(ports, pins)), capacitances(block, block_paths[block]))
    loads = {}
    for net in top_nets(top_text):
        if net not in macro:
            raise WiringError(f"net {net} is not in the macro's extraction")
        inside = sum(caps.get(port, 0.0) for ports, caps in blocks.values()
                     for port, pin in ports.items() if pin == net)
        loads[net] = macro[net] - inside
    return loads


def read_table(path=TABLE):
    try:
        rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise WiringError(f"{path}: {error}") from None
    loads = {}
    for row in csv.DictReader(rows):
        try:
            loads[row["net"]] = (float(row["capacitance_ff"]) * 1e-15, row["source"])
        except (KeyError, TypeError, ValueError):
            raise WiringError(f"{path}: unreadable row {row}") from None
    return loads


def write_table(loads, source, path=TABLE):
    lines = ["# Generated by `make wire-loads` (layout/wires.py table); do not edit",
             "net,capacitance_ff,source"]
    lines += [f"{net},{farads * 1e15:.2f},{source}" for net, farads in loads.items()]
    path.write_text("\n".join(lines) + "\n")


# WIRED NETLIST

def wired(top_text, loads):
    """The top subcircuit with a capacitor to vss on each wired net, includes made relative to build/."""
    nets = top_nets(top_text)
    missing = [net for net in nets if net not in loads]
    extra = [net for net in loads if net not in nets]
    if missing or extra:
        raise WiringError(f"wire loads missing for {missing}, given for nets not wired {extra}")
    if not set(PHASES) <= set(nets):
        raise WiringError("the top level wires no phase lines")
    out = ["* Generated by layout/wires.py from circuit/hinge_sense.spice and layout/top_wiring.csv; do not edit"]
    for line in top_text.splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            target = os.path.relpath(TOP.parent / words[1], WIRED.parent)
            line = f".include {target}"
        if words[:2] == [".ends", MACRO]:
            out.append("* TOP-LEVEL WIRING")
            for net in nets:
                farads, source = loads[net]
                out.append(f"Cwire_{net} {net} vss {farads * 1e15:.2f}f $ {source}")
        out.append(line)

    # phase lines alone, for the benches that drive the core from hs_phases without the top level
    out += ["", f".subckt {PHASE_WIRING} {' '.join(PHASES)} vss"]
    out += [f"Cwire_{net} {net} vss {loads[net][0] * 1e15:.2f}f $ {loads[net][1]}" for net in PHASES]
    out += [f".ends {PHASE_WIRING}"]
    return "\n".join(out) + "\n"


def main(mode):
    if mode == "netlist":
        WIRED.parent.mkdir(exist_ok=True)
        WIRED.write_text(wired(TOP.read_text(), read_table()))
    elif mode == "table":
        blocks = {block: extraction(block) for _, _, block in instances(TOP.read_text(), MACRO)}
        loads = wiring(TOP.read_text(), extraction(MACRO), blocks)
        write_table(loads, "macro's extraction less its blocks'")
    else:
        raise WiringError(f"unknown mode {mode!r}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "")
    except WiringError as error:
        sys.exit(f"wires: {error}")
