# Drawing primitives of the block layouts

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = None
top = None


def start(name):
    """Opens a new layout with one top cell. Every primitive below draws into it."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    return layout, top


def units(value):
    """Database units of a length in um, on the 5 nm grid."""
    return int(round(value * 200)) * 5


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    if purpose == "pin":
        datatype = 2
    elif purpose == "label":
        datatype = 25
    return layout.layer(number, datatype)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.Box(units(min(x1, x2)), units(min(y1, y2)),
                                          units(max(x1, x2)), units(max(y1, y2))))


# Via cuts with their metal pads, grown to the minimum metal areas
def via(level, x, y, columns=1, rows=1):
    """Via array from Metal(level) to Metal(level + 1), centred on x, y."""
    size, space = 0.19, 0.22
    if columns * rows > 3:
        space = 0.29
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0, y0 = x - width / 2, y - height / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * pitch, y0 + row * pitch
            box(VIAS[level - 1], cx, cy, cx + size, cy + size)
    for metal in (METALS[level - 1], METALS[level]):
        grow = 0.06 if metal == "Metal1" else 0.105
        pad_x = max(width / 2 + 0.05, width / 2 + grow if columns * rows == 1 else 0)
        pad_y = max(height / 2 + 0.05, height / 2 + grow if columns * rows == 1 else 0)
        box(metal, x - pad_x, y - pad_y, x + pad_x, y + pad_y)


def stack(low, high, x, y, columns=1, rows=1):
    for level in range(low, high):
        via(level, x, y, columns, rows)


def wire(name, x1, y1, x2, y2, width):
    """Straight wire of the given width between two points on one axis."""
    half = width / 2
    if x1 == x2:
        box(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)


def label(name, text, x, y, width=0.3):
    """Port label on a metal, with its pin shape."""
    half = width / 2
    top.shapes(layer(name, "pin")).insert(db.Box(units(x - half), units(y - half), units(x + half), units(y + half)))
    top.shapes(layer(name, "label")).insert(db.Text(text, db.Trans(units(x), units(y))))


def pcell(name, params, x, y, rotation=0, mirror=False, flip=False):
    """Places a kit PCell. A flipped cell is mirrored left to right within its own outline."""
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.Trans(rotation, mirror, units(x), units(y))
    if flip:
        outline = cell.bbox()
        trans = db.Trans(2, True, units(x) + outline.left + outline.right, units(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, name):
    """Merged boxes of one layer of a placed cell, in um, sorted left to right."""
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged().transformed(trans)
    boxes = [polygon.bbox() for polygon in region.each()]
    return sorted(([b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001] for b in boxes),
                  key=lambda b: (b[0], b[1]))


class Mos:
    """A kit transistor with its gate strap below and its drain bus and source rail above.

    Even contact strips are sources and odd strips drains, as the PCell draws them,
    and the other way round in a flipped device of one finger.
    The gate strap is a poly bar under the fingers with a Metal1 bar on its contacts.
    Drains rise to a Metal2 bus, sources to a Metal1 rail above it.
    """

    def __init__(self, kind, w, l, ng, x, y, dummy=False, flip=False):
        self.cell, self.trans = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y, flip=flip)
        self.finger = w / ng
        self.strips = [b for b in shapes_of(self.cell, self.trans, "Metal1")]
        self.gates = shapes_of(self.cell, self.trans, "GatPoly")
        self.x, self.y = x, y
        self.left, self.right = self.strips[0][0], self.strips[-1][2]
        active_top = y + self.finger

        # gate strap
        g1, g2 = self.gates[0][0], self.gates[-1][2]
        gate_bottom = y - 0.18
        count = max(1, int((g2 - g1 - 0.30) // 0.34) + 1)
        span = count * 0.16 + (count - 1) * 0.18
        cx0 = (g1 + g2) / 2 - span / 2
        bar = (min(g1, cx0 - 0.07), max(g2, cx0 + span + 0.07))
        box("GatPoly", bar[0], gate_bottom - 0.42, bar[1], gate_bottom)
        for index in range(count):
            cx = cx0 + index * 0.34
            box("Cont", cx, gate_bottom - 0.29, cx + 0.16, gate_bottom - 0.13)
        self.gate_y = gate_bottom - 0.21
        middle = (bar[0] + bar[1]) / 2
        self.gate_x = (min(cx0 - 0.05, middle - 0.2), max(cx0 + span + 0.05, middle + 0.2))
        box("Metal1", self.gate_x[0], gate_bottom - 0.34, self.gate_x[1], gate_bottom - 0.08)

        # drain bus and source rail
        self.drain_y = active_top + 0.345
        self.source_y = active_top + 0.86
        odd, even = self.strips[1::2], self.strips[0::2]
        drains = even if flip else odd
        sources = self.strips if dummy else (odd if flip else even)
        if not dummy:
            for strip in drains:
                box("Metal1", strip[0], active_top - 0.1, strip[2], self.drain_y)
                via(1, (strip[0] + strip[2]) / 2, self.drain_y)
            self.drain_x = ((drains[0][0] + drains[0][2]) / 2 - 0.2, (drains[-1][0] + drains[-1][2]) / 2 + 0.2)
            if self.drain_x[1] - self.drain_x[0] < 0.5:
                middle = sum(self.drain_x) / 2
                self.drain_x = (middle - 0.25, middle + 0.25)
            box("Metal2", self.drain_x[0], self.drain_y - 0.2, self.drain_x[1], self.drain_y + 0.2)
        for strip in sources:
            box("Metal1", strip[0], active_top - 0.1, strip[2], self.source_y)
        self.source_x = (self.strips[0][0], self.strips[-1][2])
        box("Metal1", self.source_x[0], self.source_y - 0.14, self.source_x[1], self.source_y + 0.14)

        # Tie a dummy's gate to its rail through its first strip
        if dummy:
            first = self.strips[0]
            box("Metal1", first[0], self.gate_y, first[2], y + 0.1)
            box("Metal1", min(first[0], self.gate_x[0]), gate_bottom - 0.34, self.gate_x[1], gate_bottom - 0.08)
        self.top = self.source_y + 0.14
        self.bottom = gate_bottom - 0.42


def contacts(x1, y1, x2, y2):
    """Contact array inside a box, 0.07 um in from its edges."""
    pitch = 0.36
    columns = max(1, int((x2 - x1 - 0.14 - 0.16) // pitch) + 1)
    rows = max(1, int((y2 - y1 - 0.14 - 0.16) // pitch) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + 0.16) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + 0.16) / 2
    for column in range(columns):
        for row in range(rows):
            box("Cont", x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + 0.16, y0 + row * pitch + 0.16)


def substrate_tap(x1, y1, x2, y2):
    """p+ tap to the substrate, with Metal1 over it."""
    box("Activ", x1, y1, x2, y2)
    box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(x1, y1, x2, y2)
    box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def well_tap(x1, y1, x2, y2):
    """n+ tap to the n-well, with Metal1 over it. The well itself is drawn apart."""
    box("Activ", x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)
    box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


class Resistor:
    """A kit rppd strip, upright or lying along x. Heads are the Metal1 pads at its ends."""

    def __init__(self, w, l, x, y, horizontal=False):
        """Places the strip with the lower left corner of its outline at x, y."""
        self.cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": "0"})
        turn = db.Trans(1 if horizontal else 0, False, 0, 0)
        outline = self.cell.bbox().transformed(turn)
        self.trans = db.Trans(1 if horizontal else 0, False, units(x) - outline.left, units(y) - outline.bottom)
        top.insert(db.CellInstArray(self.cell.cell_index(), self.trans))
        heads = shapes_of(self.cell, self.trans, "Metal1")
        if not horizontal:
            heads.sort(key=lambda b: b[1])
        self.heads = [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in heads]
        self.head_boxes = heads
        placed = self.cell.bbox().transformed(self.trans)
        self.box = (placed.left * 0.001, placed.bottom * 0.001, placed.right * 0.001, placed.top * 0.001)


def draw_ring(x1, y1, x2, y2):
    """Substrate tap ring around a block, 0.6 um wide."""
    substrate_tap(x1, y1, x2, y1 + 0.6)
    substrate_tap(x1, y2 - 0.6, x2, y2)
    for x in (x1, x2 - 0.6):
        substrate_tap(x, y1 + 0.7, x + 0.6, y2 - 0.7)

        # Bridge the corners without contacts, whose arrays would come too close there
        for y in (y1 + 0.55, y2 - 0.75):
            box("Activ", x, y, x + 0.6, y + 0.2)
            box("pSD", x - 0.03, y, x + 0.63, y + 0.2)
            box("Metal1", x + 0.02, y, x + 0.58, y + 0.2)


def bank(w, lefts, lengths, y):
    """Abutted rppd strips of width w, with pSD and EXTBlock filled across them."""
    strips = [Resistor(w, length, x, y) for x, length in zip(lefts, lengths)]

    # Fill pSD and EXTBlock across the bank, because the PCell narrows both at the heads
    # and abutted strips would leave 40 nm notches there.
    for index, strip in enumerate(strips):
        left = strip.box[0] + (0.02 if index == 0 else 0)
        right = strip.box[2] - (0.02 if index == len(strips) - 1 else 0)
        for name in ("pSD", "EXTBlock"):
            box(name, left, y, right, strip.box[3])
    return strips


def short_strip(strip):
    """Shorts a dummy strip across its heads on Metal2."""
    (x, bottom), (_, top_y) = strip.heads
    via(1, x, bottom)
    via(1, x, top_y)
    wire("Metal2", x, bottom, x, top_y, 0.3)


def mim(size, x, y, island):
    """Square MIM at x, y with its top plate brought out on TopMetal1 to a Metal5 island."""
    pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    x_island, y_island = island
    box("TopMetal1", x + size - 1.5, y_island - 0.82, x_island + 0.82, y_island + 0.82)
    pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                        "vt1_columns": 1, "vt1_rows": 1}, x_island, y_island)
