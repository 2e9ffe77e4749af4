# Own rule checks on a drawn IHP cell

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TECH_FOLDER = "ihp-sg13g2/libs.tech/klayout/tech"
LAYER_PROPERTIES = "sg13g2.lyp"
STREAM_MAP = "sg13g2.map"

FEOL_LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd": "nSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell": "PWell.drawing",
    "pwell_block": "PWell.block",
    "nbulay": "nBuLay.drawing",
    "nbulay_block": "nBuLay.block",
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# Wide-line spacing of "SG13G2 Layout Rules", sections 5.16, 5.17 and 5.25, as
# (rule, width above which a line is wide, run above which it binds, least space), in um
METAL_N_RULES = [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60)]
SPACING_RULES = {
    "Metal1": [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)],
    "Metal2": METAL_N_RULES,
    "Metal3": METAL_N_RULES,
    "Metal4": METAL_N_RULES,
    "Metal5": METAL_N_RULES,
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}

LUB_LIMIT_UM = 20.0

# Print this distance when N+ has no tie in its well at all, so that the row fails
# on its limit while the spacing figure is still reported.
NO_TIE_UM = 1.0e6

# Search unit for LU.b, 0.01 nm, and the search's allowance before rounding up to 1 nm
SEARCH_UNIT_UM = 1.0e-5
ALLOWANCE_NM = 0.1
COARSE_SIDES = 64
SEARCH_STEPS = 64


class RuleError(Exception):
    pass


def say(message):
    print(f"rule_check: {message}", flush=True)


# Layer map

def read_layer_map(tech):
    tech = Path(tech)
    properties = tech / LAYER_PROPERTIES
    stream_map = tech / STREAM_MAP
    for path in (properties, stream_map):
        if not path.is_file():
            raise RuleError(f"layer map {path} not found")

    # Read names and sources from the layer properties
    try:
        root = ElementTree.parse(properties).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"layer map {properties} is not readable: {error}")
    sources = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
        if name and match:
            sources[name] = (int(match.group(1)), int(match.group(2)))

    # Read the stream map's drawing and pin datatypes of the metals
    streamed = {}
    for line in stream_map.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[3].isdigit() and fields[2].isdigit():
            purposes = fields[1].split(",")
            if "NET" in purposes:
                streamed[(fields[0], "drawing")] = (int(fields[2]), int(fields[3]))
            elif purposes == ["PIN", "LEFPIN"]:
                streamed[(fields[0], "pin")] = (int(fields[2]), int(fields[3]))

    layers = {}
    for key, name in FEOL_LAYERS.items():
        if name not in sources:
            raise RuleError(f"layer map {properties} has no {name}")
        layers[key] = sources[name]
    for metal in METALS:
        for purpose in ("drawing", "pin"):
            name = f"{metal}.{purpose}"
            if name not in sources or (metal, purpose) not in streamed:
                raise RuleError(f"layer maps in {tech} do not both give {name}")
            if sources[name] != streamed[(metal, purpose)]:
                raise RuleError(
                    f"{name} is {sources[name]} in {properties.name} but {streamed[(metal, purpose)]} in {stream_map.name}"
                )
            layers[f"{metal}.{purpose}"] = sources[name]
    return layers


# Layout

def read_top_cell(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {str(error).splitlines()[0]}")
    if layout.cells() == 0:
        raise RuleError(f"{path} holds no cell")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
        top = tops[0]

    # Flatten the top cell
    top.flatten(True)
    shapes = sum(top.shapes(index).size() for index in layout.layer_indexes())
    if shapes == 0:
        raise RuleError(f"{path} is empty: cell {top.name} holds no shape")
    say(f"top cell {top.name}, {shapes} shapes after flattening, database unit {layout.dbu * 1000:g} nm")
    return layout, top


def layer_region(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    region = db.Region(cell.shapes(index))
    region.merge()
    return region


# LU.b, substrate ties

def lub_domains(layout, cell, layers):
    """N+ area and substrate ties of each PWell that must be tied by itself.

    N+ is Activ in the derived nSD, NOT (pSD OR nSD.block) OR nSD.drawing, and in the
    derived PWell, NOT (NWell OR PWell.block) OR PWell.drawing. A tie is Activ AND pSD
    in that PWell. Neither needs a contact. ThickGateOx does not enter, so the N+ of an
    sg13_hv device counts like that of a thin one. Among the PCells, nmosHV draws its
    Activ with no implant layer, so it is N+. ptap1 draws Activ and pSD, so it is a
    tie. ntap1 and pmosHV lie in their own NWell, and rppd's pSD lies on poly, not on
    Activ, so none of these is N+ or a tie.
    """
    get = {key: layer_region(layout, cell, source) for key, source in layers.items()}
    activ = get["activ"]
    if activ.is_empty():
        return []

    # Derive PWell over the layout and a margin of 1 um
    margin = round(1.0 / layout.dbu)
    extent = db.Region(cell.bbox().enlarged(db.Vector(margin, margin)))
    pwell = (extent - (get["nwell"] + get["pwell_block"])) + get["pwell"]
    pwell.merge()
    nsd = (extent - (get["psd"] + get["nsd_block"])) + get["nsd"]
    nplus = activ & nsd
    ties = activ & get["psd"]

    # Split off PWell that lies wholly on nBuLay, which the buried layer isolates from
    # the substrate. The nBuLay that the kit grows from NWell lies inside the well, and
    # ntap1's own nBuLay stays under its NWell, so only drawn nBuLay under PWell counts.
    buried = get["nbulay"] - get["nbulay_block"]
    isolated = []
    substrate = db.Region()
    for polygon in pwell.each():
        part = db.Region(polygon)
        if not buried.is_empty() and (part - buried).is_empty():
            isolated.append(part)
        else:
            substrate.insert(polygon)

    domains = [("substrate", nplus & substrate, ties & substrate)]
    for number, part in enumerate(isolated, 1):
        domains.append((f"isolated PWell {number} at {part.bbox().center().to_dtype(layout.dbu)}", nplus & part, ties & part))
    return [domain for domain in domains if not domain[1].is_empty()]


def disk(radius, sides, outer):
    """Points, anticlockwise, of a polygon within (outer False) or around a disk of radius units."""
    # Widen by a unit each way, because vertices are rounded to the grid.
    reach = (radius + 1) / math.cos(math.pi / sides) if outer else radius - 1
    if reach <= 0:
        return None
    points = set()
    for k in range(sides):
        angle = 2 * math.pi * k / sides
        points.add((round(reach * math.cos(angle)), round(reach * math.sin(angle))))

    # Take the hull, because rounding can leave a vertex a little inside its neighbours.
    points = sorted(points)
    lower, upper = [], []
    for chain, ordered in ((lower, points), (upper, points[::-1])):
        for point in ordered:
            while len(chain) >= 2 and (
                (chain[-1][0] - chain[-2][0]) * (point[1] - chain[-2][1])
                - (chain[-1][1] - chain[-2][1]) * (point[0] - chain[-2][0])
            ) <= 0:
                chain.pop()
            chain.append(point)
    return lower[:-1] + upper[:-1]


def lowest_first(points):
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    """Minkowski sum of two convex polygons given anticlockwise, by merging their edges."""
    first, second = lowest_first(first), lowest_first(second)
    count_first, count_second = len(first), len(second)
    result = []
    i = j = 0
    while i < count_first or j < count_second:
        a, b = first[i % count_first], second[j % count_second]
        result.append(db.Point(a[0] + b[0], a[1] + b[1]))
        next_a, next_b = first[(i + 1) % count_first], second[(j + 1) % count_second]
        turn = (next_a[0] - a[0]) * (next_b[1] - b[1]) - (next_a[1] - a[1]) * (next_b[0] - b[0])
        if j >= count_second or (i < count_first and turn > 0):
            i += 1
        elif i >= count_first or turn < 0:
            j += 1
        else:
            i += 1
            j += 1
    return db.Polygon(result)


def convex_pieces(region):
    """Convex parts of a region as anticlockwise point lists."""
    pieces = []
    for polygon in region.decompose_convex_to_region().each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        pieces.append(points[::-1])
    return pieces


def uncovered(nplus, pieces, radius, sides, outer):
    """N+ left outside the ties swept by a polygon near a disk of radius units."""
    shape = disk(radius, sides, outer)
    swept = db.Region()
    for piece in pieces:
        if shape is None:
            swept.insert(db.Polygon([db.Point(*point) for point in piece]))
        else:
            swept.insert(convex_sum(piece, shape))
    return nplus - swept


def fine_sides(radius_units):
    # Keep the polygon's sag under 0.005 nm up to this radius, in sides that the
    # coarse polygon's divide so that the fine one contains it.
    radius_nm = radius_units * SEARCH_UNIT_UM * 1000
    sides = math.pi * math.sqrt(max(radius_nm, 1.0) / 0.01)
    return COARSE_SIDES * math.ceil(sides / COARSE_SIDES)


def bisect(holds, low, high):
    """Smallest radius in (low, high] at which holds is true, given that it is at high."""
    for _ in range(SEARCH_STEPS):
        if high - low <= 1:
            return high
        middle = (low + high) // 2
        if holds(middle):
            high = middle
        else:
            low = middle
    raise RuleError("LU.b search did not close within its step count")


def farthest_distance(nplus, ties, dbu):
    """Largest distance from a point of nplus to ties, in um, and where it is.

    The distance is bracketed by two bisections on the radius of a disk swept around
    the ties. Where no N+ is left outside the ties swept with a polygon inside the
    disk, no point lies farther than the radius, and where some is left outside the
    ties swept with a polygon around the disk, some point does. A 64-gon brackets the
    answer, then a polygon that sags under 0.005 nm closes it on the ties nearby.
    Coordinates are scaled to 0.01 nm so that rounding stays within the allowance.
    """
    scale = max(1, round(dbu / SEARCH_UNIT_UM))
    unit_nm = dbu / scale * 1000
    grow = db.ICplxTrans(float(scale))
    nplus = nplus.transformed(grow)
    ties = ties.transformed(grow)
    ties.merge()
    if (nplus - ties).is_empty():
        return 0.0, nplus.bbox().center().to_dtype(unit_nm / 1000)

    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    reach = 2 * high + max(abs(box.left), abs(box.right), abs(box.bottom), abs(box.top))
    if reach >= 2**31:
        raise RuleError("layout is too large for the LU.b search at 0.01 nm")
    pieces = convex_pieces(ties)

    # Bracket with the coarse polygon
    high = bisect(lambda radius: uncovered(nplus, pieces, radius, COARSE_SIDES, False).is_empty(), 0, high)
    low = bisect(lambda radius: uncovered(nplus, pieces, radius, COARSE_SIDES, True).is_empty(), 0, high) - 1
    say(f"LU.b: bracketed between {low * unit_nm / 1000:.3f} and {high * unit_nm / 1000:.3f} um")

    # Keep the N+ beyond the lower bound, and the ties that can reach it. The cut
    # uses the polygon inside the disk, which every fine polygon contains.
    candidates = uncovered(nplus, pieces, low, COARSE_SIDES, False) if low > 0 else nplus
    near = candidates.bbox().enlarged(db.Vector(high + 2, high + 2))
    pieces = convex_pieces(ties & db.Region(near))

    # Close the bracket with the fine polygon
    sides = fine_sides(high)
    high = bisect(lambda radius: uncovered(candidates, pieces, radius, sides, False).is_empty(), low, high)
    low = bisect(lambda radius: uncovered(candidates, pieces, radius, sides, True).is_empty(), low, high) - 1

    # Accept only a closed search
    low_nm, high_nm = low * unit_nm, high * unit_nm
    if high_nm - low_nm > ALLOWANCE_NM:
        raise RuleError(f"LU.b search left {low_nm:.4f} to {high_nm:.4f} nm open")
    where = uncovered(candidates, pieces, low, sides, True) if low > 0 else candidates
    location = next(where.each()).bbox().center().to_dtype(unit_nm / 1000)

    # Round up to 1 nm, less the search's allowance
    return math.ceil(high_nm - ALLOWANCE_NM) / 1000, location


def check_lub(layout, cell, layers):
    domains = lub_domains(layout, cell, layers)
    if not domains:
        say("LU.b: no N+ Activ outside NWell, nothing to judge, figure 0")
        return 0.0

    worst = 0.0
    for label, nplus, ties in domains:
        say(f"LU.b: {label}, {nplus.count()} N+ areas, {ties.count()} substrate ties")
        if ties.is_empty():
            say(f"LU.b: {label} has N+ at {nplus.bbox().center().to_dtype(layout.dbu)} and no tie, "
                f"rule broken, figure set to {NO_TIE_UM:g} um")
            worst = max(worst, NO_TIE_UM)
            continue
        distance, location = farthest_distance(nplus, ties, layout.dbu)
        verdict = "within" if distance <= LUB_LIMIT_UM else "beyond"
        say(f"LU.b: {label}, farthest N+ at ({location.x:.3f}, {location.y:.3f}) is {distance:.3f} um "
            f"from a tie, {verdict} {LUB_LIMIT_UM:g} um")
        worst = max(worst, distance)
    return worst


# Wide-line spacing

class Grid:
    """Bucket index of polygons by bounding box."""

    def __init__(self, polygons, pitch):
        self.pitch = pitch
        self.polygons = polygons
        self.buckets = {}
        for number, polygon in enumerate(polygons):
            for key in self.keys(polygon.bbox()):
                self.buckets.setdefault(key, []).append(number)

    def keys(self, box):
        for column in range(box.left // self.pitch, box.right // self.pitch + 1):
            for row in range(box.bottom // self.pitch, box.top // self.pitch + 1):
                yield column, row

    def near(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.buckets.get(key, ()))
        return [self.polygons[number] for number in sorted(found)]


def facing_runs(edge, space, grid):
    """Stretches along edge over which metal lies closer than space outside it.

    Returns (start, end, nearest) in units along the edge, and the gap boxes.
    """
    start, end = edge.p1, edge.p2
    length = math.hypot(end.x - start.x, end.y - start.y)
    along = ((end.x - start.x) / length, (end.y - start.y) / length)
    # Hulls run clockwise, so the outside lies to the left of an edge.
    outward = (-along[1], along[0])

    corners = [start, end,
               db.Point(round(end.x + space * outward[0]), round(end.y + space * outward[1])),
               db.Point(round(start.x + space * outward[0]), round(start.y + space * outward[1]))]
    strip = db.Region(db.Polygon(corners))
    pieces = db.Region()
    for polygon in grid.near(strip.bbox()):
        pieces.insert(polygon)
    pieces = pieces & strip

    spans = []
    for piece in pieces.each():
        offsets = [((point.x - start.x) * along[0] + (point.y - start.y) * along[1],
                    (point.x - start.x) * outward[0] + (point.y - start.y) * outward[1])
                   for point in piece.each_point_hull()]
        first = max(0.0, min(offset[0] for offset in offsets))
        last = min(length, max(offset[0] for offset in offsets))
        nearest = min(offset[1] for offset in offsets)
        if last > first:
            spans.append([first, last, nearest])

    # Join stretches that overlap or touch
    spans.sort()
    runs = []
    for span in spans:
        if runs and span[0] <= runs[-1][0][1]:
            runs[-1][0][1] = max(runs[-1][0][1], span[1])
            runs[-1][0][2] = min(runs[-1][0][2], span[2])
            runs[-1][1].append(span)
        else:
            runs.append([list(span), [span]])

    result = []
    for (first, last, nearest), members in runs:
        gaps = db.Region()
        for span in members:
            points = []
            for position, depth in ((span[0], 0), (span[1], 0), (span[1], span[2]), (span[0], span[2])):
                points.append(db.Point(round(start.x + position * along[0] + depth * outward[0]),
                                       round(start.y + position * along[1] + depth * outward[1])))
            gaps.insert(db.Polygon(points))
        result.append((first, last, nearest, gaps))
    return result


def spacing_violations(layout, cell, layers):
    """Places where a wide line has metal too close beside it over a long run.

    A line is wide where an opening by the rule's width leaves it, so erosion and
    growth of half the width keep only parts wider than the rule. The strip outside
    every edge of such a part that lies on the metal's outline is cut with the metal,
    and each stretch along the edge over which metal lies inside the strip is one run.
    Metal at exactly the least space only touches the strip, so it does not count.
    Coordinates are doubled so that half of every width is a whole unit. Both lines of a
    pair that are wide report the same gap, so gaps that overlap count once.
    """
    dbu = layout.dbu / 2
    double = db.ICplxTrans(2.0)
    found = []
    for metal in METALS:
        region = (layer_region(layout, cell, layers[f"{metal}.drawing"])
                  + layer_region(layout, cell, layers[f"{metal}.pin"])).transformed(double)
        region.merge()
        if region.is_empty():
            continue
        polygons = list(region.each())
        grid = Grid(polygons, max(1, round(20.0 / dbu)))
        outline = region.edges()

        for rule, width, run, space in SPACING_RULES[metal]:
            half = math.floor(width / dbu / 2 + 1e-6)
            wide = region.sized(-half).sized(half) & region
            edges = (wide.edges() & outline).merged()
            space_units = round(space / dbu)
            run_units = run / dbu
            say(f"{metal} {rule}: {len(polygons)} polygons, {edges.count()} edges beside lines wider than "
                f"{width:g} um")

            # Collect the gap of every long run
            places = []
            gaps = db.Region()
            for edge in edges.each():
                if edge.length() <= run_units:
                    continue
                for first, last, nearest, gap in facing_runs(edge, space_units, grid):
                    if last - first > run_units:
                        places.append((nearest * dbu, (last - first) * dbu, gap))
                        gaps += gap

            # Count gaps that overlap once, for each rule apart
            for merged in gaps.merged(True, 0).each():
                shared = db.Region(merged)
                members = [place for place in places if not (place[2] & shared).is_empty()]
                nearest = min(member[0] for member in members)
                longest = max(member[1] for member in members)
                center = merged.bbox().center()
                found.append((metal, rule, space, center.x * dbu, center.y * dbu, nearest, longest))
    return found


def check_spacing(layout, cell, layers):
    found = spacing_violations(layout, cell, layers)
    for metal, rule, space, x, y, nearest, longest in found:
        say(f"violation {metal} {rule} at ({x:.3f}, {y:.3f}): space {nearest:.3f} um under {space:g} um "
            f"over a run of {longest:.3f} um")
    if not found:
        say("wide-line spacing: no violation on Metal1 to Metal5 and TopMetal2")
    return len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of drawn IHP cells")
    parser.add_argument("gds", nargs="+", help="one GDS a cell")
    parser.add_argument("--top", help="cell to check, where a file has more than one top cell")
    parser.add_argument("--tech", help="folder of the kit's layer maps (default: under $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.tech:
            tech = Path(arguments.tech)
        elif os.environ.get("PDK_ROOT"):
            tech = Path(os.environ["PDK_ROOT"]) / TECH_FOLDER
        else:
            raise RuleError("PDK_ROOT is not set and no --tech is given")
        layers = read_layer_map(tech)
        say("layers " + ", ".join(f"{name} {source[0]}/{source[1]}" for name, source in layers.items()))

        # Check each cell, then report the worst over all of them
        worst_lub, violations = 0.0, 0
        for gds in arguments.gds:
            say(f"reading {gds}")
            layout, cell = read_top_cell(gds, arguments.top)
            lub = check_lub(layout, cell, layers)
            found = check_spacing(layout, cell, layers)
            say(f"{cell.name}: LU.b {lub:.3f} um, {found} wide-line spacing violations")
            worst_lub, violations = max(worst_lub, lub), violations + found
    except RuleError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        return 1

    print(f"lub_max_um = {worst_lub:.3f}")
    print(f"space_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
