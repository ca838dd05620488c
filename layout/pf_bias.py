# ----------------------------------------------------------------------------
# pf_bias.py   Drawn beta-multiplier bias, kit PCells and straight wires
# ----------------------------------------------------------------------------
import sys

from draw import Cap, Mos, Res, label, local_boxes, rect, riser, stack, tap, wire
import draw

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pf_bias.gds"

# ============================================================================
# Devices, from cells/pf_bias.spice (um)
# ============================================================================
# MOS: kind, finger width, fingers, length
UNIT_N = ("nmos", 4.0, 1, 1.0)
UNIT_P = ("pmos", 4.0, 1, 0.5)
LNA_P  = ("pmos", 20.0, 1, 0.5)
MOS = {
    "XMLN":     ("nmos", 4.0, 4, 1.0),
    "XM2":      ("nmos", 4.0, 2, 1.0),     # each half, two halves about XM1
    "XMLNA3":   ("pmos", 20.0, 3, 0.5),
    "XMLNA4":   ("pmos", 20.0, 4, 0.5),
    "XMSENSE":  ("nmos", 3.0, 1, 1.0),
    "XMKICK":   ("nmos", 0.6, 1, 1.0),
    "XMKSW":    ("nmos", 0.5, 1),
    "XMFOOT":   ("nmos", 0.5, 1),
    "XMTAIL":   ("nmos", 4.0, 1),
    "XMINVN":   ("nmos", 0.3, 1),
    "XMOFFN":   ("nmos", 0.5, 1),
    "XMPRESET": ("pmos", 0.3, 1),
    "XMINVP":   ("pmos", 0.3, 1),
    "XMOFFP":   ("pmos", 0.5, 1),
    "XMOFFL":   ("pmos", 0.5, 1),
}
PULLUP = (0.15, 8.0)           # XMPULLUP, a dogbone device drawn here
R1 = (1.0, 18.0)
CKICK = 3.0

draw.begin("pf_bias")

# ============================================================================
# Floorplan (um)
# ============================================================================
WEST, EAST, SOUTH, NORTH = -9.0, 55.5, 0.0, 40.6

N_Y = 2.5                      # NMOS activ bottom
P_Y = 18.6                     # PMOS activ bottom, rows flipped
P2_Y = 27.0                    # switch row above the well tap
VSS_Y = 0.9
VDDA_LOW, VDDA_Y = 24.6, 39.9

TRACK = {}
for index, net in enumerate(("NR", "TAIL", "NG", "PG", "START", "KICK", "FOOT", "ENB",
                             "EN", "PL", "IB_MX", "IB_BB", "IB_LNA", "IB_CP")):
    TRACK[net] = 7.8 + 0.75 * index

ends = {net: [] for net in TRACK}
verticals = []


# ============================================================================
# Helpers of this block
# ============================================================================
def shorted(device):
    """Ties drain and gate of a one-finger dummy to its source on Metal1."""
    finger = device.finger
    source, drain = device.strips[:2]
    gate = device.gate_boxes[0]
    device.draw("m1", drain.left, -0.55, drain.right, 0)
    device.draw("m1", source.left, -0.55, drain.right, -0.25)
    device.draw("m1", source.left, finger - 0.1, source.right, finger + 0.53)
    device.draw("m1", source.left, finger + 0.27, gate.center().x + 0.2, finger + 0.53)


def gate_out(device):
    """Gate bar stretched past the source strip; returns a landing clear of both strips."""
    finger = device.finger
    gate = device.gate_boxes[0]
    u = device.strips[0].center().x - 0.8
    device.draw("m1", u - 0.19, finger + 0.27, gate.center().x, finger + 0.53)
    return device.point(u, finger + 0.40)


def source_out(device, depth=0.75):
    """Source strip run down past the drain pad; returns its landing."""
    source = device.strips[0]
    device.draw("m1", source.left, -depth - 0.19, source.right, -0.25)
    return device.point(source.center().x, -depth)


def drain_out(device, shift=0.7):
    """Drain pad run east on Metal2, away from the source landing."""
    x, y = device.drain
    wire(2, x, y, x + shift, y)
    return (round(x + shift, 3), y)


def route(point, low, net):
    """Metal3 up from an NMOS terminal to the net's track."""
    x, y = point
    track = TRACK[net]
    verticals.append((3, x, min(y, track), max(y, track), net))
    riser(x, y, low, track, (2, 3))
    ends[net].append(x)


def drop(point, low, net):
    """Metal4 down from a PMOS terminal, so that it crosses the NMOS risers."""
    x, y = point
    track = TRACK[net]
    verticals.append((4, x, track, y, net))
    verticals.append((3, x, track, track, net))
    stack(x, y, low, 4)
    wire(4, x, y, x, track)
    stack(x, track, 2, 4)
    ends[net].append(x)


def to_rail(point, rail_y):
    x, y = point
    wire(1, x, y, x, rail_y)


# ============================================================================
# Substrate taps and rails
# ============================================================================
tap("ptap1", -1.0, 0.5, 52.0, 0.78)
wire(2, WEST, VSS_Y, EAST, VSS_Y, 0.8)
for x in range(0, 52, 6):
    stack(x + 0.5, VSS_Y, 1, 2)
label(2, WEST + 0.3, VSS_Y, "VSS")

# ============================================================================
# Beta-multiplier core and LNA mirror input, one NMOS row
# ============================================================================
# XM1 sits between the two halves of XM2, XMLN at the west end
xmln = Mos(MOS["XMLN"], 3.0, N_Y, drain_at=3.0)
xm2a = Mos(MOS["XM2"], 10.5, N_Y, drain_at=2.4)
xm1 = Mos(UNIT_N, 14.4, N_Y, drain_at=1.4)
xm2b = Mos(MOS["XM2"], 17.1, N_Y, mirror=True, drain_at=2.4)

gate_y = N_Y + 4.0 + 0.40
wire(1, xmln.gates[0][0] - 0.2, gate_y, xm2b.gates[-1][0] + 0.2, gate_y, 0.26)
route(xm1.gate, 1, "NG")
route(xm1.drain, 2, "NG")
route(((xmln.drains[0][0] + xmln.drains[1][0]) / 2, xmln.drains[0][1]), 2, "PL")
route(xm2a.drain, 2, "PG")
route(xm2b.drain, 2, "PG")
route(xm2a.sources[0], 1, "NR")
route(xm2b.sources[-1], 1, "NR")
for device in (xmln, xm1):
    for point in device.sources:
        to_rail(point, VSS_Y)

# ============================================================================
# Reference resistor, west of the core
# ============================================================================
r1 = Res(R1, 0.0, 2.6)
route(r1.a, 1, "NR")
route(r1.b, 1, "TAIL")

# ============================================================================
# Start-up and power-down switches, NMOS
# ============================================================================
x = 23.0
small_n = {}
for name in ("XMSENSE", "XMKICK", "XMKSW", "XMFOOT", "XMTAIL", "XMINVN", "XMOFFN"):
    small_n[name] = Mos(MOS[name], x, N_Y)
    x += 3.8

CONNECT_N = {   # drain, gate, source
    "XMSENSE": ("START", "NG", "FOOT"),
    "XMKICK":  ("PG", "START", "KICK"),
    "XMKSW":   ("KICK", "EN", "NG"),
    "XMFOOT":  ("FOOT", "EN", "VSS"),
    "XMTAIL":  ("TAIL", "EN", "VSS"),
    "XMINVN":  ("ENB", "EN", "VSS"),
    "XMOFFN":  ("NG", "ENB", "VSS"),
}
for name, (drain, gate, source) in CONNECT_N.items():
    device = small_n[name]
    route(drain_out(device), 2, drain)
    route(gate_out(device), 1, gate)
    if source == "VSS":
        to_rail(device.source, VSS_Y)
    else:
        route(source_out(device), 1, source)

# ============================================================================
# PG mirror, one common-centroid row with a dummy at each end
# ============================================================================
# order: dummy, MX, BB, M3, BB, M4, BB, MX, CP, dummy
# The pump's unit needs no centroid, so it sits at the east end.
ROW = ("dummy", "IB_MX", "IB_BB", "NG", "IB_BB", "PG", "IB_BB", "IB_MX", "IB_CP", "dummy")
pg_row = []
for index, net in enumerate(ROW):
    device = Mos(UNIT_P, 3.0 + 2.2 * index, P_Y, flip=True, mirror=index > 4)
    pg_row.append(device)
    if net == "dummy":
        shorted(device)
    else:
        drop(device.drain, 2, net)

gate_y = P_Y - 0.40
wire(1, pg_row[1].gate[0] - 0.2, gate_y, pg_row[-2].gate[0] + 0.2, gate_y, 0.26)
drop((pg_row[4].gate[0] - 0.36, gate_y), 1, "PG")
source_y = P_Y + 4.0 + 0.40
wire(1, pg_row[0].source[0], source_y, pg_row[-1].source[0], source_y, 0.3)

# ============================================================================
# Start-up and power-down switches, PMOS
# ============================================================================
# a second row above the well tap, its drops between those of the PG row
small_p = {}
for name, x in (("XMPRESET", 3.65), ("XMINVP", 7.95), ("XMOFFP", 17.95), ("XMOFFL", 20.56)):
    small_p[name] = Mos(MOS[name], x, P2_Y)

CONNECT_P = {
    "XMPRESET": ("START", "EN"),
    "XMINVP":   ("ENB", "EN"),
    "XMOFFP":   ("PG", "EN"),
    "XMOFFL":   ("PL", "EN"),
}
for name, (drain, gate) in CONNECT_P.items():
    device = small_p[name]
    drop(drain_out(device), 2, drain)
    drop(gate_out(device), 1, gate)
    x, y = device.source
    wire(1, x, y, x, VDDA_LOW)

# pull-up, a dogbone cell whose gate is contacted at its middle
cell = draw.layout.create_cell("pmos", "SG13_dev", {"w": PULLUP[0] * 1e-6, "l": PULLUP[1] * 1e-6, "ng": 1})
channel = max(local_boxes(cell, "activ"), key=lambda b: b.width())
trans = draw.place(cell, channel, 26.2, P2_Y + 0.2)
pads = [trans * b for b in local_boxes(cell, "m1")]
middle = (trans * channel).center().x
rect("poly", middle - 0.17, P2_Y + 0.5, middle + 0.17, P2_Y + 1.15)
rect("cont", middle - 0.08, P2_Y + 0.86, middle + 0.08, P2_Y + 1.02)
rect("m1", middle - 0.19, P2_Y + 0.75, middle + 0.19, P2_Y + 1.13)
drop((round(middle, 3), P2_Y + 0.94), 1, "PG")
source_pad, drain_pad = sorted(pads, key=lambda b: b.left)
rect("m1", source_pad.left, source_pad.bottom, source_pad.right, VDDA_LOW)
drop((round(drain_pad.center().x, 3), round(drain_pad.center().y, 3)), 1, "START")

# ============================================================================
# LNA mirror output, dummies at the ends
# ============================================================================
LNA_X = 36.0
lna_row = [Mos(LNA_P, LNA_X, P_Y, flip=True)]
lna_row.append(Mos(MOS["XMLNA3"], LNA_X + 2.2, P_Y, flip=True))
lna_row.append(Mos(LNA_P, LNA_X + 6.2, P_Y, flip=True))
lna_row.append(Mos(MOS["XMLNA4"], LNA_X + 8.4, P_Y, flip=True, mirror=True))
lna_row.append(Mos(LNA_P, LNA_X + 13.3, P_Y, flip=True, mirror=True))
dummy_west, xmlna3, xmld, xmlna4, dummy_east = lna_row
shorted(dummy_west)
shorted(dummy_east)

wire(1, xmlna3.gates[0][0] - 0.2, P_Y - 0.40, xmlna4.gates[-1][0] + 0.2, P_Y - 0.40, 0.26)
drop((xmld.gate[0] - 0.8, P_Y - 0.40), 1, "PL")
drop(xmld.drain, 2, "PL")
for device in (xmlna3, xmlna4):
    for point in device.drains:
        drop(point, 2, "IB_LNA")
    wire(2, device.drains[0][0], device.drains[0][1], device.drains[-1][0], device.drains[0][1])
source_y = P_Y + 20.0 + 0.40
wire(1, dummy_west.source[0], source_y, dummy_east.source[0], source_y, 0.3)
for x in (LNA_X + 0.5, LNA_X + 14.0):
    wire(1, x, source_y, x, VDDA_Y)
    stack(x, VDDA_Y, 1, 2)

# ============================================================================
# Well, well tap and supply
# ============================================================================
rect("nwell", 2.2, P_Y - 1.0, LNA_X + 17.0, NORTH - 0.2)
tap("ntap1", LNA_X + 15.4, P_Y + 1.0, 1.0, 18.0)
wire(1, LNA_X + 15.9, P_Y + 19.0, LNA_X + 15.9, VDDA_Y)
stack(LNA_X + 15.9, VDDA_Y, 1, 2)
tap("ntap1", 2.6, VDDA_LOW - 0.5, 30.0, 1.0)
for x in (pg_row[0].source[0], pg_row[-1].source[0]):
    wire(1, x, P_Y + 4.4, x, VDDA_LOW)
wire(2, 2.6, VDDA_LOW, LNA_X - 0.5, VDDA_LOW)
for x in (3.5, 14.0, 22.0, 31.0):
    stack(x, VDDA_LOW, 1, 2)
stack(LNA_X - 0.5, VDDA_LOW, 2, 3)
wire(3, LNA_X - 0.5, VDDA_LOW, LNA_X - 0.5, VDDA_Y)
stack(LNA_X - 0.5, VDDA_Y, 2, 3)
wire(2, WEST, VDDA_Y, EAST, VDDA_Y, 0.8)
label(2, WEST + 0.3, VDDA_Y, "VDDA")

# ============================================================================
# Kick capacitor
# ============================================================================
kick_cap = Cap(CKICK, -7.5, 19.0)
x, y = kick_cap.top_plate("n", -6.0)
stack(x, y, 3, 5)
wire(3, x, y, x, VDDA_Y)
stack(x, VDDA_Y, 2, 3)
x, y = kick_cap.bottom_plate("s", -6.0)
stack(x, y, 3, 5)
route((x, y), 3, "START")

# ============================================================================
# Tracks, ports and probed nets
# ============================================================================
ends["EN"].append(WEST)
for net in ("IB_MX", "IB_BB", "IB_LNA", "IB_CP"):
    ends[net].append(EAST)
for net, y in TRACK.items():
    wire(2, min(ends[net]), y, max(ends[net]), y)
label(2, WEST + 0.3, TRACK["EN"], "EN")
for net in ("IB_MX", "IB_BB", "IB_LNA", "IB_CP"):
    label(2, EAST - 0.3, TRACK[net], net)
for net in ("NR", "TAIL", "NG", "PG", "PL", "START", "KICK", "FOOT", "ENB"):
    label(2, min(ends[net]) + 0.3, TRACK[net], net)

# ============================================================================
# Crossing check
# ============================================================================
# Risers are placed by coordinate alone, so two of them at one x would short.
# The build stops on any pair closer than a via landing and its space.
clashes = []
for index, (level, x, low, high, net) in enumerate(verticals):
    for other_level, other, other_low, other_high, other_net in verticals[index + 1:]:
        apart = abs(x - other)
        if (level == other_level and apart < 0.6 and (apart > 0.01 or net != other_net)
                and low < other_high + 0.6 and other_low < high + 0.6):
            clashes.append(f"Metal{level} at x = {x}: {net} and {other_net}")
if clashes:
    sys.exit("\n".join(clashes))

# ============================================================================
# Output
# ============================================================================
draw.finish(OUT)
