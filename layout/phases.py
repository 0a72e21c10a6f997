import pathlib

from core import M1, Block, rect

# SIZE TABLE
# the schematic's devices, flattened; model, W, L, fingers
PHASES = {
    "Xrequest.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xrequest.XMp": ("pfet_01v8", 1, 0.25, 1),

    "Xgate1.XMna": ("nfet_01v8", 0.42, 0.25, 1),
    "Xgate1.XMnb": ("nfet_01v8", 0.42, 0.25, 1),
    "Xgate1.XMpa": ("pfet_01v8", 2, 0.25, 1),
    "Xgate1.XMpb": ("pfet_01v8", 2, 0.25, 1),
    "Xdelay1e.XMn": ("nfet_01v8", 0.42, 4, 1),
    "Xdelay1e.XMp": ("pfet_01v8", 0.84, 1, 1),
    "Xdelay1e.XMcapn": ("nfet_01v8", 2.2, 2, 1),
    "Xdelay1e.XMcapp": ("pfet_01v8", 2.2, 2, 1),
    "Xdelay1e.Xrestore.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xdelay1e.Xrestore.XMp": ("pfet_01v8", 1, 0.25, 1),
    "Xdelay1l.XMn": ("nfet_01v8", 0.42, 4, 1),
    "Xdelay1l.XMp": ("pfet_01v8", 0.84, 1, 1),
    "Xdelay1l.XMcapn": ("nfet_01v8", 1, 2, 1),
    "Xdelay1l.XMcapp": ("pfet_01v8", 1, 2, 1),
    "Xdelay1l.Xrestore.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xdelay1l.Xrestore.XMp": ("pfet_01v8", 1, 0.25, 1),
    "Xp1e_pre.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xp1e_pre.XMp": ("pfet_01v8", 1, 0.25, 1),
    "Xp1e_out.XMn": ("nfet_01v8", 1, 0.25, 1),
    "Xp1e_out.XMp": ("pfet_01v8", 2.5, 0.25, 1),
    "Xp1eb_out.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xp1eb_out.XMp": ("pfet_01v8", 1.05, 0.25, 1),
    "Xp1_pre.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xp1_pre.XMp": ("pfet_01v8", 1, 0.25, 1),
    "Xp1_out.XMn": ("nfet_01v8", 2, 0.25, 1),
    "Xp1_out.XMp": ("pfet_01v8", 5, 0.25, 2),
    "Xp1b_out.XMn": ("nfet_01v8", 4, 0.25, 2),
    "Xp1b_out.XMp": ("pfet_01v8", 10, 0.25, 4),

    "Xgate2.XMna": ("nfet_01v8", 0.42, 0.25, 1),
    "Xgate2.XMnb": ("nfet_01v8", 0.42, 0.25, 1),
    "Xgate2.XMpa": ("pfet_01v8", 2, 0.25, 1),
    "Xgate2.XMpb": ("pfet_01v8", 2, 0.25, 1),
    "Xdelay2e.XMn": ("nfet_01v8", 0.42, 4, 1),
    "Xdelay2e.XMp": ("pfet_01v8", 0.84, 1, 1),
    "Xdelay2e.XMcapn": ("nfet_01v8", 2.2, 2, 1),
    "Xdelay2e.XMcapp": ("pfet_01v8", 2.2, 2, 1),
    "Xdelay2e.Xrestore.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xdelay2e.Xrestore.XMp": ("pfet_01v8", 1, 0.25, 1),
    "Xdelay2l.XMn": ("nfet_01v8", 0.42, 4, 1),
    "Xdelay2l.XMp": ("pfet_01v8", 0.84, 1, 1),
    "Xdelay2l.XMcapn": ("nfet_01v8", 1, 2, 1),
    "Xdelay2l.XMcapp": ("pfet_01v8", 1, 2, 1),
    "Xdelay2l.Xrestore.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xdelay2l.Xrestore.XMp": ("pfet_01v8", 1, 0.25, 1),
    "Xp2e_pre.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xp2e_pre.XMp": ("pfet_01v8", 1, 0.25, 1),
    "Xp2e_out.XMn": ("nfet_01v8", 1, 0.25, 1),
    "Xp2e_out.XMp": ("pfet_01v8", 2.5, 0.25, 1),
    "Xp2eb_out.XMn": ("nfet_01v8", 3, 0.25, 1),
    "Xp2eb_out.XMp": ("pfet_01v8", 7.5, 0.25, 3),
    "Xp2_pre.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xp2_pre.XMp": ("pfet_01v8", 1, 0.25, 1),
    "Xp2_out.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xp2_out.XMp": ("pfet_01v8", 1.05, 0.25, 1),
    "Xp2b_out.XMn": ("nfet_01v8", 0.42, 0.25, 1),
    "Xp2b_out.XMp": ("pfet_01v8", 1.05, 0.25, 1),

    "Xstrobe_gate.XMna": ("nfet_01v8", 0.84, 0.25, 1),
    "Xstrobe_gate.XMnb": ("nfet_01v8", 0.84, 0.25, 1),
    "Xstrobe_gate.XMpa": ("pfet_01v8", 1, 0.25, 1),
    "Xstrobe_gate.XMpb": ("pfet_01v8", 1, 0.25, 1),
    "Xstrobe_out.XMn": ("nfet_01v8", 1, 0.25, 1),
    "Xstrobe_out.XMp": ("pfet_01v8", 2.5, 0.25, 1),
}

# SPINES ON THE LEFT
# Ports and the nets between rows far apart; a column holds nets whose rows lie apart, the
# outputs of one chain with those of the other.
COLUMNS = ["p1b strobe p2b", "p2", "p1", "p1e phase_req", "request_b p2e", "p1eb p2eb", "vss", "vdd"]


def chain(block, k, request, other, stops):
    """One phase's chain in a PMOS row over an NMOS row, each cell's two halves one above the other.
    A cell starts at the stop where the other chain drew it, or further right where this chain's
    cells before it are wider, so that both chains place their delay cells alike."""
    start, early, late = f"start{k}", f"early{k}", f"late{k}"
    slow_early, slow_late = f"slow{k}e", f"slow{k}l"
    pmos, nmos = block.row(), block.row()

    def delay(row, n, supply, cell, into, slow, out, after, inverted):
        row.mos(f"{cell}.XM{n}", f"{slow} {into} {supply}")
        row.mos(f"{cell}.XMcap{n}", f"{supply} {slow} {supply}")
        row.fet(f"{cell}.Xrestore.XM{n} {after}.XM{n}", [slow, out], [out, supply, inverted])

    cells = [
        lambda row, n, supply: row.fet(f"Xgate{k}.XM{n}a Xgate{k}.XM{n}b", [request, other],
                                       [start, "vss", start] if n == "n" else ["vdd", None, start]),
        lambda row, n, supply: delay(row, n, supply, f"Xdelay{k}e", start, slow_early, early,
                                     f"Xp{k}e_pre", early + "_b"),
        lambda row, n, supply: row.mos(f"Xp{k}e_out.XM{n}", f"p{k}e {early}_b {supply}"),
        lambda row, n, supply: row.mos(f"Xp{k}eb_out.XM{n}", f"p{k}eb {early} {supply}"),
        lambda row, n, supply: delay(row, n, supply, f"Xdelay{k}l", early, slow_late, late,
                                     f"Xp{k}_pre", late + "_b"),
        lambda row, n, supply: row.mos(f"Xp{k}_out.XM{n}", f"p{k} {late}_b {supply}"),
        lambda row, n, supply: row.mos(f"Xp{k}b_out.XM{n}", f"p{k}b {late} {supply}"),
    ]
    for i, draw in enumerate(cells):
        x = max(nmos.x, pmos.x, *stops[i:i + 1])
        stops[i:i + 1] = [x]
        nmos.x = pmos.x = x
        draw(nmos, "n", "vss")
        draw(pmos, "p", "vdd")

    # DELAY NODES
    # Each row joins its drain and gates of a delay node in first metal, and the node leaves the
    # row on the side facing the other row, so that its tracks and spine stay short.
    for slow in (slow_early, slow_late):
        strap(nmos, slow, up=True)
        strap(pmos, slow, up=False)
    return [start, early, late, slow_early, slow_late, early + "_b", late + "_b"]


def strap(row, net, up):
    """Joins a net's pins in one row by first metal at the height of its highest gate contact,
    and leaves one pin, up or down, for a track."""
    pins = [pin for pin in row.pins if pin[0] == net]
    level = max(y + 0.145 for _, _, y, gate in pins if gate)
    x0, x1 = min(pin[1] for pin in pins), max(pin[1] for pin in pins)
    for other, x, y, gate in row.pins:
        if other != net and x0 - 0.41 < x < x1 + 0.41:
            assert not gate and y < level - 0.27, f"{net}: strap across {other}"
    for _, x, y, gate in pins:
        rect(row.cell, M1, x - 0.13, y if gate else -0.1, x + 0.13, level + 0.15)
    rect(row.cell, M1, x0 - 0.13, level - 0.13, x1 + 0.13, level + 0.15)
    row.pins = [pin for pin in row.pins if pin[0] != net] + [next(pin for pin in pins if pin[3] == up)]


def spread(block, nets):
    """A spine over the rows for each net, at its leftmost pin, moved left past the spines of
    nets whose tracks lie at the same heights."""
    placed = []
    for net in sorted(nets, key=lambda net: -min(x for row in block.rows for pin, x, _, _ in row.pins if pin == net)):
        x = min(x for row in block.rows for pin, x, _, _ in row.pins if pin == net)
        ys = [y for key, y in block.tracks.items() if key[2] == net]
        low, high = min(ys) - 0.45, max(ys) + 0.45
        while any(abs(x - other) < 0.7 and low < top + 0.4 and bottom < high + 0.4 for other, bottom, top in placed):
            x -= 0.7
        placed.append((x, low, high))
        block.spines[net] = x


def phases():
    ports = "vdd vss phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe"
    block = Block("hs_phases", PHASES, ports, None, COLUMNS, edges=True)

    # PHASE 2 ON TOP, PHASE 1 BELOW, THE STROBE BETWEEN
    stops = []
    inner = chain(block, 2, "phase_req", "p1", stops)
    row = block.row()
    row.mos("Xrequest.XMn", "request_b phase_req vss")
    row.fet("Xstrobe_gate.XMna Xstrobe_gate.XMnb", ["p2", "request_b"], ["strobe_b", None, "vss"])
    row.mos("Xstrobe_out.XMn", "strobe strobe_b vss")
    row.mos("Xrequest.XMp", "request_b phase_req vdd")
    row.fet("Xstrobe_gate.XMpa Xstrobe_gate.XMpb", ["p2", "request_b"], ["strobe_b", "vdd", "strobe_b"])
    row.mos("Xstrobe_out.XMp", "strobe strobe_b vdd")
    inner += chain(block, 1, "request_b", "p2", stops)
    block.place()
    spread(block, inner + ["strobe_b"])
    block.wire()
    return block


if __name__ == "__main__":
    phases().write(pathlib.Path(__file__).resolve().parent.parent / "build" / "layout")
