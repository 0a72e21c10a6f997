import pathlib

import gdstk

# SIZE TABLES
# model, W, L, fingers (segments of a resistor) and, where the leakage needs it, the length of
# the outer diffusions; W is the whole device, split into equal fingers
SWITCHES = {
    "XC2": ("cap_mim_m3_1", 9.72, 9.72, 1),
    "XMs1n": ("nfet_01v8_lvt", 14, 0.35, 2),
    "XMdummyn": ("nfet_01v8_lvt", 11.6, 0.35, 2),
    "XMdummyp": ("pfet_01v8", 11.7, 0.35, 2),
    "XMdelaynn": ("nfet_01v8", 0.5, 1, 1),
    "XMdelaynp": ("pfet_01v8", 1, 1, 1),
    "XMdelaypn": ("nfet_01v8", 0.5, 1, 1),
    "XMdelaypp": ("pfet_01v8", 1, 1, 1),
    "XMleakp": ("pfet_01v8", 16.5, 0.35, 2),
    "XMrefn": ("nfet_01v8_lvt", 1, 0.35, 1),
    "XMrefp": ("pfet_01v8_lvt", 2, 0.35, 1),
    "XMoutn": ("nfet_01v8_lvt", 2, 0.35, 1),
    "XMoutp": ("pfet_01v8_lvt", 4, 0.35, 1),
    "XMxvrn": ("nfet_01v8_lvt", 12, 0.35, 4),
    "XMxvrp": ("pfet_01v8_lvt", 48, 0.35, 12),
    "XMxvss": ("nfet_01v8", 5, 0.15, 2),
    "XMrvrn": ("nfet_01v8_lvt", 12, 0.35, 4),
    "XMrvrp": ("pfet_01v8_lvt", 48, 0.35, 12),
    "XMrvss": ("nfet_01v8", 5, 0.15, 2),
    "XRs1": ("res_high_po_0p35", 0.35, 0.6, 1),
}

OTA = {
    "XRfilter": ("res_high_po_0p35", 0.35, 50, 5),
    "XMfilter": ("nfet_01v8", 30, 20, 2),
    "XMsrefn": ("nfet_01v8", 20, 1, 2),
    "XMsrefd": ("pfet_01v8", 16, 2, 2),
    "XMsrefm": ("pfet_01v8", 16, 2, 2),
    "XMsinkref": ("nfet_01v8", 5, 1, 1),
    "XRsinkfilter": ("res_high_po_0p35", 0.35, 200, 17),
    "XMsinkfilter1": ("nfet_01v8", 30, 20, 2),
    "XMsinkfilter2": ("nfet_01v8", 30, 20, 2),
    "XMsinkfastn": ("nfet_01v8_lvt", 1, 0.35, 1),
    "XMsinkfastp": ("pfet_01v8_lvt", 1, 0.35, 1),
    "XMin1": ("nfet_01v8_lvt", 100, 1, 16),
    "XMin2": ("nfet_01v8_lvt", 100, 1, 16),
    "XMload1": ("pfet_01v8", 174, 1, 24),
    "XMload2": ("pfet_01v8", 174, 1, 24),
    "XMtail": ("nfet_01v8", 120, 1, 8),
    "XMtailcap": ("pfet_01v8", 30, 10, 4),
    "XMdrive": ("pfet_01v8", 900, 0.5, 90),
    "XMsink": ("nfet_01v8", 45, 1, 6),
    "XRnull1": ("res_high_po_0p35", 0.35, 0.6, 1),
    "XRnull2": ("res_high_po_0p35", 0.35, 0.6, 1),
    "XRnull3": ("res_high_po_0p35", 0.35, 0.6, 1),
    "XCmiller": ("cap_mim_m3_1", 29, 29, 1),
    "XMslown": ("nfet_01v8_lvt", 40, 0.35, 8),
    "XMslowp": ("pfet_01v8_lvt", 40, 0.35, 8),
    "XRslow1": ("res_high_po_0p35", 0.35, 1, 1),
    "XRslow2": ("res_high_po_0p35", 0.35, 1, 1),
    "XRslow3": ("res_high_po_0p35", 0.35, 1, 1),
    "XRslow4": ("res_high_po_0p35", 0.35, 1, 1),
    "XCslow1": ("cap_mim_m3_1", 58, 58, 1),
    "XCslow2": ("cap_mim_m3_1", 58, 58, 1),
    "XCslow3": ("cap_mim_m3_1", 58, 58, 1),
    "XCslow4": ("cap_mim_m3_1", 58, 58, 1),
    "XMpdn": ("nfet_01v8", 0.42, 0.15, 1),
    "XMpdp": ("pfet_01v8", 0.84, 0.15, 1),
    "XMoffload": ("pfet_01v8", 0.84, 0.15, 1),
    "XMoffdrive": ("pfet_01v8", 0.84, 0.15, 1),
    "XMreadyn": ("nfet_01v8", 0.42, 0.15, 1),
    "XMreadyp": ("pfet_01v8", 0.84, 0.15, 1),
    "XMoffout": ("nfet_01v8", 1, 0.15, 1),
}

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (89, 44)
M3PIN = (70, 16)

TRACK, SPINE, GAP = 0.6, 0.8, 1.0
SETBACK = 3.0  # contact column from the gates, where a filtered net meets another
MARGIN = 6.0  # of the vss plane beyond the fences of a filtered row
CLEAR = 8.0  # of plane between a filtered row's outer track and the tracks of the next row
WIDE = 0.29  # spacing of metal 2 to a sheet wider than 3 um
SEGMENT_PITCH = 1.35  # of resistor segments


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Largest centred array of square cuts inside the box."""
    pitch = size + space
    nx, ny = max(1, int((x1 - x0 + space) / pitch + 1e-6)), max(1, int((y1 - y0 + space) / pitch + 1e-6))
    sx, sy = snap((x0 + x1 - nx * pitch + space) / 2), snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def tap(cell, net, x0, y0, x1, y1, inset=0.0):
    """Tap strip with its li; returns the li box, where wires of the same net get a contact."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, PSDM if net == "vss" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    across = y1 - y0 < x1 - x0
    box = (x0 + 0.12 + inset * across, y0 + 0.12 + inset * (not across),
           x1 - 0.12 - inset * across, y1 - 0.12 - inset * (not across))
    cuts(cell, LICON, *box, 0.17, 0.17)
    grow = (0.08 * across, 0.08 * (not across))
    rect(cell, LI, box[0] - grow[0], box[1] - grow[1], box[2] + grow[0], box[3] + grow[1])
    return (net, box[0] - grow[0], box[1] - grow[1], box[2] + grow[0], box[3] + grow[1])


def segment(cell, cx, length):
    """One straight res_high_po segment centred at cx, with its contact heads."""
    rect(cell, POLY, cx - 0.175, 0, cx + 0.175, length + 4.16)
    rect(cell, POLYRES, cx - 0.175, 2.08, cx + 0.175, length + 2.08)
    for y in (0.08, length + 2.08):
        rect(cell, LICON, cx - 0.095, y, cx + 0.095, y + 2.0)
        rect(cell, LI, cx - 0.175, y - 0.08, cx + 0.175, y + 2.08)
        cuts(cell, MCON, cx - 0.085, y, cx + 0.085, y + 2.0, 0.17, 0.19)
        rect(cell, M1, cx - 0.13, y - 0.06, cx + 0.13, y + 2.06)


def implants(cell, x, end, length):
    """Resistor, implant and poly-cut layers over segments from x to end."""
    rect(cell, RPM, x - 0.635, -0.2, end + 0.635, length + 4.36)
    rect(cell, PSDM, x - 0.285, -0.11, end + 0.285, length + 4.27)
    rect(cell, NPC, x - 0.27, -0.095, end + 0.27, length + 4.255)


class Row:
    """Devices drawn at y = 0; gate wires leave upward, source, drain and tap wires downward."""

    def __init__(self, block, x):
        self.block, self.cell, self.x = block, gdstk.Cell("row"), x
        self.pins, self.taps, self.spans = [], [], []
        self.lift = 0.0  # empty height under the tracks below the row
        self.plane = False  # under a vss plane in metal 2, its filtered tracks in metal 1

    def fet(self, names, gates, columns, dummy=False):
        """One diffusion: a gate net for each finger and a net for each column between them."""
        name, *others = names.split()
        assert all(self.block.sizes[other] == self.block.sizes[name] for other in others)
        self.block.drawn.update([] if dummy else [name] + others)
        model, w, l, nf, *ends = self.block.sizes[name]
        wf, end = snap(w / nf), (ends or [0.29])[0]
        pmos = model.startswith("pfet")
        body = "vdd" if pmos else "vss"
        if self.spans and self.spans[-1] and self.spans[-1][3] != body:
            self.x += GAP  # wells and implants of the two runs apart
        grow = end - 0.29
        x = snap(self.x) + grow

        # COLUMN PLACES
        # A column that pairs a filtered net with another net across a gate stands back from the
        # gate: Magic extracts the fringe of its contacts to the gate as wiring capacitance.
        back = [self.block.apart(net, gates[max(i - 1, 0):i + 1]) for i, net in enumerate(columns)]
        lefts = [x]
        for i in range(len(gates)):
            lefts.append(snap(lefts[-1] + 0.29 + 2 * SETBACK * back[i] + l))
        width = lefts[-1] + 0.29 + 2 * SETBACK * back[-1] - x
        rect(self.cell, DIFF, x - grow, 0, x + width + grow, wf)
        rect(self.cell, PSDM if pmos else NSDM, x - grow - 0.125, -0.125, x + width + grow + 0.125, wf + 0.125)
        if model.endswith("lvt"):
            rect(self.cell, LVTN, x - grow - 0.18, -0.18, x + width + grow + 0.18, wf + 0.18)

        # SOURCE AND DRAIN
        # A column that stands back carries first metal only at its foot. A column of no net is the
        # inner node of a series stack and gets no contact.
        rows = max(1, int((wf - 0.12 + 0.17) / 0.34 + 1e-6))
        low = snap((wf - rows * 0.34 + 0.17) / 2)
        bottom, top = low - 0.08, low + rows * 0.34 - 0.09
        if top - bottom < 0.36:
            bottom, top = snap((bottom + top) / 2) - 0.18, snap((bottom + top) / 2) + 0.18
        for i, net in enumerate(columns):
            if net is None:
                continue
            cx = lefts[i] + 0.145 + SETBACK * back[i]
            reach = min(top, bottom + 0.9) if back[i] else top
            cuts(self.cell, LICON, cx - 0.085, low, cx + 0.085, low + rows * 0.34 - 0.17, 0.17, 0.17)
            rect(self.cell, LI, cx - 0.085, bottom, cx + 0.085, top)
            cuts(self.cell, MCON, cx - 0.085, bottom, cx + 0.085, reach, 0.17, 0.19)
            self.pins.append((net, cx, reach + 0.06, False))

        # GATES
        top = wf + 0.25
        starts = [lefts[i] + 0.29 + 2 * SETBACK * back[i] for i in range(len(gates))]
        for start in starts:
            rect(self.cell, POLY, start, -0.13, start + l, top)
        rect(self.cell, NPC, x, top - 0.01, x + width, top + 0.36)
        first = 0
        for i in range(1, len(gates) + 1):
            if i < len(gates) and gates[i] == gates[first]:
                continue
            x0, x1 = starts[first], starts[i - 1] + l
            if x1 - x0 < 0.33:
                x0, x1 = snap((x0 + x1) / 2) - 0.165, snap((x0 + x1) / 2) + 0.165
            rect(self.cell, POLY, x0, top, x1, top + 0.35)

            # contacts only over fingers, none over a column that stands back
            parts = [[first]]
            for k in range(first + 1, i):
                if back[k]:
                    parts.append([])
                parts[-1].append(k)
            # A filtered gate has poly contacts under its metal contacts only, since Magic counts each
            # cut under the plane as coupling to the plate above it, about 4 aF a cut.
            sparse = gates[first] in self.block.shielded
            for part in parts:
                p0, p1 = (x0, x1) if len(parts) == 1 else (starts[part[0]], starts[part[-1]] + l)
                if not sparse:
                    cuts(self.cell, LICON, p0 + 0.08, top + 0.09, p1 - 0.08, top + 0.26, 0.17, 0.17)
                rect(self.cell, LI, p0, top + 0.09, p1, top + 0.26)
                chunks = (len(part) + 3) // 4
                for k in range(chunks):
                    cx = snap(p0 + (p1 - p0) * (k + 0.5) / chunks)
                    rect(self.cell, MCON, cx - 0.085, top + 0.09, cx + 0.085, top + 0.26)
                    if sparse:
                        cuts(self.cell, LICON, cx - 0.26, top + 0.09, cx + 0.26, top + 0.26, 0.17, 0.17)
                    self.pins.append((gates[first], cx, top + 0.03, True))
            first = i

        if body not in columns:
            self.pins.append((body, x - grow - 0.35, -0.35, False))
        self.spans.append((x - grow - 0.6, x + width + grow, wf, body))
        self.x = x + width + grow + GAP

    def mos(self, name, nets):
        """A plain device from its SPICE terminals 'drain gate source'."""
        drain, gate, source = nets.split()
        nf = self.block.sizes[name][3]
        self.fet(name, [gate] * nf, [source if i % 2 == 0 else drain for i in range(nf + 1)])

    def dummy(self, name):
        body = "vdd" if self.block.sizes[name][0].startswith("pfet") else "vss"
        self.x += 0.6
        self.fet(name, [body], [body, body], dummy=True)

    def res(self, name, a, b):
        """Straight segments in series, joined by metal at alternate ends."""
        _, w, l, parts = self.block.sizes[name]
        length, x = snap(l / parts), snap(self.x + 0.5)
        self.block.drawn.add(name)
        for i in range(parts):
            cx = x + i * SEGMENT_PITCH
            segment(self.cell, cx, length)
            if i + 1 < parts:
                y = 0.1 if i % 2 else length + 3.5
                rect(self.cell, M1, cx, y, cx + SEGMENT_PITCH, y + 0.5)
        end = x + (parts - 1) * SEGMENT_PITCH
        implants(self.cell, x, end, length)
        self.pins.append((a, x, 0.1, False))
        self.pins.append((b, end, length + 4.06, True) if parts % 2 else (b, end, 0.1, False))
        self.x = end + 0.5 + GAP + 0.5
        self.spans.append(None)

    def finish(self):
        """Tap strips under each run of transistors of one body, and above it where a device is too tall
        for latch-up, and the n-well of a PMOS run."""
        runs = [[]]
        for span in self.spans:
            if not span or runs[-1] and runs[-1][-1][3] != span[3]:
                runs.append([])
            if span:
                runs[-1].append(span)
        for run in filter(None, runs):
            x0, x1, body = run[0][0], run[-1][1], run[0][3]
            high = max(s[2] for s in run)
            self.taps.append(tap(self.cell, body, x0, -0.71, x1, -0.3))
            if high > 10:
                self.taps.append(tap(self.cell, body, x0, high + 0.95, x1, high + 1.36))
                self.pins.append((body, x0 + 0.35, high + 0.85, True))
                high += 1.36
            if body == "vdd":
                rect(self.cell, NWELL, x0 - 0.18, -0.89, x1 + 0.18, high + 0.18)


class Block:
    def __init__(self, name, sizes, ports, quiet, columns, shielded="", calm="", edges=False):
        self.name, self.sizes, self.ports, self.quiet = name, sizes, ports.split(), quiet
        self.edges = edges  # supply spines from edge to edge, for straps that keep off the plates
        self.columns, self.shielded, self.calm = columns, set(shielded.split()), {"vdd", "vss", *calm.split()}
        self.cell, self.rows, self.stubs, self.taps = gdstk.Cell(name), [], [], []
        self.tracks, self.reach, self.risers, self.drawn = {}, {}, [], set()
        self.spines = {}  # x of a spine over the rows, for a net that no port or far row needs

    def row(self, x=0.0):
        self.rows.append(Row(self, x))
        return self.rows[-1]

    def apart(self, net, gates):
        """Whether a source or drain column of this net stands back from these gates."""
        return any(net != gate and {net, gate} & self.shielded and not {net, gate} & self.calm for gate in gates)

    def order(self, nets):
        """The quiet net nearest its row, a supply beside it, so that its wires stay short and no
        switching track runs next to it; listed from the row outward."""
        return sorted(set(nets), key=lambda net: (net != self.quiet, net not in ("vdd", "vss"), net))

    def channel(self, row, up):
        """Tracks on one side of a row, from the row outward, each with the x where it ends.

        A filtered net runs between two vss tracks: nearest the row where its pins lie left of those of
        every other net that is not calm, outermost where they lie right of them, so that no riser of
        such a net crosses it. Under a plane, where the filtered track is in metal 1, no riser but
        those of vss may cross it at all. Both sides of a row with a filtered net begin and end on vss."""
        ends = {}
        for net, x, _, side in row.pins:
            if side == up:
                x0, x1 = ends.get(net, (x, x))
                ends[net] = (min(x0, x), max(x1, x))
        nets = self.order(ends)
        loud = [ends[net] for net in nets if net not in self.shielded | self.calm]
        crossing = [ends[net] for net in nets if net not in self.shielded | ({"vss"} if row.plane else self.calm)]
        near, far = [], []
        for net in sorted(self.shielded & set(ends), key=lambda net: ends[net]):
            if all(ends[net][1] < x0 for x0, _ in crossing):
                near.append(net)
            else:
                assert all(ends[net][0] > x1 for _, x1 in loud), f"{self.name}: risers would cross {net}"
                far.append(net)

        names = []
        for net in near:
            names += ["vss", net]
        names += ["vss"] * bool(near)
        names += [net for net in nets if net not in self.shielded and not (near and net == "vss")]
        for net in far:
            names += ["vss", net]
        names += ["vss"] * bool(far)
        fenced = bool(names) and any(pin[0] in self.shielded for pin in row.pins)
        if fenced:
            names = ["vss"] + names + ["vss"]
        names = [net for i, net in enumerate(names) if not i or net != "vss" or names[i - 1] != "vss"]

        # shields run as far as the filtered net beside them, fences as far as the longest track
        reach = [ends[net][1] if net in ends and names.index(net) == i else 0.0 for i, net in enumerate(names)]
        for i, net in enumerate(names):
            for k in (i - 1, i + 1):
                if net == "vss" and 0 <= k < len(names) and names[k] in self.shielded:
                    reach[i] = max(reach[i], reach[k] + 0.6)
        if fenced:
            reach[0] = reach[-1] = max(reach)
        keys = [(row, up, net) + ((i,) if names.index(net) < i else ()) for i, net in enumerate(names)]
        return list(zip(keys, reach))

    def place(self):
        """Stacks the rows from the bottom: under each row the tracks of its sources and drains, over it
        those of its gates."""
        y, below = 0.0, []

        def lay(tracks):
            nonlocal y
            for key, reach in tracks:
                if key:
                    self.tracks[key], self.reach[key] = y + 0.3, reach
                y += TRACK

        for row in reversed(self.rows):
            row.finish()
            (_, low), (_, high) = row.cell.bounding_box()
            down = self.channel(row, False)[::-1]

            # two rows that face each other on vss share the track, unless both have risers on it
            touching = below and down and below[-1][0][2] == down[0][0][2] == "vss"
            if touching and (len(below[-1][0]) > 3 or len(down[0][0]) > 3):
                keep = below[-1][0] if len(down[0][0]) > 3 else down[0][0]
                below[-1], down = (keep, max(below[-1][1], down[0][1])), down[1:]
            lay(below + [(None, 0.0)] * bool(below and down and not touching))
            y += row.lift
            lay(down)
            row.y = snap(y + 0.6 - low)
            self.cell.add(*[p.copy().translate(0, row.y) for p in row.cell.polygons])
            self.taps += [(net, x0, y0 + row.y, x1, y1 + row.y) for net, x0, y0, x1, y1 in row.taps]
            y = row.y + high + 0.6
            below = self.channel(row, True)
        lay(below)
        self.height = y

    def ring(self, rows, x0, x1, margin=0.6):
        """Substrate guard ring around what the given rows hold between x0 and x1."""
        boxes = [(p.bounding_box(), r.y) for r in rows for p in r.cell.polygons]
        boxes = [(b[0][1] + y, b[1][1] + y) for b, y in boxes if b[0][0] > x0 and b[1][0] < x1]
        low = snap(min(b[0] for b in boxes) - margin - 0.41)
        high = snap(max(b[1] for b in boxes) + margin + 0.41)
        for y in (low, high - 0.41):
            self.taps.append(tap(self.cell, "vss", x0, y, x1, y + 0.41))
        for x in (x0, x1 - 0.41):
            tap(self.cell, "vss", x, low, x + 0.41, high, inset=0.5)

    def mim(self, names, top, bottom, x, y, low=True):
        """Capacitors in parallel side by side, plates joined, one pair of wires to the spines on the left;
        the wire of the bottom plate leaves at its lower or its upper corner."""
        _, w, l, _ = self.sizes[names[0]]
        assert all(self.sizes[name] == self.sizes[names[0]] for name in names)
        self.drawn.update(names)
        step, cell = w + 2.5, self.cell
        right = x + (len(names) - 1) * step + w
        rect(cell, M3, x - 1.86, y - 0.2, right + 0.2, y + l + 0.2)

        # TOP PLATES
        # Narrow metal-4 strips reach them: Magic counts metal 4 over a plate as wiring capacitance
        # to the bottom plate, about 5% of a fully covered one, on top of the model's own.
        strips = max(1, round(w / 12))
        for i in range(len(names)):
            cx = x + i * step
            rect(cell, CAPM, cx, y, cx + w, y + l)
            for k in range(strips):
                sx = snap(cx + 0.195 + k * (w - 1.39) / max(1, strips - 1))
                rect(cell, M4, sx, y + 0.195, sx + 1.0, y + l + 1.2)
                cuts(cell, VIA3, sx + 0.105, y + 0.3, sx + 0.895, y + l - 0.3, 0.2, 0.2)
        rect(cell, M4, x + 0.195, y + l + 0.6, right - 0.195, y + l + 1.2)

        # BOTTOM PLATE
        corner = y if low else y + l - 1.5
        rect(cell, M4, x - 1.64, corner, x - 1.16, corner + 1.5)
        cuts(cell, VIA3, x - 1.5, corner + 0.1, x - 1.3, corner + 1.4, 0.2, 0.2)
        self.stubs += [(top, x + 1.195, y + l + 0.6), (bottom, x - 1.16, corner + 0.1 + 0.7 * (not low))]

    def buried(self, key):
        """Whether a track runs in metal 1, under the plane of its row."""
        return key[0].plane and key[2] in self.shielded

    def wire(self):
        # RISERS
        cell = self.cell
        for row in self.rows:
            for net, x, y, up in row.pins:
                y += row.y
                key = (row, up, net)
                track = self.tracks[key]
                y0, y1 = (y, track + 0.16) if up else (track - 0.16, y)
                rect(cell, M1, x - 0.13, y0, x + 0.13, y1)
                if not self.buried(key):
                    rect(cell, VIA1, x - 0.075, track - 0.075, x + 0.075, track + 0.075)
                self.risers.append((net, x, y0, y1))
        for net, x, y0, y1 in self.risers:
            for tap_net, tx0, ty0, tx1, ty1 in self.taps:
                if net == tap_net and tx0 + 0.1 < x < tx1 - 0.1 and y0 < ty0 and ty1 < y1:
                    rect(cell, MCON, x - 0.085, ty0, x + 0.085, ty0 + 0.17)

        # SPINES ON THE LEFT, PORTS LABELLED ON THEM
        # Nets of rows far apart may share a column, and vss may take more than one.
        used = ({key[2] for key in self.tracks} | {stub[0] for stub in self.stubs}) - set(self.spines)
        inner = [column.split() for column in self.columns]
        named = {net for column in inner for net in column}
        outer = [net for net in self.ports if net not in named] + sorted(used - named - set(self.ports))
        columns = [[net for net in column if net in used] for column in inner + [[net] for net in outer]]
        columns = [column for column in columns if column]
        places = {}
        for k, column in enumerate(columns):
            for net in column:
                places.setdefault(net, []).append(-1.5 - k * SPINE)
        places.update({net: [x] for net, x in self.spines.items()})
        spans = {}
        for key, y in self.tracks.items():
            net = key[2]
            if self.buried(key):
                rect(cell, M1, min(places[net]) - 0.2, y - 0.15, self.reach[key] + 0.2, y + 0.15)
                for x in places[net]:
                    rect(cell, M2, x - 0.2, y - 0.15, x + 0.2, y + 0.15)
                    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            else:
                rect(cell, M2, min(places[net]) - 0.2, y - 0.15, self.reach[key] + 0.2, y + 0.15)
            for x in places[net]:
                rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            spans.setdefault(net, []).append(y)
        for name, x1, y in self.stubs:
            x = max(places[name])
            rect(cell, M4, x - 0.3, y, x1, y + 0.6)
            rect(cell, VIA3, x - 0.1, y + 0.2, x + 0.1, y + 0.4)
            spans.setdefault(name, []).extend([y, y + 0.6])
        self.planes(places)

        (_, bottom), (_, top) = cell.bounding_box()
        for net in ("vdd", "vss") if self.edges else ():
            spans[net] += [bottom + 0.45, top - 0.45]
        for k, column in enumerate(columns):
            x = -1.5 - k * SPINE
            ranges = sorted((min(spans[net]) - 0.45, max(spans[net]) + 0.45, net) for net in column)
            assert all(a[1] + 1.0 < b[0] for a, b in zip(ranges, ranges[1:])), f"{self.name}: spines overlap"
            for y0, y1, net in ranges:
                rect(cell, M3, x - 0.165, y0, x + 0.165, y1)
                if net in self.ports and x == places[net][0]:
                    rect(cell, M3PIN, x - 0.165, y1 - 0.9, x + 0.165, y1)
                    cell.add(gdstk.Label(net, (snap(x), snap(y1 - 0.45)), layer=M3PIN[0], texttype=M3PIN[1]))

        # SPINES OVER THE ROWS
        for net, x in self.spines.items():
            rect(cell, M3, x - 0.165, min(spans[net]) - 0.45, x + 0.165, max(spans[net]) + 0.45)

    def planes(self, places):
        """A vss sheet in metal 2 over each row so marked and MARGIN beyond it, around the tracks of
        other nets; the filtered tracks of the row run under it in metal 1."""
        (_, bottom), (right, top) = self.cell.bounding_box()
        sheet, holes = [], []
        for row in filter(lambda row: row.plane, self.rows):
            mine = {key: y for key, y in self.tracks.items() if key[0] is row}
            ys = [mine[(row, up, "vss")] for up in (False, True) if (row, up, "vss") in mine]
            ys += [y + d for key, y in mine.items() if self.buried(key) for d in (-0.6, 0.6)]
            y0, y1 = min(ys) - 0.15, max(ys) + 0.15
            for key in filter(self.buried, mine):
                y = mine[key]
                crossing = [r for r in self.risers if r[0] != key[2] and r[2] < y + 0.3 and r[3] > y - 0.3]
                assert all(r[1] > self.reach[key] + 0.5 for r in crossing), f"{self.name}: riser across {key[2]}"
            (_, _), (end, _) = row.cell.bounding_box()
            end = min(right, max([end] + [self.reach[key] for key in mine]) + MARGIN)
            sheet.append(gdstk.rectangle((max(places["vss"]) - 0.2, max(bottom, y0 - MARGIN)),
                                         (end, min(top, y1 + MARGIN))))
        for key, y in self.tracks.items():
            if key[2] != "vss" or self.buried(key):
                x0 = min(places[key[2]]) - 0.2 - WIDE
                x1 = (max(places[key[2]]) + 0.2 if self.buried(key) else self.reach[key] + 0.2) + WIDE
                holes.append(gdstk.rectangle((x0, y - 0.15 - WIDE), (x1, y + 0.15 + WIDE)))
        plane = gdstk.boolean(sheet, holes, "not")
        plane = gdstk.offset(gdstk.offset(plane, -0.1, join="miter"), 0.1, join="miter")
        for polygon in plane:
            polygon.layer, polygon.datatype = M2
            self.cell.add(polygon)

    def write(self, folder):
        assert self.drawn == set(self.sizes), f"{self.name}: drawn and listed devices differ"
        folder.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(self.cell)
        library.write_gds(folder / f"{self.name}.gds")


# HS_SWITCHES
def switches():
    ports = "vdd vss vr vref sense vout drive_x drive_r p1 p1e p1eb p2 p1b p2b p2e p2eb"
    block = Block("hs_switches", SWITCHES, ports, "sense", ["vdd", "sense", "vss"])
    row = block.row()
    row.mos("XMdummyp", "sense dummy_p sense")
    row.mos("XMleakp", "sense vdd sense")
    row.mos("XMdelaynp", "dummy_n p1e vdd")
    row.mos("XMdelaypp", "dummy_p p1eb vdd")
    row.mos("XMoutp", "vout p2b bottom")
    row.mos("XMrefp", "vref p1b bottom")
    row.mos("XMxvrp", "vr p1b drive_x")
    row.mos("XMrvrp", "vr p2eb drive_r")
    row = block.row()
    row.mos("XMs1n", "s1_drain p1e sense")
    row.mos("XMdummyn", "sense dummy_n sense")
    row.mos("XMdelaynn", "dummy_n p1e vss")
    row.mos("XMdelaypn", "dummy_p p1eb vss")
    row.mos("XMoutn", "vout p2 bottom")
    row.mos("XMrefn", "vref p1 bottom")
    row.mos("XMxvrn", "vr p1 drive_x")
    row.mos("XMxvss", "drive_x p2e vss")
    row.mos("XMrvrn", "vr p2e drive_r")
    row.mos("XMrvss", "drive_r p1 vss")
    row.res("XRs1", "vout", "s1_drain")
    block.place()
    # C2 over the drive switches, away from the wires of sense
    block.mim(["XC2"], "sense", "bottom", block.rows[0].x - GAP - 10.05, block.height - 10.1)
    block.wire()
    return block


# HS_OTA
def interleave(pattern, drains, gates, source):
    """Two-finger units that share the source, in the order the pattern gives."""
    columns = [source]
    for unit in pattern:
        columns += [drains[unit], source]
    return [gates[unit] for unit in pattern for _ in (0, 1)], columns


def centroid(units, flip=False):
    """ABBA order of two-finger units, as many of A as of B."""
    return ("BAAB" if flip else "ABBA") * (units // 2) + ("BA" if flip else "AB") * (units % 2)


def ota():
    ports = "vdd vss inp inn vout nbias pd p1 p1b ready"
    columns = ["vss", "inn nbias_quiet nbias_sink", "vss", "vdd"]
    block = Block("hs_ota", OTA, ports, "inn", columns, "nbias_quiet nbias_sink", "nbias sink_ref", edges=True)
    load_units, pair_units = OTA["XMload1"][3] // 2, OTA["XMin1"][3] // 4
    assert OTA["XMload1"][3] % 2 == 0 and OTA["XMin1"][3] % 4 == 0, "fingers of the matched devices"

    # MAIN ROWS, UNDER THE SLOW PLATES
    row = block.row()
    load = {"A": "mirror", "B": "stage1"}, {"A": "mirror", "B": "mirror"}
    row.fet("XMload1 XMload2", *interleave(centroid(load_units), *load, "vdd"))
    row.mos("XMdrive", "vout stage1 vdd")
    row = block.row()
    row.mos("XMtailcap", "vdd tail vdd")
    row.mos("XMslowp", "stage1 p1b slow_switch")
    row.mos("XMoffload", "mirror pdb vdd")
    row.mos("XMoffdrive", "stage1 pdb vdd")
    row.mos("XMpdp", "pdb pd vdd")
    row.mos("XMreadyp", "readyb ready vdd")
    row.mos("XMsrefd", "sref_p sref_p vdd")
    row.mos("XMsrefm", "sink_ref sref_p vdd")
    nmos = block.row()
    nmos.mos("XMslown", "stage1 p1 slow_switch")
    nmos.mos("XMoffout", "vout pd vss")
    nmos.mos("XMpdn", "pdb pd vss")
    nmos.mos("XMreadyn", "readyb ready vss")
    nmos.mos("XMsrefn", "sref_p nbias vss")
    nmos.mos("XMsinkref", "sink_ref sink_ref vss")
    for name in block.sizes:
        if name.startswith("XRnull"):
            nmos.res(name, "stage1", "zero")
    for name in block.sizes:
        if name.startswith("XRslow"):
            nmos.res(name, "slow_switch", "slow")

    # FILTERED BIASES
    # The tail's and the sink's gates are filtered nodes of high impedance. Each has rows of its own,
    # fenced with vss and under the plane, whose sheet of metal 2 keeps the plates off them. The bypass
    # of the sink filter sits between them, so that ready and readyb run beside neither. The row above
    # stands CLEAR off the tail's filtered track, since Magic's fringe reaches 8 um.
    quiet = block.row()
    quiet.res("XRfilter", "nbias", "nbias_quiet")
    quiet.mos("XMtail", "tail nbias_quiet vss")
    quiet.mos("XMfilter", "vss nbias_quiet vss")
    bypass = block.row()
    bypass.mos("XMsinkfastn", "sink_ref readyb nbias_sink")
    bypass.mos("XMsinkfastp", "sink_ref ready nbias_sink")
    sink = block.row()
    sink.res("XRsinkfilter", "sink_ref", "nbias_sink")
    sink.mos("XMsink", "vout nbias_sink vss")
    sink.mos("XMsinkfilter1", "vss nbias_sink vss")
    sink.mos("XMsinkfilter2", "vss nbias_sink vss")
    sink.lift = 6.6  # the Miller capacitor's wires, and its plates 7 um clear of the sink's gates
    quiet.plane = bypass.plane = sink.plane = True
    nmos.lift = CLEAR

    # INPUT PAIR, COMMON CENTROID IN TWO ROWS
    pair = {"A": "mirror", "B": "stage1"}, {"A": "inn", "B": "inp"}
    upper, lower = block.row(1.3), block.row(1.3)
    for row, flip in ((upper, False), (lower, True)):
        row.dummy("XMin1")
        row.fet("XMin1 XMin2", *interleave(centroid(pair_units, flip), *pair, "tail"))
        row.dummy("XMin1")
    block.place()
    block.ring([upper, lower], 0.0, lower.x - GAP + 1.3)

    # CAPACITORS OVER THE TRANSISTORS
    # The slow plates, two abreast, cover the rows from the sink's upward. The Miller capacitor sits
    # beside the input pair, its wires just above the pair's tracks, clear of inn.
    floor = block.tracks[(sink, False, "vss")] + 0.05
    slow = [name for name in block.sizes if name.startswith("XCslow")]
    for k in range(0, len(slow), 2):
        block.mim(slow[k:k + 2], "slow", "vout", 2.0, floor + k // 2 * (block.sizes[slow[0]][2] + 2.5))
    top = max(y for key, y in block.tracks.items() if key[0] is upper and key[1])
    block.mim(["XCmiller"], "zero", "vout", lower.x + 6.0, top + 2.8 - block.sizes["XCmiller"][2], low=False)
    block.wire()
    return block


if __name__ == "__main__":
    out = pathlib.Path(__file__).resolve().parent.parent / "build" / "layout"
    switches().write(out)
    ota().write(out)
