# ----------------------------------------------------------------------------
# pf_bbsf.py   Drawn baseband followers, kit PCells and straight wires
# ----------------------------------------------------------------------------
import sys

from draw import Mos, label, path, rect, ring, stack, tap, wire
import draw

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pf_bbsf.gds"

# ============================================================================
# Devices, from cells/pf_bbsf.spice (um)
# ============================================================================
# MOS: kind, finger width, fingers, length
MOS = {
    "sink":     ("nmos", 30.0, 1, 0.26),    # XMB and every finger of XMSP, XMSN
    "follower": ("nmos", 30.0, 1),          # each finger of XMFP, XMFN
    "switch":   ("pmos", 6.0,  1),          # XMDP, XMDN
    "clamp":    ("nmos", 1.0,  1),          # XMCP, XMCN
    "off":      ("nmos", 1.0,  1),          # XMOFF
    "inv_n":    ("nmos", 0.5,  1),          # XMNE
    "inv_p":    ("pmos", 0.5,  1),          # XMPE
}

# rows about the axis at x = 0: A for the P side, B for the N side, M for XMB.
# Five sink fingers a side cannot be mirrored about XMB, so this order puts
# both centroids on the axis instead.
SINK_ROW     = "ABABBMABAAB"
SINK_PITCH   = 1.6
FOLLOWER_ROW = "ABBA"
FOLLOWER_X   = (-2.4, -0.8, 0.8, 2.4)

draw.begin("pf_bbsf")

# ============================================================================
# Floorplan (um), IF inputs on the north edge, outputs on the south edge
# ============================================================================
WEST, EAST, SOUTH, NORTH = -12.5, 12.5, 0.0, 81.5
RING = (-12.0, 2.4, 12.0, 70.2)

SINK_Y, FOLLOWER_Y, SWITCH_Y = 4.0, 38.0, 72.5

# Metal2 tracks
VSS_Y, VDD_Y                = 2.8, 80.5
SINK_OUTP_Y, SINK_OUTN_Y    = 18.0, 20.0
IB_Y                        = 34.4
OUTN_Y, OUTP_Y              = 35.6, 36.4
DRAINP_Y, DRAINN_Y          = 52.0, 54.0
INP_Y                       = 69.2
CLAMP_Y, EN_Y               = 71.3, 72.1

# Metal3 columns
OUTP_X, OUTN_X   = -10.0, 10.0
CLAMP_X          = 9.0
INP_X, INN_X     = -1.6, 0.0

# ============================================================================
# Substrate ring and supplies
# ============================================================================
ring(*RING)
wire(2, WEST, VSS_Y, EAST, VSS_Y, 0.8)
for x in (-11.6, -6.0, 0.0, 6.0, 11.6):
    stack(x, VSS_Y, 1, 2)
label(2, WEST + 0.2, VSS_Y, "VSS")

wire(2, WEST, VDD_Y, EAST, VDD_Y, 0.8)
label(2, WEST + 0.2, VDD_Y, "VDDBB")

# ============================================================================
# Sink row, mirror on the axis
# ============================================================================
sinks = {"A": [], "B": [], "M": []}
drain_y = {"A": SINK_OUTP_Y, "B": SINK_OUTN_Y, "M": SINK_Y + 25.0}
for index, side in enumerate(SINK_ROW):
    centre = (index - len(SINK_ROW) // 2) * SINK_PITCH
    sinks[side].append(Mos(MOS["sink"], centre - 0.47, SINK_Y, drain_at=drain_y[side] - SINK_Y))

# sources onto the ring below
row = sinks["A"] + sinks["B"] + sinks["M"]
left = min(device.source[0] for device in row)
right = max(device.drain[0] for device in row)
rect("m1", left - 0.3, RING[1] + 0.2, right + 0.3, SINK_Y - 0.25)

# gates on one Metal1 bar, XMB's drain tied to it
gates = sorted(device.gate[0] for device in row)
wire(1, gates[0], IB_Y, gates[-1], IB_Y)
mirror = sinks["M"][0]
x, _ = mirror.drain
rect("m1", x - 0.08, SINK_Y + 29.0, x + 0.08, IB_Y)

# drains
wire(2, OUTP_X, SINK_OUTP_Y, max(device.drain[0] for device in sinks["A"]), SINK_OUTP_Y)
wire(2, min(device.drain[0] for device in sinks["B"]), SINK_OUTN_Y, OUTN_X, SINK_OUTN_Y)

# ============================================================================
# Follower row, ABBA
# ============================================================================
followers = {"A": [], "B": []}
drain_y = {"A": DRAINP_Y, "B": DRAINN_Y}
for side, centre in zip(FOLLOWER_ROW, FOLLOWER_X):
    followers[side].append(Mos(MOS["follower"], centre - 0.405, FOLLOWER_Y, drain_at=drain_y[side] - FOLLOWER_Y))

# sources down to the output tracks
for device in followers["A"]:
    x, y = device.source
    stack(x, y, 1, 2)
    wire(2, x, y, x, OUTP_Y)
for device in followers["B"]:
    x, y = device.source
    stack(x, y, 1, 3)
    wire(3, x, y, x, OUTN_Y)
    stack(x, OUTN_Y, 2, 3)
wire(2, OUTP_X, OUTP_Y, max(device.source[0] for device in followers["A"]), OUTP_Y)
wire(2, min(device.source[0] for device in followers["B"]), OUTN_Y, OUTN_X, OUTN_Y)

# outputs to the south edge
for x, sink_y, follower_y, name in ((OUTP_X, SINK_OUTP_Y, OUTP_Y, "OUTP"),
                                    (OUTN_X, SINK_OUTN_Y, OUTN_Y, "OUTN")):
    wire(3, x, SOUTH, x, follower_y)
    stack(x, sink_y, 2, 3)
    stack(x, follower_y, 2, 3)
    label(3, x, SOUTH + 0.2, name)

# inputs from the north edge
inner = [device.gate for device in followers["B"]]
wire(1, inner[0][0], inner[0][1], inner[-1][0], inner[-1][1])
stack(INN_X, inner[0][1], 1, 3)
wire(3, INN_X, inner[0][1], INN_X, NORTH)
label(3, INN_X, NORTH - 0.2, "INN")

outer = [device.gate for device in followers["A"]]
for x, y in outer:
    stack(x, y, 1, 2)
    wire(2, x, y, x, INP_Y)
wire(2, outer[0][0], INP_Y, outer[-1][0], INP_Y)
stack(INP_X, INP_Y, 2, 3)
wire(3, INP_X, INP_Y, INP_X, NORTH)
label(3, INP_X, NORTH - 0.2, "INP")

# ============================================================================
# Drain switches and enable inverter, in two wells
# ============================================================================
switch_p = Mos(MOS["switch"], -6.0, SWITCH_Y, flip=True, drain_at=3.0)
switch_n = Mos(MOS["switch"], 5.19, SWITCH_Y, flip=True, mirror=True, drain_at=3.0)
inverter_p = Mos(MOS["inv_p"], 7.2, SWITCH_Y, flip=True, drain_at=0.25)
inverter_n = Mos(MOS["inv_n"], 9.8, SWITCH_Y, flip=True, drain_at=0.25)

for side in (-1, 1):
    tap("ntap1", side * 7.5 - 0.5, 74.5, 1.0, 4.0)
    rect("nwell", side * 4.8, 71.9, side * 8.4, 79.1)
    stack(side * 7.5, 78.0, 1, 2)
    wire(2, side * 7.5, 78.0, side * 7.5, VDD_Y)

for device, drain_y in ((switch_p, DRAINP_Y), (switch_n, DRAINN_Y)):
    x, y = device.source
    stack(x, y, 1, 2)
    wire(2, x, y, x, VDD_Y)
    x, y = device.drain
    stack(x, y, 2, 3)
    wire(3, x, y, x, drain_y)
    stack(x, drain_y, 2, 3)
    x, y = device.gate
    stack(x, y, 1, 2)
    wire(2, x, y, x, CLAMP_Y)

wire(2, switch_p.drain[0], DRAINP_Y, max(device.drain[0] for device in followers["A"]), DRAINP_Y)
wire(2, min(device.drain[0] for device in followers["B"]), DRAINN_Y, switch_n.drain[0], DRAINN_Y)

# inverter: EN in, en_n to XMOFF
x, y = inverter_p.source
wire(1, x, y, x, 75.0)
x, y = inverter_n.source
path(1, (x, y), (11.6, y), (11.6, RING[3] - 0.2))
for device in (inverter_p, inverter_n):
    stack(*device.gate, 1, 2)
wire(2, inverter_p.gate[0], EN_Y, EAST, EN_Y)
label(2, EAST - 0.2, EN_Y, "EN")
wire(2, inverter_p.drain[0], inverter_p.drain[1], inverter_n.drain[0], inverter_n.drain[1])

# ============================================================================
# Clamps and sink switch-off
# ============================================================================
CLAMP_ROW_Y, OFF_Y = 40.0, 44.0
clamp_p = Mos(MOS["clamp"], -CLAMP_X - 0.405, CLAMP_ROW_Y)
clamp_n = Mos(MOS["clamp"], CLAMP_X - 0.405, CLAMP_ROW_Y, mirror=True)
for device, track in ((clamp_p, OUTP_Y), (clamp_n, OUTN_Y)):
    x, y = device.drain
    wire(2, x, y, x, track)
    x, y = device.source
    wire(1, x, y, -11.5 if x < 0 else 11.5, y)
    x, y = device.gate
    stack(x, y, 1, 3)
    wire(3, x, y, x, CLAMP_Y)
    stack(x, CLAMP_Y, 2, 3)
wire(2, -CLAMP_X, CLAMP_Y, EAST, CLAMP_Y)
label(2, EAST - 0.2, CLAMP_Y, "CLAMP")

switch_off = Mos(MOS["off"], 3.8, OFF_Y)
x, y = switch_off.source
wire(1, x, y, 11.5, y)
x, y = switch_off.drain
stack(x, y, 2, 3)
wire(3, x, y, x, IB_Y)
stack(x, IB_Y, 2, 3)
wire(2, x, IB_Y, EAST, IB_Y)
stack(gates[-1], IB_Y, 1, 2)
label(2, EAST - 0.2, IB_Y, "IB")

# en_n down the east side to the XMOFF gate
x, y = inverter_p.drain
gate_x, gate_y = switch_off.gate
stack(x, y, 2, 3)
wire(3, x, y, x, gate_y)
stack(x, gate_y, 2, 3)
wire(2, gate_x, gate_y, x, gate_y)
stack(gate_x, gate_y, 1, 2)

# ============================================================================
# Output
# ============================================================================
draw.finish(OUT)
