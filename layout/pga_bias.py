# pga_bias layout

import sys

from kit import TIE_GAP, TIE_INSET, Drawing

# Floorplan in um, Activ bottoms unless named otherwise
CLAMP_X = 1.0
ROW_X, ROW_PITCH = 5.5, 5.48        # tree row, 5u/4u units 0.8 um apart
MIRROR_Y = 2.0
OXIDE_Y = 1.4                       # bottom of the nmos thick oxide
CASCODE_Y = 9.0
DRAIN_Y, SOURCE_Y = 4.5, 11.5       # via rows in the tree and the cascodes
VBP_Y, VBPO_Y = 15.0, 15.8          # Metal2 tracks up to the pmos diodes
WELL_Y = 17.0
PMOS_TOP = 28.5
VBP_DROP_X = 8.0                    # where vbp leaves the xp1 gate bar

PMOS_X = 1.5
PMOS_GAP = 1.0

drawing = Drawing("pga_bias")
say, rect, hline, vline, label = drawing.say, drawing.rect, drawing.hline, drawing.vline, drawing.label
via, stack, well, tie, shared_gate = drawing.via, drawing.stack, drawing.well, drawing.tie, drawing.shared_gate
Device = drawing.device

# Place the tree row as dummy, xn2, xn1, xn0, xn2, dummy
say("placing the reference tree")
row = [Device("nmosHV", ROW_X + k * ROW_PITCH, MIRROR_Y, w="5u", l="4u", ng=1) for k in range(6)]
dummy_left, xn2_left, xn1, xn0, xn2_right, dummy_right = row
mirror = row[1:5]
right_edge = dummy_right.x2 + 0.5

# Place the substrate tie along the bottom edge and one thick oxide over the nmos part.
# The tie's pSD sets the origin. The oxide stays clear of the tie, which it would
# otherwise have to overlap by 0.27 um (TGO.a).
avss_y = tie("ptap1", 0.03, 0.03, right_edge - 0.03)
rect("ThickGateOx", 0.0, OXIDE_Y, right_edge, WELL_Y)
label("Metal1", "avss", 20.0, avss_y)

# Tie each dummy's gate and strips down to avss
for dummy in (dummy_left, dummy_right):
    dummy.gate_strap("below")
    rect("Metal1", dummy.strip(0) - 0.08, avss_y, dummy.strip(1) + 0.08, dummy.y1)

# Take each mirror source down to avss, and strap the gates to nb above the row
for device in mirror:
    device.extend([0], avss_y)
    device.gate_strap("above")
nb_y = shared_gate(xn2_left, xn2_right, "above")
xn0.extend([1], nb_y)

# Place a cascode over each mirror device, gates strapped to ibias below its row
cascodes = [Device("nmosHV", device.x1, CASCODE_Y, w="5u", l="4u", ng=1) for device in mirror]
xn2c_left, xn1c, xn0c, xn2c_right = cascodes
for cascode in cascodes:
    cascode.gate_strap("below")
ibias_y = shared_gate(xn2c_left, xn2c_right, "below")
xn0c.extend([0], ibias_y)

# Join each mirror drain to its cascode source in Metal2, strip 1 of both
for device in mirror:
    x = device.strip(1)
    vline("Metal2", x, DRAIN_Y - 0.145, SOURCE_Y + 0.145)
    via(1, x, SOURCE_Y)
    if device in (xn2_left, xn2_right):
        stack(x, DRAIN_Y, 1, 3)
    else:
        via(1, x, DRAIN_Y)

# Join the two halves of x2 in Metal3
hline("Metal3", xn2_left.strip(1) - 0.145, xn2_right.strip(1) + 0.145, DRAIN_Y)

# Place the nmos clamps, xn8 on ibias and xn9 on nb
say("placing the nmos clamps")
xn8 = Device("nmosHV", CLAMP_X, MIRROR_Y, w="1u", l="0.45u", ng=1)
xn9 = Device("nmosHV", CLAMP_X + 2.0, MIRROR_Y, w="1u", l="0.45u", ng=1)
for clamp, node_y in ((xn8, ibias_y), (xn9, nb_y)):
    clamp.extend([0], avss_y)
    clamp.gate_strap("above")
    x = clamp.strip(1)
    via(1, x, MIRROR_Y + 0.5)
    vline("Metal2", x, MIRROR_Y + 0.5, node_y)
    via(1, x, node_y)
en_b_y = shared_gate(xn8, xn9, "above")
label("Metal1", "en_b", (xn8.x2 + xn9.x1) / 2, en_b_y)

# Carry nb and ibias over the left dummy to the clamps
hline("Metal1", xn9.strip(1) - 0.145, xn2_left.gates[0][0], nb_y, 0.29)
hline("Metal1", xn8.strip(1) - 0.145, xn2c_left.gates[0][0], ibias_y, 0.29)
label("Metal1", "ibias", (xn8.strip(1) + dummy_left.x1) / 2, ibias_y)

# Place the pmos diodes and their clamps in one well, tops aligned under the avdd tie
say("placing the pmos diodes")
xp1 = Device("pmosHV", PMOS_X, PMOS_TOP - 10.16, w="101.6u", l="1u", ng=10)
xp8 = Device("pmosHV", xp1.x2 + PMOS_GAP, PMOS_TOP - 2.0, w="2u", l="0.4u", ng=1)
xp9 = Device("pmosHV", xp8.x2 + PMOS_GAP, PMOS_TOP - 2.0, w="2u", l="0.4u", ng=1)
xp2 = Device("pmosHV", xp9.x2 + PMOS_GAP, PMOS_TOP - 5.07, w="5.07u", l="1u", ng=1)
avdd_y = PMOS_TOP + TIE_GAP + 0.5
well_right = xp2.x2 + PMOS_X
well(0.0, WELL_Y, well_right, avdd_y + 0.5 + TIE_INSET)
tie("ntap1", TIE_INSET, avdd_y - 0.5, well_right - TIE_INSET)
label("Metal1", "avdd", (PMOS_X + xp1.x2) / 2, avdd_y)

# Make xp1 a diode, sources up to avdd and drains down to its gate bar
xp1.extend(xp1.even(), avdd_y)
vbp_y = xp1.gate_strap("below")
xp1.extend(xp1.odd(), vbp_y)
label("Metal1", "vbp", (PMOS_X + VBP_DROP_X) / 2, vbp_y)

# Make xp2 a diode, drain on strip 0, with the gate bar carried out to that strip
xp2.extend([1], avdd_y)
vbpo_y = xp2.gate_strap("below")
xp2.extend([0], vbpo_y)
hline("Metal1", xp2.strip(0) - 0.08, xp2.gates[0][1], vbpo_y, 0.29)
label("Metal1", "vbpo", (xp2.x1 + xp2.x2) / 2, vbpo_y)

# Clamp vbp and vbpo to avdd, drains joined to the diodes' drains in Metal2
xp8.extend([1], avdd_y)
xp9.extend([0], avdd_y)
xp8.gate_strap("below")
xp9.gate_strap("below")
en_y = shared_gate(xp8, xp9, "below")
label("Metal1", "en", (xp8.x2 + xp9.x1) / 2, en_y)
clamp_y = PMOS_TOP - 1.0
for left, right in ((xp1.strip(len(xp1.strips) - 2), xp8.strip(0)), (xp9.strip(1), xp2.strip(0))):
    via(1, left, clamp_y)
    via(1, right, clamp_y)
    hline("Metal2", left - 0.145, right + 0.145, clamp_y)

# Run vbp from xn1c's drain to the xp1 gate bar
say("routing vbp and vbpo")
xn1c.extend([0], VBP_Y)
via(1, xn1c.strip(0), VBP_Y)
vline("Metal1", VBP_DROP_X, VBP_Y, vbp_y, 0.29)
via(1, VBP_DROP_X, VBP_Y)
hline("Metal2", VBP_DROP_X - 0.145, xn1c.strip(0) + 0.145, VBP_Y)

# Run vbpo from both xn2c drains to the xp2 gate bar
vbpo_x = (xp2.gates[0][0] + xp2.gates[0][1]) / 2
for cascode in (xn2c_left, xn2c_right):
    cascode.extend([0], VBPO_Y)
    via(1, cascode.strip(0), VBPO_Y)
vline("Metal1", vbpo_x, VBPO_Y, vbpo_y, 0.29)
via(1, vbpo_x, VBPO_Y)
hline("Metal2", min(xn2c_left.strip(0), vbpo_x) - 0.145, max(xn2c_right.strip(0), vbpo_x) + 0.145, VBPO_Y)

# Check the origin, since a layer below or left of 0,0 shifts the cell in Magic
box = drawing.top.dbbox()
if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
    sys.exit(f"pga_bias: lower-left corner at {box.left:.3f}, {box.bottom:.3f}, not at 0, 0")

# Write the cell
drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pga_bias.gds")
