# ----------------------------------------------------------------------------
# draw.py   Kit PCells, wires and vias shared by the block scripts
# ----------------------------------------------------------------------------
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

LENGTH = 0.13

# ============================================================================
# Layout and layers
# ============================================================================
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = None

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
TEXT = {level: layout.layer(number, 25) for level, number in
        ((1, 8), (2, 10), (3, 30), (4, 50))}


def begin(name):
    """Creates the top cell that every later shape goes into."""
    global top
    top = layout.create_cell(name)
    return top


def finish(path):
    top.flatten(True)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(level, x, y, net):
    top.shapes(TEXT[level]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# ============================================================================
# Wires and vias
# ============================================================================
PAD = 0.19     # half side of a via landing, 0.38 um clears every metal's area rule


def stack(x, y, low, high):
    for level in range(low, high + 1):
        rect(f"m{level}", x - PAD, y - PAD, x + PAD, y + PAD)
    for level in range(low, high):
        rect(f"v{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(level, x1, y1, x2, y2, width=0.3):
    assert x1 == x2 or y1 == y2, "wires are straight"
    half = width / 2
    rect(f"m{level}", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def path(level, *points, width=0.3):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(level, x1, y1, x2, y2, width)


def riser(x, y, low, track, landing):
    """Stack from Metal low to Metal3, run up or down to the track, land on it."""
    stack(x, y, low, 3)
    wire(3, x, y, x, track)
    stack(x, track, *landing)


# ============================================================================
# Kit cells
# ============================================================================
def place(cell, anchor, x, y, flip=False, mirror=False):
    """Places cell so that the lower left of anchor (cell coordinates) lands on x, y."""
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
            (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip, mirror)]
    turn = db.DTrans(code)
    moved = turn * anchor
    trans = db.DTrans(db.DVector(x - moved.left, y - moved.bottom)) * turn
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def local_boxes(cell, name):
    boxes = {s.dbox for s in cell.shapes(layer[name]).each() if not s.is_text()}
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


class Mos:
    """One MOS PCell with its gate bar (top in cell coordinates), its source strips
    joined at the bottom on Metal1 and its drain strips joined on Metal2.

    spec is (kind, finger width, fingers) or (kind, finger width, fingers, length).
    """

    def __init__(self, spec, x, y, flip=False, mirror=False, drain_at=None):
        kind, finger, fingers = spec[:3]
        length = spec[3] if len(spec) > 3 else LENGTH
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": finger * fingers * 1e-6,
                                                          "l": length * 1e-6, "ng": fingers})
        activ = max(local_boxes(self.cell, "activ"), key=lambda b: b.area())
        self.trans = place(self.cell, activ, x, y, flip, mirror)
        strips = [b for b in local_boxes(self.cell, "m1") if abs(b.height() - finger) < 1e-3]
        gates = [b for b in local_boxes(self.cell, "poly") if b.height() > finger]
        # cell coordinates, for scripts that draw more on the device
        self.finger, self.strips, self.gate_boxes = finger, strips, gates

        # gate bar and contacts
        self.draw("poly", gates[0].left - 0.1, finger + 0.18, gates[-1].right + 0.1, finger + 0.55)
        for gate in gates:
            centre = gate.center().x
            self.draw("cont", centre - 0.08, finger + 0.32, centre + 0.08, finger + 0.48)
        self.draw("m1", gates[0].center().x - 0.2, finger + 0.27, gates[-1].center().x + 0.2, finger + 0.53)
        self.gates = [self.point(gate.center().x, finger + 0.40) for gate in gates]

        # sources at the bottom
        sources = strips[0::2]
        for strip in sources:
            self.draw("m1", strip.left, -0.55, strip.right, 0)
        self.draw("m1", sources[0].left, -0.55, sources[-1].right, -0.25)
        self.sources = [self.point(strip.center().x, -0.40) for strip in sources]

        # drains on Metal2
        drains = strips[1::2]
        y = finger / 2 if drain_at is None else drain_at
        for strip in drains:
            centre = strip.center().x
            self.draw("m1", centre - PAD, y - PAD, centre + PAD, y + PAD)
            self.draw("v1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
        self.draw("m2", drains[0].center().x - PAD, y - PAD, drains[-1].center().x + PAD, y + PAD)
        self.drains = [self.point(strip.center().x, y) for strip in drains]

    def point(self, u, v):
        moved = self.trans * db.DPoint(u, v)
        return (round(moved.x, 3), round(moved.y, 3))

    def draw(self, name, u1, v1, u2, v2):
        box = self.trans * db.DBox(u1, v1, u2, v2)
        rect(name, box.left, box.bottom, box.right, box.top)

    @property
    def gate(self):
        return self.gates[len(self.gates) // 2]

    @property
    def source(self):
        return self.sources[0]

    @property
    def drain(self):
        return self.drains[-1]


class Res:
    """An rppd with its body's lower left at x, y, vertical or turned to run along x.

    spec is (width, length).
    """

    def __init__(self, spec, x, y, along_x=False):
        width, length = spec
        self.cell = layout.create_cell("rppd", "SG13_dev", {"w": width * 1e-6, "l": length * 1e-6, "b": 0})
        body = db.DBox(0, 0, width, length)
        turn = db.DTrans(db.DTrans.R90 if along_x else db.DTrans.R0)
        moved = turn * body
        self.trans = db.DTrans(db.DVector(x - moved.left, y - moved.bottom)) * turn
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        ends = [self.trans * db.DPoint(width / 2, -0.28), self.trans * db.DPoint(width / 2, length + 0.28)]
        ends.sort(key=lambda end: (end.x, end.y))
        self.a, self.b = [(round(end.x, 3), round(end.y, 3)) for end in ends]


class Cap:
    """A square cap_cmim of the given side with its MIM's lower left at x, y. The top
    plate (TopMetal1) leaves through a tab to a Metal5 island, the bottom plate
    (Metal5) through its margin."""

    def __init__(self, side, x, y):
        self.cell = layout.create_cell("cmim", "SG13_dev", {"w": side * 1e-6, "l": side * 1e-6})
        self.box = db.DBox(x, y, x + side, y + side)
        place(self.cell, db.DBox(0, 0, side, side), x, y)

    def edge(self, side, at, distance):
        box = self.box
        return {"n": (at, box.top + distance), "s": (at, box.bottom - distance),
                "e": (box.right + distance, at), "w": (box.left - distance, at)}[side]

    def top_plate(self, side, at):
        """Tab on TopMetal1 to a Metal5 island 1.2 um to 2.2 um out; returns its centre."""
        x1, y1 = self.edge(side, at - 0.82, -0.5)
        x2, y2 = self.edge(side, at + 0.82, 2.45)
        rect("tm1", x1, y1, x2, y2)
        cx, cy = self.edge(side, at, 1.7)
        rect("m5", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
        rect("tv1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
        return (round(cx, 3), round(cy, 3))

    def bottom_plate(self, side, at):
        """Metal5 tab past the plate's margin; returns a landing for a via stack."""
        x1, y1 = self.edge(side, at - 0.5, 0.5)
        x2, y2 = self.edge(side, at + 0.5, 1.4)
        rect("m5", x1, y1, x2, y2)
        cx, cy = self.edge(side, at, 1.0)
        return (round(cx, 3), round(cy, 3))


def tap(kind, x, y, width, length):
    """ptap1 or ntap1 with its Activ's lower left at x, y; returns the Metal1 box."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": width * 1e-6, "l": length * 1e-6})
    place(cell, db.DBox(0, 0, width, length), x, y)
    metal = max(local_boxes(cell, "m1"), key=lambda b: b.area())
    return metal.moved(db.DVector(x, y))


def ring(x1, y1, x2, y2, side=0.78):
    """Substrate tap ring of ptap1 strips, its corners joined on Metal1."""
    lower = tap("ptap1", x1, y1, x2 - x1, side)
    upper = tap("ptap1", x1, y2 - side, x2 - x1, side)
    for x in (x1, x2 - side):
        strip = tap("ptap1", x, y1 + side + 0.52, side, y2 - y1 - 2 * (side + 0.52))
        rect("m1", strip.left, lower.bottom, strip.right, upper.top)
