# pga_ladder layout

import sys

from kit import Drawing

# Array in um, PolyRes of unit 0 at the origin before the cell is moved to 0,0
UNIT_W, UNIT_L = 5.2, 40.0
PITCH = 6.2                          # 1 um between bodies keeps SalBlock and EXTBlock apart
UNITS = 18                           # 16 units and a dummy at each end
BAR = 0.43                           # the PCell's contact bar, 0.13 to 0.43 um past the body
STRAP = 1.2                          # Metal1 past the bar at every junction

# Rows above the array: sense vias, top ties, the jump band and the pin edge
SENSE_Y = UNIT_L + 1.1
TOP_TIE_Y = 43.0
BAND_Y1, BAND_Y2 = 45.0, 51.0
EDGE_Y = 52.0
WIDEN_Y = 42.3                       # force wires widen above the straps

# Rows below the array
LOW_BAND_Y1, LOW_BAND_Y2 = -7.4, -2.4
T16_Y = -9.0
BOTTOM_TIE_Y = -11.0
LEFT_TIE_X = -2.4
T16_X = -3.5
SENSE_W = 0.4

# Chain from out to vcm as (unit, end where the current enters); each unit leaves at its other end.
# The halves of the 8- and 4-unit segments are joined by jumps, which add only to their own segment.
CHAIN = [
    (16, "top"), (15, "bottom"), (14, "top"), (13, "bottom"),
    (1, "top"), (2, "bottom"), (3, "top"), (4, "bottom"),
    (5, "top"), (6, "bottom"), (12, "top"), (11, "bottom"),
    (10, "top"), (7, "bottom"),
    (8, "top"),
    (9, "bottom"),
]
TAPS = {"t2": (4, 5), "t8": (7, 8), "t4": (10, 11), "t16": (8, 9)}
TOP_JUMPS = {"Metal3": (6, 12), "Metal4": (13, 1)}
DUMMIES = (0, 17)

drawing = Drawing("pga_ladder")
say, rect, hline, vline, label = drawing.say, drawing.rect, drawing.hline, drawing.vline, drawing.label
via, via_array, tie = drawing.via, drawing.via_array, drawing.tie
Device = drawing.device


def left(unit):
    return unit * PITCH


def right(unit):
    return unit * PITCH + UNIT_W


def centre(unit):
    return unit * PITCH + UNIT_W / 2


def end_metal(first, last, end, reach=STRAP):
    """Metal1 over the contact bars of units first to last at one end, reaching past the bars."""
    if end == "top":
        rect("Metal1", left(first) + 0.02, UNIT_L + 0.13, right(last) - 0.02, UNIT_L + BAR + reach)
    else:
        rect("Metal1", left(first) + 0.02, -BAR - reach, right(last) - 0.02, -0.13)


# Place the units in one row, every one the same PCell geometry
say("placing 16 units and 2 dummies")
for k in range(UNITS):
    Device("rppd", left(k), 0.0, anchor="PolyRes", w=f"{UNIT_W}u", l=f"{UNIT_L}u")

# Join neighbours in the chain at their shared end
say("joining the chain")
for (unit, entry), (following, _) in zip(CHAIN, CHAIN[1:]):
    exit_end = "bottom" if entry == "top" else "top"
    if abs(unit - following) == 1:
        end_metal(min(unit, following), max(unit, following), exit_end)

# Lead each tap out from the middle of its junction on its own Metal2 sense wire.
# t16 lies at the other end of the single units from t8 and vcm, so its wire runs
# under the array and round its left end to keep every pin on the top edge.
for name, (first, second) in TAPS.items():
    x = (right(first) + left(second)) / 2
    if name == "t16":
        y = -BAR - STRAP / 2
        via(1, x, y)
        vline("Metal2", x, T16_Y - SENSE_W / 2, y + 0.145, SENSE_W)
        hline("Metal2", T16_X - SENSE_W / 2, x + SENSE_W / 2, T16_Y, SENSE_W)
        vline("Metal2", T16_X, T16_Y - SENSE_W / 2, EDGE_Y, SENSE_W)
        label("Metal2", name, T16_X, EDGE_Y - 0.5)
        continue
    via(1, x, SENSE_Y)
    vline("Metal2", x, SENSE_Y - 0.145, EDGE_Y, SENSE_W)
    label("Metal2", name, x, EDGE_Y - 0.5)

# Jump between the halves of the 8- and 4-unit segments over the top, in Metal4 and Metal3
say("drawing the jumps")
vias = {}
for metal, (first, second) in TOP_JUMPS.items():
    for unit in (first, second):
        x1, x2 = left(unit) + 0.1, right(unit) - 0.1
        end_metal(unit, unit, "top", reach=2.0)
        vias[1] = vias.get(1, 0) + via_array(1, x1, UNIT_L + BAR + 0.1, x2, UNIT_L + BAR + 2.0)
        rect("Metal2", x1, UNIT_L + BAR + 0.1, x2, BAND_Y2)
        rect("Metal3", x1, BAND_Y1, x2, BAND_Y2)
        vias[2] = vias.get(2, 0) + via_array(2, x1, BAND_Y1, x2, BAND_Y2)
        if metal == "Metal4":
            rect("Metal4", x1, BAND_Y1, x2, BAND_Y2)
            vias[3] = vias.get(3, 0) + via_array(3, x1, BAND_Y1, x2, BAND_Y2)
    low, high = sorted((first, second))
    rect(metal, left(low) + 0.1, BAND_Y1, right(high) - 0.1, BAND_Y2)
say("jump vias: " + ", ".join(f"{count} Via{level}" for level, count in sorted(vias.items())))

# Jump the 2-unit segment under the centre in Metal1, below the t16 junction
for unit in (7, 10):
    end_metal(unit, unit, "bottom", reach=-LOW_BAND_Y1 - BAR)
rect("Metal1", left(7) + 0.02, LOW_BAND_Y1, right(10) - 0.02, LOW_BAND_Y2)

# Run the force wires up in Metal1 from the bars, with no via in the current path
say("drawing the force wires")
force = {"vcm": (9, centre(9) - 12.2, centre(9) + 12.2), "out": (16, centre(16) - 4.8, centre(16) + 4.2)}
for name, (unit, x1, x2) in force.items():
    rect("Metal1", left(unit) - 0.4, UNIT_L + 0.13, right(unit) + 0.4, WIDEN_Y + 0.5)
    rect("Metal1", x1, WIDEN_Y, x2, EDGE_Y)
    label("Metal1", name, (x1 + x2) / 2, EDGE_Y - 0.5)

# Tie the substrate around the array, the top ties broken where the force wires leave
say("placing the substrate ties")
right_tie_x = right(UNITS - 1) + 1.4
avss_y = tie("ptap1", LEFT_TIE_X, BOTTOM_TIE_Y, right_tie_x + 1.0)
label("Metal1", "avss", centre(UNITS // 2), avss_y)
for x in (LEFT_TIE_X, right_tie_x):
    Device("ptap1", x, BOTTOM_TIE_Y + 1.6, w="1u", l=f"{TOP_TIE_Y - 0.6 - BOTTOM_TIE_Y - 1.6:.3f}u")
    rect("Metal1", x + 0.08, BOTTOM_TIE_Y + 0.5, x + 0.92, TOP_TIE_Y + 0.5)
breaks = sorted(force.values(), key=lambda wire: wire[1])
edges = [LEFT_TIE_X] + [x for _, x1, x2 in breaks for x in (x1 - 1.0, x2 + 1.0)] + [right_tie_x + 1.0]
for x1, x2 in zip(edges[::2], edges[1::2]):
    tie("ptap1", x1, TOP_TIE_Y, x2)

# Tie both ends of each dummy to the side ties
for unit, tie_x in zip(DUMMIES, (LEFT_TIE_X + 0.5, right_tie_x + 0.5)):
    for y1, y2 in ((-BAR, -0.13), (UNIT_L + 0.13, UNIT_L + BAR)):
        rect("Metal1", min(tie_x, left(unit) + 0.02), y1, max(tie_x, right(unit) - 0.02), y2)

# Write the cell with its lower left corner at 0,0
dx, dy = drawing.to_origin()
say(f"moved by {-dx:.3f}, {-dy:.3f} um to the origin")
drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pga_ladder.gds")
