# ---------------------------------------------------------------------------
# wetherm_frontend.py    front-end layout, common-centroid source array
# ---------------------------------------------------------------------------
"""Draw wetherm_frontend and write it as GDS.

    python3 layout/wetherm_frontend.py build/layout/wetherm_frontend.gds

Each unit source is drawn as two halves of w=2, one in row A and one in
row B, placed point-symmetric about the array centre. The halves of unit k
sit in columns k+1 (row A) and 8-k (row B); columns 0 and 9 hold dummies.
"""

import os
import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)

TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_GDS  = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"

# ---------------------------------------------------------------------------
# Floorplan, um
# ---------------------------------------------------------------------------

PITCH     = 4.5        # column pitch, set by the steering cell
COLUMNS   = 10         # eight units and two dummies
UNIT_W    = 2.0        # half of a w=4 unit
UNIT_L    = 8.0
CASC_W    = 2.0
CASC_L    = 0.5
TRACK     = 0.32       # channel track width
TRACK_GAP = 0.5        # wide gap keeps m-to-m coupling low
WIRE      = 0.2        # m wires between their pads

CONTACT   = 0.17
ROW       = 0.305      # gate edge to diffusion end across one contact

cell = gdstk.Cell("wetherm_frontend")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def contacts(x0, x1, y, layer=LICON, size=CONTACT, pitch=0.34):
    """A row of cuts centred between x0 and x1, at height y."""
    count = max(1, int((x1 - x0 - size) / pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(layer, start + index * pitch, y, size)


def contacts_y(x, y0, y1, layer=LICON, size=CONTACT, pitch=0.34):
    count = max(1, int((y1 - y0 - size) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(layer, x, start + index * pitch, size)


def mcon(x, y):
    square(MCON, x, y, CONTACT)
    square(MET1, x, y, 0.32)


def via1(x, y):
    square(VIA1, x, y, 0.15)
    square(MET1, x, y, 0.32)
    square(MET2, x, y, 0.32)


def via2(x, y):
    square(VIA2, x, y, 0.2)
    square(MET2, x, y, 0.37)
    square(MET3, x, y, 0.4)


def poly_contact(x, y):
    square(POLY, x, y, 0.33)
    square(LICON, x, y, CONTACT)
    square(LI, x, y, 0.33)


def column_x(column):
    return column * PITCH


# ---------------------------------------------------------------------------
# Vertical plan
# ---------------------------------------------------------------------------

Y_B0 = 0.0                                   # row B diffusion
Y_B1 = Y_B0 + 2 * ROW + UNIT_L
CHANNEL = 0.45 + 8 * (TRACK + TRACK_GAP) - TRACK_GAP + 0.45
Y_A0 = Y_B1 + CHANNEL                        # row A diffusion
Y_A1 = Y_A0 + 2 * ROW + UNIT_L
Y_SRC_R = Y_A1 + 1.06                        # branch buses
Y_SRC_L = Y_A1 + 1.64
Y_C0 = Y_A1 + 2.0                            # cascode diffusion
Y_C1 = Y_C0 + CASC_W
Y_PAD = Y_C1 + 0.385                         # cascode gate contacts
Y_RAIL_S = Y_C1 + 0.96                       # steering supply rail
Y_PT = Y_C1 + 2.26                           # steering pfet row top
R1, R2, R3 = Y_PT + 0.5, Y_PT + 1.05, Y_PT + 1.6
Y_NB = Y_PT + 2.2                            # steering nfet row
Y_NT = Y_NB + 0.42
Y_TOP = Y_NT + 1.0

X_RIGHT = column_x(COLUMNS)
X_SPINE = X_RIGHT + 0.6                      # VDD spine centre
X_GROUND = -0.9                              # VSS spine centre


def track_y(unit):
    return Y_B1 + 0.45 + TRACK / 2 + unit * (TRACK + TRACK_GAP)


# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------

def unit_half(column, row):
    """One w=2 l=8 half; row A has its drain below, row B above."""
    left = column_x(column) + 1.25
    right = left + UNIT_W
    bottom = Y_A0 if row == "A" else Y_B0
    rect(DIFF, left, bottom, right, bottom + 2 * ROW + UNIT_L)
    for y in (bottom + 0.145, bottom + 2 * ROW + UNIT_L - 0.145):
        contacts(left + 0.06, right - 0.06, y)
        rect(LI, left + 0.065 - 0.08, y - 0.085, right - 0.065 + 0.08, y + 0.085)


def gate_plate(first, last, row, contact_side):
    """Gate poly across columns first..last, contacted in the gap on one side."""
    bottom = (Y_A0 if row == "A" else Y_B0) + ROW
    left = column_x(first) + 1.25 - (0.9 if contact_side == "left" else 0.15)
    right = column_x(last) + 3.25 + (0.9 if contact_side == "right" else 0.15)
    rect(POLY, left, bottom, right, bottom + UNIT_L)
    x = left + 0.3 if contact_side == "left" else right - 0.3
    near_channel = bottom + 0.25 if row == "A" else bottom + UNIT_L - 0.25
    centres = [near_channel + step * (0.34 if row == "A" else -0.34) for step in range(3)]
    for y in centres:
        square(LICON, x, y, CONTACT)
    rect(NPC, x - 0.185, min(centres) - 0.185, x + 0.185, max(centres) + 0.185)
    rect(LI, x - 0.085, min(centres) - 0.165, x + 0.085, max(centres) + 0.165)
    return x, centres


for column in range(COLUMNS):
    unit_half(column, "A")
    unit_half(column, "B")

# pbias gates, contacted left of column 1
for row in "AB":
    x, centres = gate_plate(1, 8, row, "left")
    for y in centres[::2]:
        mcon(x, y)
    if row == "A":
        pbias_top = max(centres)
    else:
        pbias_bottom = min(centres)
rect(MET1, x - 0.16, pbias_bottom - 0.16, x + 0.16, pbias_top + 0.16)
label(MET1, "pbias", x, (pbias_top + pbias_bottom) / 2)

# dummies: gate, drain and source on VDD
for column, side in ((0, "left"), (COLUMNS - 1, "right")):
    for row in "AB":
        x, centres = gate_plate(column, column, row, side)
        bottom = Y_A0 if row == "A" else Y_B0
        top = bottom + 2 * ROW + UNIT_L
        rect(LI, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)
        edge = column_x(column) + (1.3 if side == "left" else 3.2)
        for y in (bottom + 0.145, top - 0.145):
            rect(LI, x, y - 0.085, edge, y + 0.085)

# supply rails with nwell taps, above row A and below row B
for source_y, tap_y in ((Y_A1 - 0.145, Y_A1 + 0.505), (Y_B0 + 0.145, Y_B0 - 0.505)):
    rect(TAP, 0.3, tap_y - 0.205, X_RIGHT - 0.3, tap_y + 0.205)
    contacts(0.45, X_RIGHT - 0.45, tap_y)
    rect(NSDM, 0.15, tap_y - 0.355, X_RIGHT - 0.15, tap_y + 0.355)
    rect(LI, 0.4, min(source_y, tap_y) - 0.165, X_RIGHT - 0.4, max(source_y, tap_y) + 0.165)
    middle = (source_y + tap_y) / 2
    contacts(0.6, X_RIGHT - 0.6, middle, layer=MCON, pitch=0.5)
    rect(MET1, 0.3, middle - 0.3, X_SPINE + 0.3, middle + 0.3)
label(MET1, "VDD", 0.6, (Y_A1 - 0.145 + Y_A1 + 0.505) / 2)

rect(PSDM, 1.25 - 0.125, Y_B0 - 0.15, X_RIGHT - 1.25 + 0.125, Y_A1 + 0.15)
rect(LVTN, 1.25 - 0.18, Y_B0, X_RIGHT - 1.25 + 0.18, Y_A1)

# ---------------------------------------------------------------------------
# Channel: one track per unit joins its halves and its cascodes
# ---------------------------------------------------------------------------

for unit in range(8):
    y = track_y(unit)
    x_a = column_x(unit + 1) + 1.65
    x_b = column_x(8 - unit) + 2.85
    x_riser = column_x(unit + 1) + 3.415
    rect(LI, x_a - 0.085, y - 0.135, x_a + 0.085, Y_A0 + 0.145)
    rect(LI, x_b - 0.085, Y_B1 - 0.145, x_b + 0.085, y + 0.135)
    mcon(x_a, y)
    mcon(x_b, y)
    rect(MET1, min(x_a, x_b), y - WIRE / 2, max(x_a, x_b, x_riser), y + WIRE / 2)
    via1(x_riser, y)
    rect(MET2, x_riser - WIRE / 2, y, x_riser + WIRE / 2, Y_C0 + 0.15)

# ---------------------------------------------------------------------------
# Cascodes and gate steering, one slice per unit
# ---------------------------------------------------------------------------

def cascodes(x_mid):
    """XML and XMR sharing their source m; drains src_l and src_r."""
    rect(DIFF, x_mid - 0.965, Y_C0, x_mid + 0.965, Y_C1)
    for x in (x_mid - 0.82, x_mid, x_mid + 0.82):
        contacts_y(x, Y_C0 + 0.06, Y_C1 - 0.06)
        rect(LI, x - 0.085, Y_C0 + 0.065 - 0.08, x + 0.085, Y_C1 - 0.065 + 0.08)
    for x in (x_mid - 0.41, x_mid + 0.41):
        rect(POLY, x - CASC_L / 2, Y_C0 - 0.15, x + CASC_L / 2, Y_PAD + 0.165)
        square(LICON, x, Y_PAD, CONTACT)
    rect(NPC, x_mid - 0.595, Y_PAD - 0.185, x_mid + 0.595, Y_PAD + 0.185)

    # source m up to its riser
    mcon(x_mid, Y_C0 + 0.15)
    via1(x_mid, Y_C0 + 0.15)

    # drains down to the branch buses
    rect(LI, x_mid - 0.905, Y_SRC_L - 0.135, x_mid - 0.735, Y_C0 + 0.2)
    square(MCON, x_mid - 0.82, Y_SRC_L, CONTACT)
    rect(LI, x_mid + 0.735, Y_SRC_R - 0.135, x_mid + 0.905, Y_C0 + 0.2)
    square(MCON, x_mid + 0.82, Y_SRC_R, CONTACT)


def inverter_group(x0, p_width, n_source_stack):
    """Two gates on one pfet and one nfet diffusion, as in a standard cell.

    Returns the x of the left column, first gate, middle column, second gate
    and right column."""
    left = x0 + 0.145
    gate1 = left + 0.16 + 0.075
    middle = gate1 + 0.075 + 0.45
    gate2 = middle + 0.45 + 0.075
    right = gate2 + 0.075 + 0.16
    rect(DIFF, x0, Y_PT - p_width, right + 0.145, Y_PT)
    rect(DIFF, x0, Y_NB, right + 0.145, Y_NT)
    for gate in (gate1, gate2):
        rect(POLY, gate - 0.075, Y_PT - p_width - 0.15, gate + 0.075, Y_NT + 0.15)

    # pfet contacts
    for x in (left, middle, right):
        contacts_y(x, Y_PT - p_width + 0.06, Y_PT - 0.06)
    # nfet contacts
    for x in (left, middle, right):
        square(LICON, x, Y_NB + 0.21, CONTACT)

    # outputs join pfet and nfet drains
    for x in (left, right):
        rect(LI, x - 0.085, Y_PT - p_width, x + 0.085, Y_NB + 0.375)

    # pfet sources to the steering rail
    rect(LI, middle - 0.085, Y_RAIL_S - 0.135, middle + 0.085, Y_PT - 0.04)
    square(MCON, middle, Y_RAIL_S, CONTACT)

    # nfet source: VSS rail above, or pcas through a via stack
    if n_source_stack:
        rect(LI, middle - 0.085, Y_NB + 0.025, middle + 0.085, Y_NB + 0.395)
        mcon(middle, Y_NB + 0.21)
        via1(middle, Y_NB + 0.21)
        via2(middle, Y_NB + 0.21)
    else:
        rect(LI, middle - 0.085, Y_NB + 0.045, middle + 0.085, Y_NT + 0.5)
    return left, gate1, middle, gate2, right


def steering(x_slice, unit):
    db, gate_a, _, gate_b, dd = inverter_group(x_slice + 0.2, 0.84, False)
    gl, gate_c, x_mid, gate_d, gr = inverter_group(x_slice + 2.51, 0.42, True)

    # gate contacts, staggered in three rows
    pad_a, pad_b = gate_a + 0.24, gate_b - 0.24
    pad_c, pad_d = gate_c + 0.24, gate_d - 0.24
    for x, y, gate in ((pad_a, R2, gate_a), (pad_b, R1, gate_b), (pad_c, R1, gate_c), (pad_d, R3, gate_d)):
        rect(POLY, gate, y - 0.165, x, y + 0.165)
        poly_contact(x, y)

    # db to the second inverter, in li; dd and db across the group in met1
    rect(LI, db - 0.085, R1 - 0.085, pad_b, R1 + 0.085)
    mcon(dd, R1)
    mcon(pad_c, R1)
    rect(MET1, dd, R1 - 0.16, pad_c, R1 + 0.16)
    mcon(db, R3)
    mcon(pad_d, R3)
    rect(MET1, db, R3 - 0.16, pad_d, R3 + 0.16)

    # dem input up to the top edge
    mcon(pad_a, R2)
    via1(pad_a, R2)
    rect(MET2, pad_a - 0.16, R2, pad_a + 0.16, Y_TOP)
    label(MET2, f"dem{unit}", pad_a, Y_TOP - 0.2)

    # gl and gr down to the cascode gates
    rect(LI, gl - 0.085, Y_PAD - 0.165, gl + 0.085, Y_PT)
    rect(LI, gl - 0.085, Y_PAD - 0.165, x_mid - 0.41 + 0.085, Y_PAD + 0.165)
    rect(LI, gr - 0.085, Y_PAD - 0.165, gr + 0.085, Y_PT)
    rect(LI, x_mid + 0.41 - 0.085, Y_PAD - 0.165, gr + 0.085, Y_PAD + 0.165)

    # lvt pass devices
    rect(LVTN, gate_c - 0.255, Y_NB - 0.18, gate_d + 0.255, Y_NT + 0.18)
    return x_mid


slice_mids = []
for unit in range(8):
    x_slice = column_x(unit + 1)
    x_mid = steering(x_slice, unit)
    cascodes(x_mid)
    slice_mids.append(x_mid)

first, last = column_x(1), column_x(9)
rect(PSDM, slice_mids[0] - 1.09, Y_C0 - 0.125, slice_mids[-1] + 1.09, Y_C1 + 0.125)
rect(LVTN, slice_mids[0] - 0.84, Y_C0 - 0.18, slice_mids[-1] + 0.84, Y_C1 + 0.18)
rect(PSDM, first + 0.075, Y_PT - 0.84 - 0.125, last - 0.05, Y_PT + 0.125)
rect(NSDM, first + 0.075, Y_NB - 0.125, last - 0.05, Y_NT + 0.15)

# branch buses
for name, y, offset in (("src_l", Y_SRC_L, -0.82), ("src_r", Y_SRC_R, 0.82)):
    rect(MET1, slice_mids[0] + offset - 0.3, y - 0.16, slice_mids[-1] + offset + 0.3, y + 0.16)
    label(MET1, name, slice_mids[0] + offset, y)

# steering VDD rail
rect(MET1, first, Y_RAIL_S - 0.16, X_SPINE + 0.3, Y_RAIL_S + 0.16)

# substrate taps and VSS rail
rect(TAP, first + 0.25, Y_NT + 0.3, last - 0.2, Y_NT + 0.71)
contacts(first + 0.4, last - 0.35, Y_NT + 0.505)
rect(PSDM, first + 0.075, Y_NT + 0.15, last - 0.05, Y_NT + 0.86)
rect(LI, first + 0.25, Y_NT + 0.34, last - 0.2, Y_NT + 0.67)
rect(NPC, first + 0.2, R1 - 0.185, last - 0.18, R3 + 0.185)
contacts(first + 0.3, last - 0.3, Y_NT + 0.505, layer=MCON, pitch=0.5)
rect(MET1, X_GROUND - 0.3, Y_NT + 0.2, last - 0.1, Y_NT + 0.8)
label(MET1, "VSS", X_GROUND, Y_NT + 0.5)

# pcas bus over the pass devices
rect(MET3, slice_mids[0] - 0.2, Y_NB + 0.01, X_RIGHT - 1.0, Y_NB + 0.41)
label(MET3, "pcas", slice_mids[0], Y_NB + 0.21)

# one nwell for the array, the cascodes and the steering pfets
rect(NWELL, 0.0, Y_B0 - 1.0, X_RIGHT, Y_PT + 1.0)

# VDD spine joins the three rails
rect(MET1, X_SPINE - 0.3, Y_B0 - 0.5, X_SPINE + 0.3, Y_RAIL_S + 0.16)

# ---------------------------------------------------------------------------
# PNP pair, the kit's own cell, symmetric about the array centre
# ---------------------------------------------------------------------------

# read as a raw cell, so it is written back exactly as the kit has it
pnp = gdstk.read_rawcells(os.path.expandvars(PNP_GDS))[PNP_CELL]

centre = X_RIGHT / 2
y_pnp = Y_B0 - 1.6 - 6.7
for name, x_pnp in (("vbe_l", centre - 1.0 - 6.7), ("vbe_r", centre + 1.0)):
    cell.add(gdstk.Reference(pnp, (x_pnp, y_pnp)))
    # base ring to collector ring, both on VSS
    rect(LI, x_pnp + 0.2, y_pnp + 3.0, x_pnp + 1.25, y_pnp + 3.7)
    contacts(x_pnp + 0.7, x_pnp + 6.0, y_pnp + 0.36, layer=MCON, pitch=0.5)
    rect(MET1, x_pnp + 1.825, y_pnp + 1.825, x_pnp + 4.875, y_pnp + 4.875)
    label(MET1, name, x_pnp + 3.35, y_pnp + 3.35)

rect(MET1, X_GROUND - 0.3, y_pnp + 0.2, centre + 1.0 + 6.5, y_pnp + 0.52)
rect(MET1, X_GROUND - 0.3, y_pnp + 0.2, X_GROUND + 0.3, Y_NT + 0.8)

# ---------------------------------------------------------------------------
# pcas decoupling MIM, 30 x 30, right of the array
# ---------------------------------------------------------------------------

X_CAP = X_SPINE + 2.0
rect(CAPM, X_CAP, Y_B0 - 0.5, X_CAP + 30.0, Y_B0 + 29.5)
rect(MET3, X_CAP - 0.14, Y_B0 - 0.64, X_CAP + 30.14, Y_B0 + 29.64)
rect(MET4, X_CAP + 0.1, Y_B0 - 0.4, X_CAP + 29.9, Y_B0 + 29.4)
for row in range(19):
    for col in range(19):
        square(VIA3, X_CAP + 0.6 + col * 1.6, Y_B0 - 0.5 + 0.6 + row * 1.6, 0.2)

# bottom plate to the VDD spine
rect(MET3, X_SPINE - 0.4, Y_B0 + 1.0, X_CAP, Y_B0 + 3.0)
for y in (Y_B0 + 1.5, Y_B0 + 2.5):
    via1(X_SPINE, y)
    via2(X_SPINE, y)

# top plate to the pcas bus
X_PCAS = X_RIGHT - 1.3
square(VIA3, X_PCAS, Y_NB + 0.21, 0.2)
rect(MET4, X_PCAS - 0.3, Y_NB + 0.21 - 0.3, X_CAP + 2.0, Y_NB + 0.21 + 0.3)
rect(MET4, X_CAP + 0.5, Y_B0 + 29.0, X_CAP + 2.0, Y_NB + 0.21 + 0.3)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

output = Path(sys.argv[1])
output.parent.mkdir(parents=True, exist_ok=True)
out_library = gdstk.Library("wetherm", unit=1e-6, precision=1e-9)
out_library.add(cell, pnp)
out_library.write_gds(output)
