# pga_amp layout

import sys

from kit import TIE_GAP, TIE_INSET, Drawing

# Floorplan in um, Activ bottoms unless named otherwise
NMOS_Y = 2.0
N1_Y, N2_Y = 9.5, 10.7              # first-stage collectors in Metal2
PAIR_X, PAIR_GAP = 2.0, 1.0
PAIR_WELL_Y = 11.5                  # bottom of the pair's n-well
ROW2_Y, ROW1_Y = 14.4, 27.6         # the two rows of the pair, 10 um fingers
FB_Y, INP_Y = 26.4, 25.6            # gate tracks between the rows
OUT_X = 57.0                        # output bus in Metal3
CAP_X, CAP_Y, CAP_SIDE = 60.1, 0.6, 54.19
RC_X, RC_Y, RC_LENGTH = 53.0, 2.5, 6.06
SOURCE_WELL_Y = CAP_Y + CAP_SIDE + 1.9
TOP_Y = SOURCE_WELL_Y + 1.2


drawing = Drawing("pga_amp")
say, rect, hline, vline, label = drawing.say, drawing.rect, drawing.hline, drawing.vline, drawing.label
via, stack, well, tie, shared_gate = drawing.via, drawing.stack, drawing.well, drawing.tie, drawing.shared_gate
Device = drawing.device


# Place the substrate tie and the nmos thick oxide
say("placing the nmos row")
avss_y = tie("ptap1", 1.0, 0.0, 52.0)
rect("ThickGateOx", 0.5, -0.5, 52.4, 9.0)
label("Metal1", "avss", 20.0, avss_y)

# Place the power-down clamps, xm9 on n2 and xm8 on n1
xm9 = Device("nmosHV", 2.0, NMOS_Y, w="1u", l="0.45u", ng=1)
xm8 = Device("nmosHV", 5.0, NMOS_Y, w="1u", l="0.45u", ng=1)
for clamp, collector in ((xm9, N2_Y), (xm8, N1_Y)):
    clamp.extend([0], avss_y)
    clamp.gate_strap("above")
    via(1, clamp.strip(1), NMOS_Y + 0.5)
    vline("Metal2", clamp.strip(1), NMOS_Y + 0.5, collector + 0.15)
enable_y = shared_gate(xm9, xm8, "above")
label("Metal1", "en_b", (xm9.x2 + xm8.x1) / 2, enable_y)

# Place the mirror as dummy, xm3, xm4, xm4, xm3, dummy, each drain on the side away from the centre
mirror = [Device("nmosHV", 10.3 + k * 4.48, NMOS_Y, w="6u", l="3u", ng=1) for k in range(6)]
dummy_left, xm3_left, xm4_left, xm4_right, xm3_right, dummy_right = mirror
for dummy in (dummy_left, dummy_right):
    dummy.gate_strap("below")
    rect("Metal1", dummy.strip(0) - 0.08, avss_y, dummy.strip(1) + 0.08, dummy.y1)
for device in mirror[1:5]:
    device.gate_strap("above")
mirror_gate_y = shared_gate(xm3_left, xm3_right, "above")

# Tie the mirror sources down, the xm3 drains to the gate bar, and the xm4 drains up to n2
for device, source, drain in ((xm3_left, 0, 1), (xm4_left, 1, 0), (xm4_right, 0, 1), (xm3_right, 1, 0)):
    device.extend([source], avss_y)
    if device in (xm3_left, xm3_right):
        device.extend([drain], mirror_gate_y)
        continue
    x = device.strip(drain)
    stack(x, NMOS_Y + 3.0, 1, 3)
    vline("Metal3", x, NMOS_Y + 3.0 - 0.145, N2_Y + 0.145)
    via(2, x, N2_Y)

# Join the mirror gate to n1
mirror_centre = (xm4_left.x2 + xm4_right.x1) / 2
via(1, mirror_centre, mirror_gate_y)
vline("Metal2", mirror_centre, mirror_gate_y, N1_Y)

# Place the second-stage transistor, gate from n2 and drain to the output bus
xm5 = Device("nmosHV", 37.5, NMOS_Y, w="50u", l="1u", ng=10)
xm5.extend(xm5.even(), avss_y)
xm5_gate_y = xm5.gate_strap("above")
via(1, 45.0, xm5_gate_y)
vline("Metal2", 45.0, xm5_gate_y, N2_Y)
_, drain_end = xm5.drain_bar(xm5.odd(), NMOS_Y + 2.5)
hline("Metal2", drain_end, OUT_X + 0.145, NMOS_Y + 2.5)
via(2, OUT_X, NMOS_Y + 2.5)

# Run the first-stage collectors
hline("Metal2", xm8.strip(1) - 0.145, 35.8, N1_Y)
hline("Metal2", xm9.strip(1) - 0.145, 54.145, N2_Y)
label("Metal2", "n1", 8.0, N1_Y)
label("Metal2", "n2", 8.0, N2_Y)

# Place Rc with n2 at its top terminal and nc at its bottom terminal
say("placing Rc and Cc")
rc = Device("rppd", RC_X, RC_Y, anchor="PolyRes", w="2u", l=f"{RC_LENGTH}u")
rc_top, rc_bottom = rc.y2 + 0.28, rc.y1 - 0.28
vline("Metal1", RC_X + 1.0, rc_top, N2_Y + 0.145, 0.29)
via(1, RC_X + 1.0, N2_Y)
hline("Metal1", RC_X + 1.0, 58.745, rc_bottom)
stack(58.6, rc_bottom, 1, 5)
rect("Metal5", 58.3, rc_bottom - 0.6, CAP_X, rc_bottom + 0.6)

# Place Cc, with its bottom plate on nc and its top plate led out in TopMetal1 to the output bus
Device("cmim", CAP_X, CAP_Y, anchor="MIM", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
label("Metal5", "nc", CAP_X + CAP_SIDE / 2, CAP_Y + CAP_SIDE / 2)
rect("TopMetal1", OUT_X - 0.8, 29.0, CAP_X + 2.0, 31.0)
rect("TopVia1", OUT_X - 0.21, 29.79, OUT_X + 0.21, 30.21)
rect("Metal5", OUT_X - 0.4, 29.6, OUT_X + 0.4, 30.4)
stack(OUT_X, 30.0, 3, 5)

# Run the output bus from xm5 up to xm6
vline("Metal3", OUT_X, NMOS_Y + 2.5 - 0.145, TOP_Y + 7.5 + 0.145, 0.8)
label("Metal3", "out", OUT_X, 20.0)

# Place the pair rows in common centroid, A (xm1, fb, n1) and B (xm2, inp, n2), with a dummy at each end
say("placing the input pair")
tail_bottom_y = PAIR_WELL_Y + TIE_INSET + 0.5
tail_top_y = ROW1_Y + 10.0 + TIE_GAP + 0.5
nets = {"A": (FB_Y, N1_Y), "B": (INP_Y, N2_Y)}
rows = [(ROW1_Y, "ABBA", "below", tail_top_y, 1.0, 2.2), (ROW2_Y, "BAAB", "above", tail_bottom_y, 7.6, 6.4)]
for y, order, side, tail_y, stub, drop in rows:
    x = PAIR_X
    row = []
    for name in f"D{order}D":
        if name == "D":
            device = Device("pmosHV", x, y, w="10u", l="1u", ng=1)
        else:
            device = Device("pmosHV", x, y, w="60u", l="1u", ng=6)
        row.append((name, device))
        x = device.x2 + PAIR_GAP

    for name, device in row:
        gate_y = device.gate_strap(side)

        # Tie a dummy's gate and both strips to the tail
        if name == "D":
            edge = device.y1 if side == "below" else device.y2
            rect("Metal1", device.strip(0) - 0.08, gate_y, device.strip(1) + 0.08, edge)
            device.extend([0, 1], tail_y)
            continue

        # Take the gate to its track, the sources to the tail and the drains down to the collector
        track, collector = nets[name]
        vline("Metal1", device.x1 + stub, gate_y, track, 0.29)
        via(1, device.x1 + stub, track)
        device.extend(device.even(), tail_y)
        drain_y = device.y1 + 5.0
        device.drain_bar(device.odd(), drain_y)
        via(2, device.x1 + drop, drain_y)
        vline("Metal3", device.x1 + drop, collector - 0.145, drain_y + 0.145)
        via(2, device.x1 + drop, collector)
pair_right = x - PAIR_GAP

# Draw the pair's well with a tail tie above and below, joined at both ends
well_right = pair_right + 2.0
well(0.0, PAIR_WELL_Y, well_right, tail_top_y + 0.5 + TIE_INSET)
tie("ntap1", TIE_INSET, tail_bottom_y - 0.5, well_right - TIE_INSET)
tie("ntap1", TIE_INSET, tail_top_y - 0.5, well_right - TIE_INSET)
for x in (1.5, well_right - 1.5):
    vline("Metal1", x, tail_bottom_y, tail_top_y, 0.4)
label("Metal1", "tail", 20.0, tail_top_y)

# Run the gate tracks out of the pair
hline("Metal2", 0.8, well_right - 0.8, FB_Y)
hline("Metal2", 0.8, well_right - 0.8, INP_Y)
label("Metal2", "fb", 1.0, FB_Y)
label("Metal2", "inp", 1.0, INP_Y)

# Place the tail source in two halves and the output source, in one well on avdd
say("placing the tail and output source")
avdd_y = TOP_Y + 10.0 + TIE_GAP + 0.5
xm7_left = Device("pmosHV", 2.0, TOP_Y, w="200u", l="1u", ng=20)
xm7_right = Device("pmosHV", xm7_left.x2 + 1.0, TOP_Y, w="200u", l="1u", ng=20)
xm6 = Device("pmosHV", xm7_right.x2 + 1.0, TOP_Y + 5.0, w="60u", l="1u", ng=12)
source_right = xm6.x2 + 2.0
well(0.0, SOURCE_WELL_Y, source_right, avdd_y + 0.5 + TIE_INSET)
tie("ntap1", TIE_INSET, avdd_y - 0.5, source_right - TIE_INSET)
label("Metal1", "avdd", 20.0, avdd_y)

# Join the tail source's gates to vbp and its drains to the pair's tail tie
for device in (xm7_left, xm7_right):
    device.extend(device.even(), avdd_y)
    device.gate_strap("below")
    device.drain_bar(device.odd(), TOP_Y + 5.0)
vbp_y = shared_gate(xm7_left, xm7_right, "below")
label("Metal1", "vbp", 10.0, vbp_y)
hline("Metal2", xm7_left.strip(1), xm7_right.strip(len(xm7_right.strips) - 2), TOP_Y + 5.0)
for x in (6.0, 20.0, 34.0):
    vline("Metal2", x, tail_top_y, TOP_Y + 5.0)
    via(1, x, tail_top_y)

# Join the output source's gates to vbpo and its drains to the output bus
xm6.extend(xm6.even(), avdd_y)
vbpo_y = xm6.gate_strap("below")
label("Metal1", "vbpo", (xm6.x1 + xm6.x2) / 2, vbpo_y)
drain_start, _ = xm6.drain_bar(xm6.odd(), TOP_Y + 7.5)
hline("Metal2", OUT_X - 0.145, drain_start, TOP_Y + 7.5)
via(2, OUT_X, TOP_Y + 7.5)

# Place the anti-saturation clamp between the pair and the output bus, xm11 and xm12 above the n2 bus
say("placing the anti-saturation clamp")
CLAMP_X, CLAMP_Y = 48.0, 12.0
rect("ThickGateOx", 46.68, 11.0, 56.0, 19.0)
xm11 = Device("nmosHV", CLAMP_X, CLAMP_Y, w="1.04u", l="1u", ng=1)
xm12 = Device("nmosHV", CLAMP_X + 2.4, CLAMP_Y, w="10u", l="1u", ng=2)

# Tie xm11's source down to the nmos row's substrate tie through Metal3
source_x = xm11.strip(0)
rect("Metal1", source_x - 0.08, CLAMP_Y - 0.9, source_x + 0.08, CLAMP_Y)
stack(source_x, CLAMP_Y - 0.7, 1, 3)
vline("Metal3", source_x, avss_y - 0.145, CLAMP_Y - 0.7 + 0.145)
stack(source_x, avss_y, 1, 3)

# Make xm11 a diode and join its gate to xm12's
diode_y = xm11.gate_strap("above")
hline("Metal1", xm11.gates[-1][1], xm11.strip(1) + 0.08, diode_y, 0.29)
rect("Metal1", xm11.strip(1) - 0.08, xm11.y2, xm11.strip(1) + 0.08, diode_y)
clamp_gate_y = xm12.gate_strap("above")
vclamp_x = xm11.gates[0][0] + 0.15
vline("Metal1", vclamp_x, diode_y, clamp_gate_y, 0.29)
hline("Metal1", vclamp_x, xm12.gates[0][0], clamp_gate_y, 0.29)

# Take xm12's sources down to the n2 bus and its drain out to avdd in Metal2
for index in xm12.even():
    xm12.extend([index], N2_Y - 0.145)
    via(1, xm12.strip(index), N2_Y)
CLAMP_AVDD_X = 55.4
drain_y = CLAMP_Y + 2.5
via(1, xm12.strip(1), drain_y)
hline("Metal2", xm12.strip(1) - 0.145, CLAMP_AVDD_X + 0.145, drain_y)

# Place xm10 in a small well that joins the output source's well, with its own tie
WELL_X1, WELL_X2, WELL_Y = 47.4, 55.8, 44.0
well(WELL_X1, WELL_Y, WELL_X2, SOURCE_WELL_Y)
clamp_avdd_y = tie("ntap1", WELL_X1 + TIE_INSET, WELL_Y + TIE_INSET - 0.5 + 0.5, WELL_X2 - TIE_INSET)
xm10 = Device("pmosHV", WELL_X1 + 1.6, WELL_Y + 3.6, w="5u", l="1u", ng=1)
xm10.extend([0], clamp_avdd_y)
hline("Metal1", WELL_X2 - TIE_INSET - 0.5, CLAMP_AVDD_X + 0.145, clamp_avdd_y, 0.29)
vline("Metal2", CLAMP_AVDD_X, drain_y - 0.145, clamp_avdd_y + 0.145)
via(1, CLAMP_AVDD_X, clamp_avdd_y)

# Join the clamp's well tie to the avdd tie at the top through Metal3
RISER_X = 52.0
stack(RISER_X, clamp_avdd_y, 1, 3)
vline("Metal3", RISER_X, clamp_avdd_y - 0.145, avdd_y + 0.145)
stack(RISER_X, avdd_y, 1, 3)

# Run vclamp from xm11 up to xm10's drain in Metal2
via(1, vclamp_x, clamp_gate_y)
vclamp_y = xm10.y1 + 1.5
vline("Metal2", vclamp_x, clamp_gate_y - 0.145, vclamp_y + 0.145)
via(1, xm10.strip(1), vclamp_y)
hline("Metal2", vclamp_x - 0.145, xm10.strip(1) + 0.145, vclamp_y)
label("Metal2", "vclamp", vclamp_x, 30.0)

# Bring vbpo from xm6's gate strap down to xm10's gate
bias_gate_y = xm10.gate_strap("above")
VBPO_X = 53.3
hline("Metal1", xm10.gates[-1][1], VBPO_X + 0.145, bias_gate_y, 0.29)
via(1, VBPO_X, bias_gate_y)
feed_x = xm6.gates[0][0] + 0.2
feed_y = SOURCE_WELL_Y - 0.5
via(1, feed_x, vbpo_y)
vline("Metal2", feed_x, feed_y - 0.145, vbpo_y + 0.145)
hline("Metal2", VBPO_X - 0.145, feed_x + 0.145, feed_y)
vline("Metal2", VBPO_X, bias_gate_y - 0.145, feed_y + 0.145)

# Write the cell
drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pga_amp.gds")
