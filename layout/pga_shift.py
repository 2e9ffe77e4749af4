# pga_shift layout

import sys

from kit import TIE_GAP, TIE_INSET, Drawing

# Floorplan in um, Activ bottoms unless named otherwise
NMOS_TOP = 4.0                      # tops of the nmos row
OXIDE_Y = 1.4                       # bottom of the nmos thick oxide
WELL_Y, WELL_RIGHT = 4.7, 12.0
PMOS_Y = 5.8
CHANNEL_Y = 5.0                     # Metal2 tracks between the rows
LOW_Y, HIGH_Y = 3.5, 7.0            # out and x to the capacitors in Metal3
OUT_JOG_X, OUT_B_JOG_X = 9.15, 11.1 # Metal2 drops beside the drains
XDOWN_X, XUP_X = 1.0, 1.0
XINV_P_X, XBUF_P_X = 7.68, 9.76
UP_GATE_X = 4.0                     # where xup's gate drops to avss

# Capacitor column, MIM corners
CAP_X = 12.2
LOW_CAP_Y, LOW_SIDE = 1.9, 4.0
HOLD_CAP_Y, HOLD_SIDE = 7.4, 3.0
TAB_WIDTH = 1.7                     # TopMetal1 leads to the supplies, TM1.a is 1.64 um


drawing = Drawing("pga_shift")
say, rect, hline, vline, label = drawing.say, drawing.rect, drawing.hline, drawing.vline, drawing.label
via, stack, well, tie = drawing.via, drawing.stack, drawing.well, drawing.tie
Device = drawing.device


def top_via(x, y):
    """TopVia1 with its Metal5 landing and a stack down to Metal1."""
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    stack(x, y, 1, 5)


def gate_link(nmos, pmos):
    """Join the gate straps of an nmos and the pmos above it in Metal1. Returns its x."""
    x = (pmos.gates[0][0] + pmos.gates[0][1]) / 2
    vline("Metal1", x, nmos.gate_strap("above"), pmos.gate_strap("below"), 0.29)
    return x


def drain_drop(bottom, top, jog_x):
    """Join the drains (strip 1) of an nmos and the pmos above it in Metal2, past jog_x."""
    low_y, high_y = (bottom.y1 + bottom.y2) / 2, (top.y1 + top.y2) / 2
    via(1, bottom.strip(1), low_y)
    via(1, top.strip(1), high_y)
    hline("Metal2", bottom.strip(1) - 0.145, jog_x + 0.15, low_y)
    hline("Metal2", top.strip(1) - 0.145, jog_x + 0.15, high_y)
    vline("Metal2", jog_x, low_y - 0.15, high_y + 0.15)


# Place the pmos row, tops clear of the avdd tie
say("placing the devices")
xup = Device("pmosHV", XUP_X, PMOS_Y, w="0.3u", l="5u", ng=1)
xinv_p = Device("pmosHV", XINV_P_X, PMOS_Y, w="1u", l="0.4u", ng=1)
xbuf_p = Device("pmosHV", XBUF_P_X, PMOS_Y, w="2u", l="0.4u", ng=1)

# Place the nmos row under it, tops aligned, each inverter half under its pmos
xdown = Device("nmosHV", XDOWN_X, NMOS_TOP - 2.0, w="4u", l="0.45u", ng=2)
nmos_x = {pmos: (pmos.gates[0][0] + pmos.gates[0][1]) / 2 - 0.565 for pmos in (xinv_p, xbuf_p)}
xinv_n = Device("nmosHV", nmos_x[xinv_p], NMOS_TOP - 1.0, w="1u", l="0.45u", ng=1)
xbuf_n = Device("nmosHV", nmos_x[xbuf_p], NMOS_TOP - 1.0, w="1u", l="0.45u", ng=1)

# Place the substrate tie along the bottom edge, under the capacitors too
say("placing the ties and wells")
cell_right = CAP_X + LOW_SIDE + 0.6
avss_y = tie("ptap1", 0.03, 0.03, cell_right - 0.03)
rect("ThickGateOx", 0.0, OXIDE_Y, WELL_RIGHT, WELL_Y)
label("Metal1", "avss", 5.5, avss_y)

# Draw the well with the avdd tie along its top
avdd_y = xbuf_p.y2 + TIE_GAP + 0.5
well(0.0, WELL_Y, WELL_RIGHT, avdd_y + 0.5 + TIE_INSET)
tie("ntap1", TIE_INSET, avdd_y - 0.5, WELL_RIGHT - TIE_INSET)
label("Metal1", "avdd", 5.5, avdd_y)

# Take every source to its tie
for nmos in (xinv_n, xbuf_n):
    nmos.extend([0], avss_y)
xdown.extend(xdown.even(), avss_y)
for pmos in (xup, xinv_p, xbuf_p):
    pmos.extend([0], avdd_y)
hline("Metal1", xup.strip(0) - 0.08, TIE_INSET + 0.5, avdd_y, 0.6)

# Strap the input gate and lead it to the left edge
say("routing in, x, out and out_b")
in_y = xdown.gate_strap("above")
hline("Metal1", 0.3, xdown.gates[-1][1], in_y, 0.29)
label("Metal1", "in", 0.5, in_y)

# Tie xup's gate to avss
up_gate_y = xup.gate_strap("below")
vline("Metal1", UP_GATE_X, avss_y, up_gate_y + 0.145, 0.29)

# Join the inverter and buffer gates through the channel
inv_gate_x = gate_link(xinv_n, xinv_p)
buf_gate_x = gate_link(xbuf_n, xbuf_p)

# Run x from the drains of xdown and xup to the inverter gate, and up for the hold capacitor
via(1, xdown.strip(1), (xdown.y1 + xdown.y2) / 2)
vline("Metal2", xdown.strip(1), (xdown.y1 + xdown.y2) / 2, CHANNEL_Y)
up_drain_x = xup.strip(1)
via(1, up_drain_x, (xup.y1 + xup.y2) / 2)

# Grow the pad on xup's short drain above the device, since alone it is under the least Metal1 area
rect("Metal1", up_drain_x - 0.145, xup.y1 + 0.005, up_drain_x + 0.145, xup.y2 + 0.2)
vline("Metal2", up_drain_x, CHANNEL_Y - 0.15, HIGH_Y)
hline("Metal2", xdown.strip(1) - 0.15, inv_gate_x + 0.145, CHANNEL_Y)
via(1, inv_gate_x, CHANNEL_Y)
label("Metal2", "x", 5.0, CHANNEL_Y)
stack(up_drain_x, HIGH_Y, 2, 3)

# Join the inverter drains to out, and carry out to the buffer gate
drain_drop(xinv_n, xinv_p, OUT_JOG_X)
hline("Metal2", OUT_JOG_X - 0.15, buf_gate_x + 0.145, CHANNEL_Y)
via(1, buf_gate_x, CHANNEL_Y)
label("Metal2", "out", OUT_JOG_X, CHANNEL_Y)
stack(OUT_JOG_X, LOW_Y, 2, 3)

# Join the buffer drains to out_b
drain_drop(xbuf_n, xbuf_p, OUT_B_JOG_X)
label("Metal2", "out_b", OUT_B_JOG_X, CHANNEL_Y)

# Place xlow, its bottom plate on out and its top plate led down to the avss tie
say("placing the capacitors")
Device("cmim", CAP_X, LOW_CAP_Y, anchor="MIM", w=f"{LOW_SIDE}u", l=f"{LOW_SIDE}u")
low_tab_x = CAP_X + LOW_SIDE / 2
rect("TopMetal1", low_tab_x - TAB_WIDTH / 2, 0.0, low_tab_x + TAB_WIDTH / 2, LOW_CAP_Y + 1.0)
top_via(low_tab_x, 0.63)
hline("Metal3", OUT_JOG_X, CAP_X - 0.3, LOW_Y)
stack(CAP_X - 0.3, LOW_Y, 3, 5)

# Place xhold, its bottom plate on x and its top plate led left to the avdd tie
Device("cmim", CAP_X, HOLD_CAP_Y, anchor="MIM", w=f"{HOLD_SIDE}u", l=f"{HOLD_SIDE}u")
hold_tab_x = CAP_X - 1.2
rect("TopMetal1", hold_tab_x - 0.63, avdd_y - TAB_WIDTH / 2, CAP_X + 1.0, avdd_y + TAB_WIDTH / 2)
top_via(hold_tab_x, avdd_y)
hline("Metal1", WELL_RIGHT - TIE_INSET - 0.5, hold_tab_x + 0.145, avdd_y, 0.6)
hline("Metal3", up_drain_x, CAP_X - 0.3, HIGH_Y)
stack(CAP_X - 0.3, HIGH_Y, 3, 5)

# Check the origin, since a layer below or left of 0,0 shifts the cell in Magic
box = drawing.top.dbbox()
if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
    sys.exit(f"pga_shift: lower-left corner at {box.left:.3f}, {box.bottom:.3f}, not at 0, 0")

# Write the cell
drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pga_shift.gds")
