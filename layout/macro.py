import pathlib
import sys

import gdstk

from core import M2, M3, M3PIN, M4, VIA2, VIA3, snap

ROOT = pathlib.Path(__file__).resolve().parent.parent
NAME = "hinge_sense"
PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
QUIET = ("sense", "vout")
ANALOG = ("ibias", "vr", "vref", "sense", "drive_x", "drive_r", "vout")

WIRE = 0.33  # as the blocks' spines
PAD = 0.4
PITCH = 0.8
RING, RING_SPACE = 2.0, 0.8
KEEP = 2.0  # from the inner ring to the blocks
CLEAR = 5.0  # of phase lines from sense and vout
SPACE = {M2: 0.14, M3: 0.3, M4: 0.3}
PIN_LENGTH = 2.0


def box_distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def bbox(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


class Placed:
    """A block's cell placed in the top cell, with its pins in the top cell's coordinates."""

    def __init__(self, macro, name, x, y, mirror=False):
        library = gdstk.read_gds(str(macro.folder / f"{name}.gds"))
        cells = {cell.name: cell for cell in library.cells}
        self.cell = cells[name]
        for cell in [self.cell] + list(self.cell.dependencies(True)):
            if cell.name not in macro.cells:
                macro.cells[cell.name] = cell
                macro.library.add(cell)
        # a mirror in x is a reflection about the x axis turned half a turn
        self.reference = gdstk.Reference(self.cell, (0, 0), rotation=3.141592653589793 if mirror else 0,
                                         x_reflection=mirror)
        (x0, y0), (x1, y1) = self.reference.bounding_box()
        self.reference.origin = (snap(x - x0), snap(y - y0))
        macro.top.add(self.reference)
        (x0, y0), (x1, y1) = self.reference.bounding_box()
        self.box = (x0, y0, x1, y1)
        self.name = name
        self.boxes = {}
        macro.blocks.append(self)

        # PINS
        # A label on a pin or label purpose names the shape of its drawing layer that holds it.
        self.pins = {}
        shapes = {}
        for label in self.reference.get_labels(depth=0):
            layer = (label.layer, 20)
            if label.texttype not in (5, 16) or layer not in (M2, M3, M4, (68, 20)):
                continue
            if layer not in shapes:
                shapes[layer] = self.reference.get_polygons(layer=layer[0], datatype=20, depth=0)
            hits = [bbox(p) for p in shapes[layer] if p.contain(label.origin)]
            assert hits, f"{name}: label {label.text} on no shape"
            union = (min(b[0] for b in hits), min(b[1] for b in hits), max(b[2] for b in hits), max(b[3] for b in hits))
            self.pins.setdefault(label.text, []).append((layer, union))

    def metal(self, layer):
        if layer not in self.boxes:
            self.boxes[layer] = [bbox(p) for p in self.reference.get_polygons(layer=layer[0], datatype=20)]
        return self.boxes[layer]

    def pin(self, net, layer=M3):
        found = [box for pin_layer, box in self.pins.get(net, []) if pin_layer == layer]
        assert len(found) == 1, f"{self.name}: {len(found)} pins {net} on {layer}"
        return found[0]


class Macro:
    def __init__(self, folder):
        self.folder = folder
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.top = gdstk.Cell(NAME)
        self.library.add(self.top)
        self.cells = {}
        self.shapes = []  # (net, layer, box) drawn in the top cell
        self.landings = []  # (net, layer, box) of the blocks' pins that wires of the top cell reach
        self.pins = []  # (net, layer, box) of the macro's pins
        self.blocks = []

    def place(self, name, x, y, mirror=False):
        return Placed(self, name, x, y, mirror)

    # DRAWING

    def rect(self, net, layer, x0, y0, x1, y1):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        self.shapes.append((net, layer, box))
        return box

    def via3(self, net, x, y):
        # pads wider than a wire, for the enclosure of two adjacent edges
        self.rect(net, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(net, M3, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect(net, M4, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def via2(self, net, x, y):
        self.rect(net, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(net, M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(net, M3, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)

    def route(self, net, points):
        """Vertical runs in metal 3 and horizontal ones in metal 4, a via at every bend. A run that
        ends on a block's spine of metal 3 joins it in its own layer or through a via."""
        points = [(snap(x), snap(y)) for x, y in points]
        half = WIRE / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            assert xa == xb or ya == yb, f"{net}: diagonal run"
            layer = M3 if xa == xb else M4
            self.rect(net, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        for k, (x, y) in enumerate(points):
            inner = 0 < k < len(points) - 1
            horizontal_end = not inner and len(points) > 1 and (
                points[1][1] == y if k == 0 else points[-2][1] == y)
            if inner or horizontal_end:
                self.via3(net, x, y)

    def land(self, block, pin, net=None, layer=M3):
        """A block's pin that a wire of the top cell reaches, as (x, y0, y1) for a spine."""
        box = block.pin(pin, layer)
        self.landings.append((net or pin, layer, box))
        return snap((box[0] + box[2]) / 2), box[1], box[3]

    def label(self, net, layer, pin_layer, box):
        self.rect(net, pin_layer, *box)
        self.top.add(gdstk.Label(net, (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)),
                                 layer=pin_layer[0], texttype=pin_layer[1]))
        self.pins.append((net, layer, box))

    # CHECKS

    def reached(self, net, layer, box):
        """Whether a block's shape overlaps a pin of this net that the top cell reaches, and so
        belongs to the net."""
        return any(n == net and l == layer and min(box[2], b[2]) - max(box[0], b[0]) > 0.001 and
                   min(box[3], b[3]) - max(box[1], b[1]) > 0.001 for n, l, b in self.landings)

    def blocked(self, net, layer, box):
        """Another net's metal, of the top cell or of a block, within spacing of this box."""
        for other, other_layer, other_box in self.shapes:
            if other_layer == layer and other != net and box_distance(box, other_box) < SPACE[layer]:
                return f"{other} at {other_box}"
        for block in self.blocks:
            for other_box in block.metal(layer):
                if box_distance(box, other_box) < SPACE[layer] and not self.reached(net, layer, other_box):
                    return f"{block.name} at {other_box}"
        return None

    def level(self, net, x0, x1, levels, width=WIRE):
        """The first of the given heights where a horizontal wire from x0 to x1, with the pads of its
        vias, is free."""
        half = max(width, PAD) / 2
        for y in levels:
            y = snap(y)
            if not self.blocked(net, M4, (min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)):
                return y
        raise AssertionError(f"{net}: no free height from {x0} to {x1}")

    def check(self):
        """Spacing of the top cell's wires to every other net's metal, the outline, and the phase
        lines' clearance from sense and vout."""
        for net, layer, box in self.shapes:
            if layer in SPACE:
                found = self.blocked(net, layer, box)
                assert not found, f"{net} on {layer} at {box} meets {found}"
        width, height = self.size
        for net, layer, box in self.shapes:
            assert box[0] >= 0 and box[1] >= 0 and box[2] <= width and box[3] <= height, \
                f"{net} on {layer} at {box} leaves the outline"
        quiet = [s for s in self.shapes if s[0] in QUIET and s[1] in SPACE]
        for net, layer, box in self.shapes:
            if net in PHASES and layer in SPACE:
                for other, _, other_box in quiet:
                    distance = box_distance(box, other_box)
                    assert distance >= CLEAR, f"{net} {distance:.2f} um from {other}"

    def write(self):
        self.library.write_gds(str(self.folder / f"{NAME}.gds"))
        self.folder.joinpath(f"{NAME}.lef").write_text(self.lef())

    def lef(self):
        """Abstract: size, pins in metal 3 at the edges, and the rest of the area obstructed."""
        width, height = self.size
        uses = {"vdd": "POWER", "vss": "GROUND"}
        directions = {"ready": "OUTPUT", "strobe": "OUTPUT", "vdd": "INOUT", "vss": "INOUT",
                      "sense": "INOUT", "drive_x": "OUTPUT", "drive_r": "OUTPUT", "vout": "OUTPUT"}
        lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 f"MACRO {NAME}", "  CLASS BLOCK ;", f"  FOREIGN {NAME} 0 0 ;", "  ORIGIN 0 0 ;",
                 f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
        for net in dict.fromkeys(net for net, _, _ in self.pins):
            use = uses.get(net, "ANALOG" if net in ANALOG else "SIGNAL")
            lines += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INPUT')} ;", f"    USE {use} ;",
                      "    PORT"]
            for _, layer, box in (pin for pin in self.pins if pin[0] == net):
                lines += ["      LAYER met3 ;", "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box)]
            lines += ["    END", f"  END {net}"]
        lines += ["  OBS"]
        for layer in ("li1", "met1", "met2", "met4"):
            lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
        lines += ["    LAYER met3 ;", f"      RECT 0.000 {PIN_LENGTH:.3f} {width:.3f} {height - PIN_LENGTH:.3f} ;",
                  "  END", f"END {NAME}", "", "END LIBRARY", ""]
        return "\n".join(lines)


# FLOORPLAN
# hs_switches sits under the OTA's input pair with its spines in line with the OTA's, so that sense,
# vref and vout run straight from one block into the other. The phase generator and the bias stand
# to the left, mirrored so that their spines face the inner channel, and the sequencer's routed
# die takes the upper left, far from sense. Analog pins leave at the bottom, digital ones at the
# top, all in metal 3.

INNER_TRACKS = 16
GAP = 2.0  # between blocks
STRAPS = 8.0  # height of a gap that holds a pair of supply straps
STRAP = 1.0  # width of a strap


def draw(folder):
    macro = Macro(folder)
    ring_out = PIN_LENGTH + 0.5
    ring_in = ring_out + RING + RING_SPACE
    inside = ring_in + RING + KEEP

    # BLOCK SIZES
    mirrored = {"hs_bias": True, "hs_phases": True, "hs_sequencer": False, "hs_ota": False,
                "hs_switches": False}
    sizes, offsets = {}, {}
    for name, mirror in mirrored.items():
        probe = Macro(folder).place(name, 0, 0, mirror)
        sizes[name] = (probe.box[2] - probe.box[0], probe.box[3] - probe.box[1])
        offsets[name] = -probe.reference.bounding_box()[0][0] + probe.reference.origin[0]

    # COLUMNS
    column = snap(inside + GAP)
    right = column + max(sizes[name][0] for name in ("hs_bias", "hs_phases", "hs_sequencer"))
    inner = snap(right + GAP)
    left_ota = snap(inner + INNER_TRACKS * PITCH + GAP)

    # PLACEMENT
    # The OTA's and the switches' origins share one x, where their spine columns line up.
    origin = left_ota + offsets["hs_ota"]
    switches = macro.place("hs_switches", origin - offsets["hs_switches"], inside)
    ota = macro.place("hs_ota", left_ota, switches.box[3] + GAP)
    phases = macro.place("hs_phases", right - sizes["hs_phases"][0], inside, mirror=True)
    bias = macro.place("hs_bias", right - sizes["hs_bias"][0], phases.box[3] + STRAPS, mirror=True)
    sequencer = macro.place("hs_sequencer", column, bias.box[3] + STRAPS)
    top = max(block.box[3] for block in macro.blocks)
    width = snap(ota.box[2] + KEEP + RING + RING_SPACE + RING + 0.5 + PIN_LENGTH)
    height = snap(top + KEEP + RING + RING_SPACE + RING + 0.5 + PIN_LENGTH)
    macro.size = (width, height)

    supplies(macro, ring_out, ring_in)
    straps(macro, switches, ota, phases, bias, sequencer, ring_out, ring_in)
    wire(macro, switches, ota, phases, bias, sequencer, inner)
    macro.check()
    return macro


def span(low, high, step=0.05):
    """Heights from low to high."""
    count = max(0, int((high - low) / step + 1e-6))
    return [snap(low + k * step) for k in range(count + 1)]


def along(spine):
    """Heights where a wire can meet a spine."""
    _, y0, y1 = spine
    return span(y0 + WIRE / 2, y1 - WIRE / 2)


def wire(macro, switches, ota, phases, bias, sequencer, inner):
    width, height = macro.size
    tracks = {}
    for k, net in enumerate(("ibias", "strobe", "phase_req", "bias_ext", "pd_inner", "ready", "nbias",
                             "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")):
        tracks[net] = snap(inner + PITCH / 2 + k * PITCH)
    assert max(tracks.values()) < ota.box[0] - GAP / 2

    # SENSE, VREF AND VOUT, STRAIGHT BETWEEN THE BLOCKS
    for net, ota_pin in (("sense", "inn"), ("vref", "inp"), ("vout", "vout")):
        x, _, low_top = macro.land(switches, net)
        x_ota, high_bottom, _ = macro.land(ota, ota_pin, net)
        assert x == x_ota, f"{net}: spines out of line"
        macro.route(net, [(x, low_top - WIRE), (x, high_bottom + WIRE)])

    # ANALOG PINS
    for net in ("sense", "vr", "vref", "vout", "drive_x", "drive_r"):
        x, bottom, _ = macro.land(switches, net)
        pin(macro, net, x, 0.0, bottom + WIRE)
    x, y0, y1 = macro.land(bias, "ibias")
    y = macro.level("ibias", x, tracks["ibias"], along((x, y0, y1)))
    macro.route("ibias", [(x, y), (tracks["ibias"], y)])
    pin(macro, "ibias", tracks["ibias"], 0.0, y)

    # PHASE LINES
    # Each runs from the generator to its own track, down or up it, and across to the switches
    # low on their spines, away from vout's run to the OTA; p1 and p1b go on up to the OTA.
    for net in PHASES:
        x_track = tracks[net]
        source = macro.land(phases, net)
        y_source = macro.level(net, source[0], x_track, along(source))
        macro.route(net, [(source[0], y_source), (x_track, y_source)])
        heights = [y_source]
        sinks = [(switches, net)] + ([(ota, net)] if net in ("p1", "p1b") else [])
        for block, pin_name in sinks:
            sink = macro.land(block, pin_name)
            y = macro.level(net, x_track, sink[0], along(sink))
            macro.route(net, [(x_track, y), (sink[0], y)])
            heights.append(y)
        macro.route(net, [(x_track, min(heights)), (x_track, max(heights))])

    # SEQUENCER AND ITS PINS
    # Its inputs are metal-2 pins on its upper edge, right under their own pins of the macro; its
    # outputs are metal-3 pins on its right edge, facing the inner channel.
    join = snap(height - (PIN_LENGTH + 0.5 + 2 * RING + RING_SPACE) - KEEP / 2)
    for net in ("clk", "pd", "count0", "count1", "count2", "count3"):
        x, _, _ = macro.land(sequencer, net, layer=M2)
        x0, y0, x1, y1 = sequencer.pin(net, M2)
        macro.rect(net, M2, x0, y0, x1, y1 + 0.8)
        macro.via2(net, x, y1 + 0.6)
        pin(macro, net, x, height, y1 + 0.6)
    macro.route("pd", [(macro.land(sequencer, "pd", layer=M2)[0], join), (tracks["pd_inner"], join)])
    for net in ("phase_req", "ready"):
        x, y0, y1 = macro.land(sequencer, net)
        y = snap((y0 + y1) / 2)
        macro.route(net, [(x, y), (tracks[net], y)])
        if net == "phase_req":
            reach(macro, net, tracks[net], y, phases)
        else:
            pin(macro, net, tracks[net], height, reach(macro, net, tracks[net], y, ota))

    # CONTROL AND BIAS
    reach(macro, "pd", tracks["pd_inner"], join, ota)
    reach(macro, "pd", tracks["pd_inner"], join, bias)
    low = reach(macro, "bias_ext", tracks["bias_ext"], height - WIRE / 2, bias)
    pin(macro, "bias_ext", tracks["bias_ext"], height, low)
    low = reach(macro, "strobe", tracks["strobe"], height - WIRE / 2, phases)
    pin(macro, "strobe", tracks["strobe"], height, low)
    x, y0, y1 = macro.land(bias, "nbias")
    y = macro.level("nbias", x, tracks["nbias"], along((x, y0, y1)))
    macro.route("nbias", [(x, y), (tracks["nbias"], y)])
    reach(macro, "nbias", tracks["nbias"], y, ota)


def straps(macro, switches, ota, phases, bias, sequencer, ring_out, ring_in):
    """Supply straps from the ring into every block; none crosses a capacitor's plates."""
    width, height = macro.size
    sides = {"vdd": ring_out + RING / 2, "vss": ring_in + RING / 2}

    # OTA FROM THE TOP, SWITCHES AND PHASES FROM THE BOTTOM
    for block, edge in ((ota, height), (switches, 0.0), (phases, 0.0)):
        for net in ("vdd", "vss"):
            x, y0, y1 = macro.land(block, net)
            side = edge - sides[net] if edge else sides[net]
            macro.route(net, [(x, side), (x, y1 - WIRE if edge else y0 + WIRE)])
            macro.rect(net, M3, x - WIRE / 2, side - RING / 2, x + WIRE / 2, side + RING / 2)
            cuts(macro, net, VIA3, x - 0.1, side - RING / 2 + 0.2, x + 0.1, side + RING / 2 - 0.2)

    # ACROSS THE LEFT COLUMN, UNDER AND OVER THE BIAS
    # Each pair of straps runs from the ring's left side to the OTA's supply spines, and meets the
    # spines of the bias and of the phase generator, carried into the gap.
    for below, above in ((phases, bias), (bias, sequencer)):
        for net in ("vdd", "vss"):
            x_ota = macro.land(ota, net)[0]
            start = sides[net] - RING / 2
            y = macro.level(net, start, x_ota, span(below.box[3] + KEEP / 2 + STRAP / 2,
                                                    below.box[3] + STRAPS - KEEP / 2 - STRAP / 2), STRAP)
            macro.rect(net, M4, start, y - STRAP / 2, x_ota + WIRE / 2, y + STRAP / 2)
            cuts(macro, net, VIA3, start + 0.2, y - STRAP / 2 + 0.2, start + RING - 0.2, y + STRAP / 2 - 0.2)
            cuts(macro, net, VIA3, x_ota - 0.1, y - STRAP / 2 + 0.2, x_ota + 0.1, y + STRAP / 2 - 0.2)
            macro.rect(net, M3, x_ota - WIRE / 2, y - STRAP / 2, x_ota + WIRE / 2, y + STRAP / 2)
            if above is sequencer:
                stripes(macro, sequencer, net, y)
            for block, upward in ((below, True), (above, False)):
                if block is sequencer:
                    continue
                x, y0, y1 = macro.land(block, net)
                macro.route(net, [(x, y1 - WIRE if upward else y0 + WIRE), (x, y + STRAP / 2 - WIRE / 2 if upward else y - STRAP / 2 + WIRE / 2)])
                cuts(macro, net, VIA3, x - 0.1, y - STRAP / 2 + 0.2, x + 0.1, y + STRAP / 2 - 0.2)

    # SUPPLY PINS, THE RING'S LEFT SIDES CARRIED TO BOTH EDGES
    for net, start in (("vdd", ring_out), ("vss", ring_in)):
        for edge in (0.0, height):
            y0, y1 = (0.0, start) if edge == 0.0 else (height - start, height)
            macro.rect(net, M3, start, y0, start + RING, y1)
            box = (start, 0.0, start + RING, PIN_LENGTH) if edge == 0.0 else \
                (start, height - PIN_LENGTH, start + RING, height)
            macro.label(net, M3, M3PIN, box)


def stripes(macro, block, net, y):
    """A routed block's supply stripes in metal 4, down to a strap at height y."""
    found = [box for layer, box in block.pins[net] if layer == M4]
    assert found, f"{block.name}: no {net} stripe in metal 4"
    for box in found:
        macro.landings.append((net, M4, box))
        x0, bottom, x1, _ = box
        macro.rect(net, M3, x0, y - STRAP / 2, x1, bottom + 1.2)
        cuts(macro, net, VIA3, x0 + 0.1, bottom + 0.1, x1 - 0.1, bottom + 1.1)
        cuts(macro, net, VIA3, x0 + 0.1, y - STRAP / 2 + 0.2, x1 - 0.1, y + STRAP / 2 - 0.2)


def reach(macro, net, x_track, y_track, block, pin_name=None):
    """From a track at the height given, along it and across to a block's spine; returns the
    lowest height that the track reaches."""
    sink = macro.land(block, pin_name or net, net)
    y = macro.level(net, x_track, sink[0], along(sink))
    macro.route(net, [(x_track, y), (sink[0], y)])
    macro.route(net, [(x_track, min(y, y_track)), (x_track, max(y, y_track))])
    return min(y, y_track)


def supplies(macro, ring_out, ring_in):
    """vdd outside, vss inside; the sides along the pins in metal 4, the others in metal 3."""
    width, height = macro.size
    for net, start in (("vdd", ring_out), ("vss", ring_in)):
        x0, y0, x1, y1 = start, start, width - start, height - start
        macro.rect(net, M4, x0, y0, x1, y0 + RING)
        macro.rect(net, M4, x0, y1 - RING, x1, y1)
        macro.rect(net, M3, x0, y0, x0 + RING, y1)
        macro.rect(net, M3, x1 - RING, y0, x1, y1)
        for cx, cy in ((x0, y0), (x1 - RING, y0), (x0, y1 - RING), (x1 - RING, y1 - RING)):
            cuts(macro, net, VIA3, cx + 0.2, cy + 0.2, cx + RING - 0.2, cy + RING - 0.2)


def pin(macro, net, x, edge, end):
    """A pin in metal 3 at the bottom or top edge, its wire run to the height given."""
    macro.route(net, [(x, edge + (WIRE / 2 if edge == 0 else -WIRE / 2)), (x, end)])
    y0, y1 = (0.0, PIN_LENGTH) if edge == 0 else (edge - PIN_LENGTH, edge)
    macro.label(net, M3, M3PIN, (x - WIRE / 2, y0, x + WIRE / 2, y1))


def cuts(macro, net, layer, x0, y0, x1, y1, size=0.2, space=0.2):
    pitch = size + space
    nx, ny = max(1, int((x1 - x0 + space) / pitch + 1e-6)), max(1, int((y1 - y0 + space) / pitch + 1e-6))
    sx, sy = snap((x0 + x1 - nx * pitch + space) / 2), snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            macro.rect(net, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout"
    macro = draw(folder)
    macro.write()
    print(f"{NAME}: {macro.size[0]:.2f} x {macro.size[1]:.2f} um")
