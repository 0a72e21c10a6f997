"""Loaded view: the block netlists with the wiring that their layout adds on sense, vout and across C2.

Usage: build/venv/bin/python loaded/view.py OUT_FOLDER

circuit/{cell}.spice stay the LVS netlists, free of ideal parts. The loads are the couplings of
2 fF or more that touch sense (inn in hs_ota), vout or C2's plates, read from Magic's extraction of
each drawn block in build/signoff/{cell}/netlists/{cell}.spice, which `signoff run
signoff/{cell}.toml` writes. hs_bias and hs_phases are copied without loads.
"""

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("hs_bias", "hs_ota", "hs_switches", "hs_phases")
WATCHED = {"hs_ota": ("inn", "vout"), "hs_switches": ("sense", "vout", "bottom")}
SMALLEST = 2e-15
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


class ExtractionError(Exception):
    pass


def extraction(cell):
    return ROOT / "build" / "signoff" / cell / "netlists" / f"{cell}.spice"


def value(text):
    if text[-1:].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def couplings(cell, path):
    """Capacitance between each pair of nets of the extracted subcircuit, in farads."""
    if not path.is_file():
        raise ExtractionError(f"{path} is missing; `signoff run signoff/{cell}.toml` writes it")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: {error}") from None
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    ends = [i for i, line in enumerate(lines) if line.split()[:2] == [".ends", cell]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ExtractionError(f"{path}: no single .subckt {cell} ... .ends {cell}")

    pairs = defaultdict(float)
    for number, line in enumerate(lines[starts[0] + 1:ends[0]], starts[0] + 2):
        if not line[:1].upper() == "C":
            continue
        fields = line.split("$")[0].split()
        try:
            if len(fields) != 4:
                raise ValueError
            farads = value(fields[3])
        except ValueError:
            raise ExtractionError(f"{path}:{number}: unreadable capacitor: {line.strip()}") from None
        if farads < 0:
            raise ExtractionError(f"{path}:{number}: negative capacitor: {line.strip()}")
        a, b = fields[1:3]
        if a != b:
            pairs[frozenset((a, b))] += farads
    return pairs


def loads(cell, pairs, nets):
    """Couplings of SMALLEST or more on the watched nets, the watched net first, largest first."""
    watched = WATCHED[cell]
    chosen = []
    for pair, farads in pairs.items():
        if farads < SMALLEST or not pair & set(watched):
            continue
        a = min(pair & set(watched), key=watched.index)
        (b,) = pair - {a}
        if b not in nets:
            raise ExtractionError(f"{cell}: {a} couples {farads * 1e15:.3g} fF to {b}, which the schematic lacks")
        chosen.append((a, b, farads))
    return sorted(chosen, key=lambda load: (watched.index(load[0]), -load[2], load[1]))


def nets(text):
    tokens = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            tokens.update(token for token in line.split("$")[0].split() if "=" not in token)
    return tokens


def loaded(cell, text, chosen):
    if not chosen:
        return text
    end = text.rindex(f".ends {cell}")
    lines = ["* WIRE LOADS", f"* drawn wiring of {SMALLEST * 1e15:g} fF or more, from {extraction(cell).relative_to(ROOT)}"]
    lines += [f"Cwire_{a}_{b} {a} {b} {farads * 1e15:.4g}f" for a, b, farads in chosen]
    return text[:end] + "\n".join(lines) + "\n\n" + text[end:]


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out = Path(argv[0])
    texts = {cell: (ROOT / "circuit" / f"{cell}.spice").read_text() for cell in CELLS}
    try:
        chosen = {cell: loads(cell, couplings(cell, extraction(cell)), nets(texts[cell])) for cell in WATCHED}
    except ExtractionError as error:
        print(f"loaded/view.py: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (out / f"{cell}.spice").write_text(loaded(cell, texts[cell], chosen.get(cell, [])))
        for a, b, farads in chosen.get(cell, []):
            print(f"{cell}: {a} to {b} {farads * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
