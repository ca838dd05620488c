# ----------------------------------------------------------------------------
# pf_core.py   Drawn LNA and mixer core, kit PCells and straight wires
# ----------------------------------------------------------------------------
import sys

from draw import Cap, Mos, Res, label, path, rect, ring, riser, stack, tap, wire
import draw

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pf_core.gds"

# ============================================================================
# Devices, from cells/pf_core.spice (um)
# ============================================================================
# MOS: kind, finger width, fingers
MOS = {
    "M1":    ("nmos", 40.0, 5),
    "M2":    ("nmos", 30.0, 5),
    "Mb":    ("nmos", 40.0, 1),
    "Mpcn":  ("nmos", 4.0,  1),
    "Mpcp":  ("pmos", 8.0,  1),
    "Mgpd":  ("nmos", 0.5,  1),
    "Menbn": ("nmos", 0.5,  1),
    "Menbp": ("pmos", 1.0,  1),
    "Mpren": ("nmos", 0.5,  1),
    "Mprep": ("pmos", 1.0,  1),
    "Mcgn":  ("nmos", 0.5,  1),
    "Mcgp":  ("pmos", 2.0,  1),
    "Mt":    ("nmos", 12.5, 3),    # each transconductor half, two halves a device
    "Ms":    ("nmos", 12.0, 1),    # each switch half
    "Mrep":  ("nmos", 12.5, 1),
    "Mrsw":  ("nmos", 2.0,  1),
    "Mctpd": ("nmos", 1.0,  1),
    "Mta":   ("pmos", 2.0,  1),
    "Mtb":   ("pmos", 4.0,  1),
}

# rppd: width, length
RES = {
    "Rdq":  (5.0, 4.0),
    "Rg":   (0.5, 59.0),
    "Rct":  (1.0, 3.5),
    "Rl":   (2.0, 4.3),
    "Rta":  (0.5, 10.0),
    "Rtb":  (0.5, 4.6),
}

# cap_cmim: side of the square
CAP = {
    "Ccg":  26.0,
    "Cdc":  36.5,
    "Cgs":  13.0,
    "Ctun": 29.5,
    "Cct":  36.5,
    "Cif":  36.5,
}

draw.begin("pf_core")

# ============================================================================
# Floorplan (um), mixer axis at x = 0, coils above the top edge
# ============================================================================
WEST, EAST, SOUTH, NORTH = -100.0, 98.0, 0.0, 110.5

# Metal2 rails
VSS_LOW  = 0.7
VSS_MID  = 66.0
VDDMX_Y  = 57.0
VDDLNA_Y = 106.8
IB_LNA_Y = 109.3

# mixer tracks
SWP_Y,  SWN_Y  = 1.8,  2.7
SRCP_Y, SRCN_Y = 20.0, 21.0
SECP_Y, SECN_Y = 38.2, 39.2
IFP_Y,  IFN_Y  = 41.0, 42.0
SECP_X, SECN_X = -0.7, 0.7
CT_X,   CT_Y   = 2.5,  108.5
IF_X           = 17.8

# control tracks
ENB_Y, PRE_Y, PREB_Y, CGATE_Y = 72.1, 87.4, 98.4, 103.4
ENB_X, CGATE_X                = 58.4, 59.2

# ============================================================================
# Supplies
# ============================================================================
wire(2, WEST, VSS_LOW, EAST, VSS_LOW, 0.8)
wire(2, WEST, VSS_MID, EAST, VSS_MID, 0.8)
for x in (WEST + 0.5, EAST - 0.5):
    stack(x, VSS_LOW, 2, 3)
    stack(x, VSS_MID, 2, 3)
    wire(3, x, VSS_LOW, x, VSS_MID)
label(2, -10.0, VSS_LOW, "VSS")
wire(2, -16.8, VDDMX_Y, EAST, VDDMX_Y)
label(2, EAST - 0.2, VDDMX_Y, "VDDMX")


# ============================================================================
# Switch quad, one ABBA row
# ============================================================================
QUAD_Y = 4.0
quad = {}
for name, centre in (("sp1", -4.5), ("sn1", -1.5), ("sn2", 1.5), ("sp2", 4.5)):
    quad[name] = Mos(MOS["Ms"], centre - 0.405, QUAD_Y, flip=True, mirror=centre > 0)

# LO from the bottom edge, one tee each on the axis
for name, y in (("sp1", SWP_Y), ("sp2", SWP_Y), ("sn1", SWN_Y), ("sn2", SWN_Y)):
    x, gate_y = quad[name].gate
    stack(x, gate_y, 1, 2)
    wire(2, x, gate_y, x, y)
wire(2, quad["sp1"].gate[0], SWP_Y, quad["sp2"].gate[0], SWP_Y)
wire(2, quad["sn1"].gate[0], SWN_Y, quad["sn2"].gate[0], SWN_Y)
stack(0, SWP_Y, 2, 3)
wire(3, 0, SOUTH, 0, SWP_Y)
stack(0, SWN_Y, 2, 4)
wire(4, 0, SOUTH, 0, SWN_Y)
label(3, 0, SOUTH + 0.2, "SWP")
label(4, 0, SOUTH + 0.2, "SWN")

# drains up to the source tracks
for name, y in (("sp1", SRCP_Y), ("sp2", SRCP_Y), ("sn1", SRCN_Y), ("sn2", SRCN_Y)):
    x, drain_y = quad[name].drain
    stack(x, drain_y, 2, 3)
    wire(3, x, drain_y, x, y)
    stack(x, y, 2, 3)

# sources to the tap row above
rect("m1", -6.6, 16.25, 6.6, 17.4)
tap("ptap1", -15.98, 17.0, 31.96, 0.78)
for x in (-6.2, 6.2):
    stack(x, 16.9, 1, 3)
    wire(3, x, 16.9, x, VSS_LOW)
    stack(x, VSS_LOW, 2, 3)

# ============================================================================
# Transconductors, each split in two halves about the axis
# ============================================================================
ROW_Y = 24.0
ROW = (("tpp", 13.0), ("tnp", 9.5), ("tpn", 6.0), ("tnn", 2.5))
NETS = {"tpp": (SECP_Y, SRCP_Y, IFP_Y), "tpn": (SECN_Y, SRCP_Y, IFN_Y),
        "tnp": (SECP_Y, SRCN_Y, IFN_Y), "tnn": (SECN_Y, SRCN_Y, IFP_Y)}
ends = {y: [] for y in (SECP_Y, SECN_Y, SRCP_Y, SRCN_Y, IFP_Y, IFN_Y)}
for name, centre in ROW:
    for side in (-1, 1):
        half = Mos(MOS["Mt"], side * centre - 0.915, ROW_Y, mirror=side > 0)
        gate_net, source_net, drain_net = NETS[name]
        riser(*half.gate, 1, gate_net, (2, 3))
        riser(*half.source, 1, source_net, (2, 3))
        riser(*half.drain, 2, drain_net, (3, 4))
        for net, x in ((gate_net, half.gate[0]), (source_net, half.source[0]), (drain_net, half.drain[0])):
            ends[net].append(x)

for y in (SECP_Y, SECN_Y, SRCP_Y, SRCN_Y):
    wire(2, min(ends[y]), y, max(ends[y]), y)
label(2, -10.0, SRCP_Y, "srcp")
label(2, -10.0, SRCN_Y, "srcn")

# taps beside the row
for x in (-15.98, 15.2):
    box = tap("ptap1", x, 18.2, 0.78, 18.3)
    rect("m1", box.left, 17.3, box.right, 18.6)

# balun secondary from the top edge
stack(SECP_X, SECP_Y, 2, 3)
wire(3, SECP_X, SECP_Y, SECP_X, NORTH)
stack(SECN_X, SECN_Y, 2, 3)
wire(3, SECN_X, SECN_Y, SECN_X, NORTH)
label(3, SECP_X, NORTH - 0.2, "SECP")
label(3, SECN_X, NORTH - 0.2, "SECN")

# ============================================================================
# IF capacitors and loads, mirrored
# ============================================================================
for side, net_y, name in ((-1, IFP_Y, "IFP"), (1, IFN_Y, "IFN")):
    cap = Cap(CAP["Cif"], -56.0 if side < 0 else 19.5, 25.0)
    x, y = cap.top_plate("e" if side < 0 else "w", net_y)
    stack(x, y, 3, 5)
    wire(3, x, y, x, SOUTH)
    label(3, x, SOUTH + 0.2, name)
    x, y = cap.bottom_plate("s", side * 38.0)
    stack(x, y, 3, 5)
    wire(3, x, y, x, VSS_LOW)
    stack(x, VSS_LOW, 2, 3)

    load = Res(RES["Rl"], side * 16.8 - 1.0, 46.0)
    riser(*load.a, 1, net_y, (3, 4))
    riser(*load.b, 1, VDDMX_Y, (2, 3))

wire(4, -IF_X, IFP_Y, max(ends[IFP_Y]), IFP_Y)
wire(4, min(ends[IFN_Y]), IFN_Y, IF_X, IFN_Y)

# ============================================================================
# Gain trim, two branches across the axis
# ============================================================================
trim_a = Mos(MOS["Mta"], -0.405, 47.0)
trim_b = Mos(MOS["Mtb"], -0.405, 50.8, drain_at=1.7)
for trim, key, y, inner, gt_name in ((trim_a, "Rta", 48.0, 4.5, "GT0"), (trim_b, "Rtb", 52.5, 2.4, "GT1")):
    length = RES[key][1]
    left = Res(RES[key], -inner - length, y - 0.25, along_x=True)
    right = Res(RES[key], inner, y - 0.25, along_x=True)
    for end, net_y in ((left.a, IFP_Y), (right.b, IFN_Y)):
        stack(end[0], end[1], 1, 3)
        wire(3, end[0], end[1], end[0], net_y)
        stack(end[0], net_y, 3, 4)
    source_x, source_y = trim.source
    path(1, left.b, (-1.2, y), (-1.2, source_y), (source_x, source_y))
    stack(right.a[0], right.a[1], 1, 2)
    wire(2, trim.drain[0], y, right.a[0], y)
    x, gate_y = trim.gate
    stack(x, gate_y, 1, 2)
    wire(2, x, gate_y, EAST, gate_y)
    label(2, EAST - 0.2, gate_y, gt_name)

tap("ntap1", -0.5, 56.0, 1.0, 1.0)
stack(0, 56.8, 1, 2)
rect("nwell", -0.8, 46.6, 0.8, 57.24)

# ============================================================================
# LNA in its own tap ring
# ============================================================================
ring(-58.8, 63.0, -34.0, 106.6)
stack(-50.0, 63.4, 1, 2)
wire(2, -50.0, 63.4, -50.0, VSS_MID)

m1 = Mos(MOS["M1"], -56.0, 65.0, flip=True)
m2 = Mos(MOS["M2"], -48.6, 73.0, drain_at=17.0)

# casc, M1 drain to M2 source
x, y = m1.drain
wire(2, x, y, -49.5, y)
stack(-49.5, y, 2, 3)
wire(3, -49.5, y, -49.5, 72.6)
stack(-49.5, 72.6, 1, 3)
wire(1, -49.5, 72.6, m2.source[0], 72.6)
label(2, -50.3, y, "casc")

# gate: M1, Cdc, Cgs, Rg, precharge and pull-down
GATE_Y, GATE_X, IB_X = 71.45, -39.32, -38.5
# Climb to the gate track on Metal3, because VSS_MID runs between it and M1's gate bar
x, y = m1.gates[0]
stack(x, y, 1, 3)
wire(3, x, y, x, GATE_Y)
stack(x, GATE_Y, 2, 3)
path(2, (GATE_X, GATE_Y), (-60.5, GATE_Y), (-60.5, 74.0))
label(2, -50.0, GATE_Y, "gate")

dc_block = Cap(CAP["Cdc"], -98.0, 69.0)
x, y = dc_block.top_plate("n", -80.0)
stack(x, y, 4, 5)
wire(4, x, y, x, NORTH)
label(4, x, NORTH - 0.2, "LG")
x, y = dc_block.bottom_plate("e", 74.0)
stack(x, y, 2, 5)

padding = Cap(CAP["Cgs"], -57.0, 95.05)
x, y = padding.top_plate("w", 100.0)
stack(x, y, 3, 5)
wire(3, x, y, x, GATE_Y)
stack(x, GATE_Y, 2, 3)
x, y = m1.sources[1]
stack(x, y, 1, 5)
wire(4, x, y, x, NORTH)
label(4, x, NORTH - 0.2, "LS")

gate_res = Res(RES["Rg"], -98.6, 107.9, along_x=True)
stack(*gate_res.b, 1, 3)
wire(3, GATE_X, GATE_Y, GATE_X, gate_res.b[1])
stack(GATE_X, GATE_Y, 2, 3)

# bias column: pull-down, mirror, precharge pair
pull_down = Mos(MOS["Mgpd"], -42.0, 71.2)
wire(1, *pull_down.source, pull_down.source[0], 63.4)

pre_n = Mos(MOS["Mpcn"], -42.0, 83.0)
pre_p = Mos(MOS["Mpcp"], -42.0, 90.0)
for device in (pre_n, pre_p):
    x, y = device.drain
    wire(2, x, y, IB_X, y)
    stack(IB_X, y, 2, 3)
for device in (pre_n, pre_p):
    x, y = device.source
    stack(x, y, 1, 2)
    wire(2, x, y, GATE_X, y)
    stack(GATE_X, y, 2, 3)

# mirror, one of M1's fingers in the same ring
mirror = Mos(MOS["Mb"], -37.0, 65.0, drain_at=35.0)
wire(1, *mirror.source, mirror.source[0], 63.4)
x, y = mirror.gate
stack(x, y, 1, 2)
wire(2, x, y, IB_X, y)
stack(IB_X, y, 2, 3)
x, y = mirror.drain
wire(2, x, y, IB_X, y)
stack(IB_X, y, 2, 3)

# ntap1 draws nBuLay, which must clear M2's Activ by 1 um
tap("ntap1", -44.3, 92.5, 1.0, 3.0)
rect("nwell", -44.54, 89.69, -40.88, 98.31)
stack(-43.8, 94.0, 1, 3)
wire(3, -43.8, 94.0, -43.8, VDDLNA_Y)
stack(-43.8, VDDLNA_Y, 2, 3)

# IB_LNA and VDDLNA from the left edge
stack(*gate_res.a, 1, 2)
wire(2, gate_res.a[0], gate_res.a[1], gate_res.a[0], IB_LNA_Y)
wire(2, WEST, IB_LNA_Y, IB_X, IB_LNA_Y)
wire(3, IB_X, pre_n.drain[1], IB_X, IB_LNA_Y)
stack(IB_X, IB_LNA_Y, 2, 3)
label(2, WEST + 0.2, IB_LNA_Y, "IB_LNA")
wire(2, WEST, VDDLNA_Y, 13.5, VDDLNA_Y)
label(2, WEST + 0.2, VDDLNA_Y, "VDDLNA")

# controls into the column
for device, y in ((pull_down, ENB_Y), (pre_n, PRE_Y), (pre_p, PREB_Y)):
    stack(device.gate[0], y, 1, 4)

# ============================================================================
# Tank at DRN
# ============================================================================
tank = Cap(CAP["Ctun"], -32.5, 69.0)
x, y = m2.drain
stack(x, y, 2, 4)
tank_x, _ = tank.top_plate("w", y)
wire(4, x, y, tank_x, y)
stack(tank_x, y, 4, 5)
x, y = tank.top_plate("n", -20.0)
stack(x, y, 3, 5)
wire(3, x, y, x, NORTH)
label(3, x, NORTH - 0.2, "DRN")
x, y = tank.bottom_plate("s", -18.0)
stack(x, y, 2, 5)
wire(2, x, y, x, VSS_MID)

de_q = Res(RES["Rdq"], -31.0, 101.5)
stack(*de_q.a, 1, 2)
wire(2, *de_q.a, -20.0, de_q.a[1])
stack(-20.0, de_q.a[1], 2, 3)
stack(*de_q.b, 1, 2)
wire(2, *de_q.b, de_q.b[0], VDDLNA_Y)

# ============================================================================
# Enables: EN to enb, PRE to preb, enb to cgate
# ============================================================================
tap("ptap1", 3.0, 70.0, 0.78, 30.0)
stack(3.39, 70.5, 1, 2)
wire(2, 3.39, 70.5, 3.39, VSS_MID)
tap("ntap1", 13.0, 72.5, 1.0, 25.0)
rect("nwell", 10.69, 72.26, 14.24, 97.74)
stack(13.5, 97.0, 1, 2)
wire(2, 13.5, 97.0, 13.5, VDDLNA_Y)

outputs = {}
for n_key, p_key, row_top, net in (("Menbn", "Menbp", 75.0, "enb"), ("Mpren", "Mprep", 85.0, "preb"),
                                   ("Mcgn", "Mcgp", 95.0, "cgate")):
    n_width, p_width = MOS[n_key][1], MOS[p_key][1]
    n = Mos(MOS[n_key], 5.0, row_top - n_width)
    p = Mos(MOS[p_key], 11.0, row_top - p_width, mirror=True, drain_at=p_width - 0.25)
    y = row_top - 0.25
    wire(2, n.drain[0], y, p.drain[0], y)
    outputs[net] = y
    for device in (n, p):
        stack(*device.gate, 1, 2)
    wire(2, n.gate[0], row_top + 0.4, p.gate[0], row_top + 0.4)
    wire(1, 3.4, n.source[1], n.source[0], n.source[1])
    wire(1, p.source[0], p.source[1], 13.5, p.source[1])

wire(2, 11.405, 75.4, EAST, 75.4)
label(2, EAST - 0.2, 75.4, "EN")
wire(2, 11.405, 85.4, EAST, 85.4)
label(2, EAST - 0.2, 85.4, "PRE")

# PRE to the precharge switch
stack(7.4, 85.4, 2, 3)
wire(3, 7.4, 85.4, 7.4, PRE_Y)
stack(7.4, PRE_Y, 3, 4)
wire(4, pre_n.gate[0], PRE_Y, 7.4, PRE_Y)

# enb to the cgate driver, the pull-down and the centre tap
stack(8.4, outputs["enb"], 2, 3)
wire(3, 8.4, ENB_Y, 8.4, 95.4)
stack(8.4, 95.4, 2, 3)
stack(8.4, ENB_Y, 3, 4)
wire(4, pull_down.gate[0], ENB_Y, ENB_X, ENB_Y)
stack(ENB_X, ENB_Y, 3, 4)

# preb to the precharge switch
stack(9.9, outputs["preb"], 2, 3)
wire(3, 9.9, outputs["preb"], 9.9, PREB_Y)
stack(9.9, PREB_Y, 3, 4)
wire(4, pre_p.gate[0], PREB_Y, 9.9, PREB_Y)

# cgate to M2, its capacitor and the replica switch
stack(10.5, outputs["cgate"], 2, 3)
wire(3, 10.5, outputs["cgate"], 10.5, CGATE_Y)
stack(10.5, CGATE_Y, 3, 4)
stack(*m2.gate, 1, 4)
wire(4, m2.gate[0], CGATE_Y, CGATE_X, CGATE_Y)
stack(CGATE_X, CGATE_Y, 3, 4)
bypass = Cap(CAP["Ccg"], 20.0, 72.0)
x, y = bypass.top_plate("n", 33.0)
stack(x, y, 4, 5)
wire(4, x, y, x, CGATE_Y)
x, y = bypass.bottom_plate("s", 33.0)
stack(x, y, 2, 5)
wire(2, x, y, x, VSS_MID)

# ============================================================================
# Centre tap bias
# ============================================================================
centre = Cap(CAP["Cct"], 60.0, 25.0)
# CT leaves beside the secondary's ports
x, y = centre.top_plate("n", 78.0)
stack(x, y, 4, 5)
path(4, (x, y), (x, CT_Y), (CT_X, CT_Y), (CT_X, NORTH))
label(4, CT_X, NORTH - 0.2, "CT")
x, y = centre.bottom_plate("s", 90.0)
stack(x, y, 3, 5)
wire(3, x, y, x, VSS_LOW)
stack(x, VSS_LOW, 2, 3)

ct_res = Res(RES["Rct"], 70.0, 14.0)
x, y = centre.top_plate("s", ct_res.b[0])
stack(x, y, 3, 5)
wire(3, x, y, *ct_res.b)
stack(*ct_res.b, 1, 3)

replica = Mos(MOS["Mrep"], 64.0, 4.0, drain_at=ct_res.a[1] - 4.0)
wire(2, *replica.drain, EAST, replica.drain[1])
label(2, EAST - 0.2, replica.drain[1], "IB_MX")
stack(*ct_res.a, 1, 2)
stack(*replica.gate, 1, 2)
wire(2, *replica.gate, replica.gate[0], replica.drain[1])

tap("ptap1", 61.0, 1.6, 20.0, 0.78)
stack(62.0, 2.0, 1, 2)
wire(2, 62.0, 2.0, 62.0, VSS_LOW)

replica_switch = Mos(MOS["Mrsw"], 66.5, 4.0)
stack(*replica.source, 1, 2)
x, y = replica_switch.drain
path(2, replica.source, (replica.source[0], 2.6), (x, 2.6), (x, y))
wire(1, *replica_switch.source, replica_switch.source[0], 2.0)
x, y = replica_switch.gate
stack(x, y, 1, 2)
wire(2, CGATE_X, y, x, y)
stack(CGATE_X, y, 2, 3)
wire(3, CGATE_X, CGATE_Y, CGATE_X, y)

ct_pull_down = Mos(MOS["Mctpd"], 74.0, 4.0)
wire(1, *ct_pull_down.source, ct_pull_down.source[0], 2.0)
x, y = ct_pull_down.drain
stack(x, y, 2, 3)
path(3, (x, y), (x, 19.5), (ct_res.b[0], 19.5))
x, y = ct_pull_down.gate
stack(x, y, 1, 2)
path(2, (x, y), (x, 8.0), (ENB_X, 8.0))
stack(ENB_X, 8.0, 2, 3)
wire(3, ENB_X, ENB_Y, ENB_X, 8.0)

# ============================================================================
# Output
# ============================================================================
draw.finish(OUT)
