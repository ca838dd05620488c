# ----------------------------------------------------------------------------
# pf_lobuf.py   Drawn LO buffer, two mirrored inverter chains
# ----------------------------------------------------------------------------
import sys

from draw import Mos, label, local_boxes, path, rect, stack, tap, wire
import draw

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pf_lobuf.gds"

# ============================================================================
# Devices, from cells/pf_lobuf.spice (um)
# ============================================================================
# MOS: kind, finger width, fingers
MOS = {
    "nor_pd_p": ("pmos", 8.0, 1),
    "nor_lo_p": ("pmos", 4.0, 2),
    "nor_lo_n": ("nmos", 2.0, 1),
    "nor_pd_n": ("nmos", 1.0, 1),
    "middle_p": ("pmos", 3.5, 2),
    "middle_n": ("nmos", 3.5, 1),
    "driver_p": ("pmos", 4.0, 6),
    "driver_n": ("nmos", 5.0, 2),
}

draw.begin("pf_lobuf")

# ============================================================================
# Floorplan (um), mirror axis at x = 0, mixer core above the top edge
# ============================================================================
# Every x below is the left chain's. The right chain is its mirror image, so
# both drivers see exactly the same wiring to SWP and SWN.
WEST, EAST, SOUTH, NORTH = -10.3, 10.3, 0.0, 16.6

N_ROW   = 2.6      # bottom of the NMOS row
P_ROW   = 14.0     # top of the PMOS row
PTAP_Y  = 0.9
NTAP_Y  = 15.2
TRACK_Y = 8.8      # Metal2 between the rows, each stage's input
PD_Y    = 4.8      # Metal4 across both chains
LO_Y    = 7.0      # LON and LOP land on their gate joint

# columns, outer to inner
NOR_PD_X     = -9.53
NOR_LO_X     = -7.865
NOR_OUT_X    = -6.665
MIDDLE_X     = -6.11
MIDDLE_OUT_X = -4.91
DRIVER_P_X   = -4.61
DRIVER_N_X   = -4.31
DRIVER_IN_X  = -3.65     # middle of the driver's two-finger gate bar
OUT_X        = -0.8


def mirrored(x, side):
    return x if side < 0 else -x


def pair(key, x, y, flip=False, drain_at=None):
    """Left device with its Activ's lower left at x, y, and its mirror image."""
    left = Mos(MOS[key], x, y, flip=flip, drain_at=drain_at)
    width = max(local_boxes(left.cell, "activ"), key=lambda b: b.area()).width()
    right = Mos(MOS[key], -x - width, y, flip=flip, mirror=True, drain_at=drain_at)
    return {-1: left, 1: right}


def below_row(key):
    return P_ROW - MOS[key][1]


def stage_output(n, p, x, top=None):
    """Both drains over to a Metal3 riser at x, which runs on up to top."""
    ends = []
    for device in (n, p):
        drain_x, y = device.drain
        wire(2, drain_x, y, x, y, 0.38)
        stack(x, y, 2, 3)
        ends.append(y)
    wire(3, x, ends[0], x, ends[1] if top is None else top)


def sources_to(devices, y1, y2):
    """Source strips of both copies joined on Metal1 from y1 to y2."""
    for side in (-1, 1):
        xs = [x for x, _ in devices[side].sources]
        rect("m1", min(xs) - 0.08, y1, max(xs) + 0.08, y2)


def stage_input(riser_x, gate_x):
    stack(riser_x, TRACK_Y, 2, 3)
    wire(2, riser_x, TRACK_Y, gate_x, TRACK_Y)
    stack(gate_x, TRACK_Y, 1, 2)


# ============================================================================
# Devices
# ============================================================================
nor_pd_n = pair("nor_pd_n", NOR_PD_X, N_ROW, drain_at=0.5)
nor_lo_n = pair("nor_lo_n", NOR_LO_X, N_ROW, drain_at=0.5)
middle_n = pair("middle_n", MIDDLE_X, N_ROW)
driver_n = pair("driver_n", DRIVER_N_X, N_ROW)

# PMOS flipped to face the NMOS gates, each two-finger bar centred on its
# one-finger NMOS (0.255 um)
nor_pd_p = pair("nor_pd_p", NOR_PD_X, below_row("nor_pd_p"), flip=True, drain_at=0.3)
nor_lo_p = pair("nor_lo_p", NOR_LO_X - 0.255, below_row("nor_lo_p"), flip=True)
middle_p = pair("middle_p", MIDDLE_X - 0.255, below_row("middle_p"), flip=True)
driver_p = pair("driver_p", DRIVER_P_X, below_row("driver_p"), flip=True)

# ============================================================================
# Supplies
# ============================================================================
vss = tap("ptap1", WEST, PTAP_Y, EAST - WEST, 0.78)
label(1, 0.0, vss.center().y, "VSS")
for devices in (nor_pd_n, nor_lo_n, middle_n, driver_n):
    sources_to(devices, vss.top - 0.1, N_ROW - 0.25)

vdd = tap("ntap1", WEST + 0.24, NTAP_Y, EAST - WEST - 0.48, 1.0)
rect("nwell", WEST, P_ROW - 4.31, EAST, NTAP_Y + 1.24)
label(1, 0.0, vdd.center().y, "VDDLO")
for devices in (nor_pd_p, middle_p, driver_p):
    sources_to(devices, P_ROW + 0.25, vdd.bottom + 0.1)

# The PMOS row gets one pSD, because the gaps between its devices are
# narrower than the pSD space rule.
rect("psd", NOR_PD_X - 0.18, P_ROW - 4.3, -NOR_PD_X + 0.18, P_ROW + 0.3)

# ============================================================================
# Chains
# ============================================================================
for side in (-1, 1):
    # gate joints, NMOS gate bar up to PMOS gate bar
    for n, p in ((nor_pd_n, nor_pd_p), (nor_lo_n, nor_lo_p), (middle_n, middle_p)):
        x = n[side].gate[0]
        wire(1, x, n[side].gate[1], x, p[side].gate[1])
    x = mirrored(DRIVER_IN_X, side)
    wire(1, x, driver_n[side].gate[1], x, driver_p[side].gate[1])

    # PD and LO inputs
    stack(nor_pd_n[side].gate[0], PD_Y, 1, 4)
    x = nor_lo_n[side].gate[0]
    wire(3, x, SOUTH, x, LO_Y)
    stack(x, LO_Y, 1, 3)
    label(3, x, SOUTH + 0.2, "LON" if side < 0 else "LOP")

    # p_mid, PD device drain to the LO device sources
    x, y = nor_pd_p[side].drain
    source_x, source_y = nor_lo_p[side].sources[0]
    stack(source_x, source_y, 1, 2)
    path(2, (x, y), (x, source_y), (source_x, source_y))

    # NOR output, both pull-downs and the PMOS stack
    riser_x = mirrored(NOR_OUT_X, side)
    x, y = nor_pd_n[side].drain
    wire(2, x, y, nor_lo_n[side].drain[0], y)
    stage_output(nor_lo_n[side], nor_lo_p[side], riser_x)
    stage_input(riser_x, middle_n[side].gate[0])

    # middle inverter
    riser_x = mirrored(MIDDLE_OUT_X, side)
    stage_output(middle_n[side], middle_p[side], riser_x)
    stage_input(riser_x, mirrored(DRIVER_IN_X, side))

    # driver, straight up to the top edge
    riser_x = mirrored(OUT_X, side)
    stage_output(driver_n[side], driver_p[side], riser_x, NORTH)
    label(3, riser_x, NORTH - 0.2, "SWP" if side < 0 else "SWN")

# PD on the axis, then out to both NORs
wire(4, 0.0, SOUTH, 0.0, PD_Y)
wire(4, nor_pd_n[-1].gate[0], PD_Y, nor_pd_n[1].gate[0], PD_Y)
label(4, 0.0, SOUTH + 0.2, "PD")

# ============================================================================
# Output
# ============================================================================
draw.finish(OUT)
