# pga_amp layout

import os
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "MIM": (36, 0), "PolyRes": (128, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25)}
VIAS = {1: ("Via1", "Metal1", "Metal2"), 2: ("Via2", "Metal2", "Metal3"),
        3: ("Via3", "Metal3", "Metal4"), 4: ("Via4", "Metal4", "Metal5")}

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

# Well margins: ties sit 1.3 um inside the well, so that their own nBuLay lies
# inside the nBuLay that the deck grows 1 um inside every wide well (NBL.a).
TIE_INSET = 1.3
TIE_GAP = 0.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pga_amp")
if db.Library.library_by_name("SG13_dev") is None:
    sys.exit("pga_amp: the kit's PCell library SG13_dev is not registered")


def say(message):
    print(f"pga_amp: {message}", flush=True)


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(layer, x1, x2, y, width=0.3):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width=0.3):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via(level, x, y):
    cut, low, high = VIAS[level]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(low, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(high, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)

    # Widen the inner pads, which alone are under the least metal area
    for level in range(low + 1, high):
        rect(VIAS[level][1], x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def well(x1, y1, x2, y2):
    rect("NWell", x1, y1, x2, y2)
    rect("ThickGateOx", x1, y1, x2, y2)


def tie(pcell, x1, y, x2):
    """A tie strip 1 um high from x1 to x2. Returns the y of its Metal1."""
    Device(pcell, x1, y, w=f"{x2 - x1:.3f}u", l="1u")
    return y + 0.5


class Device:
    """A PCell placed with the lower left corner of its Activ, or of another anchor layer, at (x, y)."""

    def __init__(self, pcell, x, y, anchor="Activ", **parameters):
        cell = layout.create_cell(pcell, "SG13_dev", parameters)
        if cell is None:
            sys.exit(f"pga_amp: SG13_dev has no PCell {pcell}")
        extent = self._region(cell, anchor).bbox().to_dtype(layout.dbu)
        self.shift = db.DVector(x - extent.left, y - extent.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(self.shift)))
        box = extent.moved(self.shift)
        self.x1, self.y1, self.x2, self.y2 = box.left, box.bottom, box.right, box.top
        self.strips = self._columns(cell, "Metal1")
        self.gates = self._columns(cell, "GatPoly")

    @staticmethod
    def _region(cell, layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()

    def _columns(self, cell, layer):
        """Source and drain strips, or gate fingers, as (x1, x2), left to right."""
        boxes = [polygon.bbox().to_dtype(layout.dbu).moved(self.shift) for polygon in self._region(cell, layer).each()]
        return sorted((box.left, box.right) for box in boxes if box.height() >= self.y2 - self.y1)

    def strip(self, index):
        left, right = self.strips[index]
        return (left + right) / 2

    def even(self):
        return list(range(0, len(self.strips), 2))

    def odd(self):
        return list(range(1, len(self.strips), 2))

    def gate_y(self, side):
        return self.y1 - 0.35 if side == "below" else self.y2 + 0.35

    def gate_strap(self, side):
        """Poly strap over the gate ends with a contact on each finger, under a Metal1 bar. Returns its y."""
        y = self.gate_y(side)
        x1, x2 = self.gates[0][0], self.gates[-1][1]
        rect("GatPoly", x1, y - 0.2, x2, y + 0.2)
        for left, right in self.gates:
            x = (left + right) / 2
            rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        hline("Metal1", x1, x2, y, 0.29)
        return y

    def extend(self, indices, y):
        """Carry the Metal1 of the given strips from the Activ edge to y."""
        edge = self.y1 if y < self.y1 else self.y2
        for index in indices:
            x = self.strip(index)
            rect("Metal1", x - 0.08, edge, x + 0.08, y)

    def drain_bar(self, indices, y):
        """Join the given strips at y by Via1 and a Metal2 bar. Returns the bar's ends."""
        xs = [self.strip(index) for index in indices]
        for x in xs:
            via(1, x, y)
        hline("Metal2", xs[0] - 0.145, xs[-1] + 0.145, y)
        return xs[0] - 0.145, xs[-1] + 0.145


def shared_gate(first, last, side):
    """Join the gate straps of a row of devices in poly and Metal1."""
    y = first.gate_y(side)
    rect("GatPoly", first.gates[0][0], y - 0.2, last.gates[-1][1], y + 0.2)
    hline("Metal1", first.gates[0][0], last.gates[-1][1], y, 0.29)
    return y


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

# Write the cell
target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pga_amp.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
box = top.dbbox()
say(f"wrote {target}, {box.width():.1f} x {box.height():.1f} um")
