# Own rule check tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rule_check  # noqa: E402

# GDS numbers from the layer table of "SG13G2 Layout Rules", chapter 2
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def write_gds(path, shapes, top="cell", extra_tops=()):
    """Boxes in um, as {(layer, datatype): [(left, bottom, right, top), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for source, boxes in shapes.items():
        index = layout.layer(*source)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    for name in extra_tops:
        other = layout.create_cell(name)
        other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run_check(capsys, *arguments):
    code = rule_check.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return code, figures, output.out, output.err


def check(capsys, tmp_path, shapes, name="case.gds"):
    code, figures, out, err = run_check(capsys, write_gds(tmp_path / name, shapes))
    assert code == 0, err
    return figures, out


def tie(x, y, size=1.0):
    return (x, y, x + size, y + size)


def ptap(*boxes):
    """Activ and pSD of substrate ties."""
    return {ACTIV: list(boxes), PSD: [(left - 0.1, bottom - 0.1, right + 0.1, top + 0.1) for left, bottom, right, top in boxes]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for source, boxes in group.items():
            shapes.setdefault(source, []).extend(boxes)
    return shapes


def assert_failed(capsys, message, *arguments):
    code, figures, out, err = run_check(capsys, *arguments)
    print(f"  exit {code}: {err.strip()}")
    assert code != 0
    assert not figures
    assert re.search(message, err)


# LU.b, known distances

def test_lub_clean(tmp_path, capsys):
    shapes = merge(ptap(tie(0, 0)), {ACTIV: [(3, 0, 6, 1)]})
    figures, _ = check(capsys, tmp_path, shapes)
    print(f"  far edge 5 um from the tie, read {figures['lub_max_um']} um")
    assert figures["lub_max_um"] == pytest.approx(5.0, abs=1e-9)


def test_lub_violation(tmp_path, capsys):
    shapes = merge(ptap(tie(0, 0)), {ACTIV: [(3, 0, 26, 1)]})
    figures, out = check(capsys, tmp_path, shapes)
    print(f"  far edge 25 um from the tie, read {figures['lub_max_um']} um")
    assert figures["lub_max_um"] == pytest.approx(25.0, abs=1e-9)
    assert "beyond 20 um" in out


@pytest.mark.parametrize("far, expected", [(21.0, 20.0), (21.001, 20.001)])
def test_lub_at_and_past_limit_straight(tmp_path, capsys, far, expected):
    shapes = merge(ptap(tie(0, 0)), {ACTIV: [(10, 0, far, 1)]})
    figures, _ = check(capsys, tmp_path, shapes)
    print(f"  far edge {far - 1:.3f} um from the tie, read {figures['lub_max_um']:.3f} um")
    assert figures["lub_max_um"] == pytest.approx(expected, abs=1e-9)
    assert (figures["lub_max_um"] <= 20) == (expected <= 20)


@pytest.mark.parametrize("corner, expected", [((13, 17), 20.0), ((13.001, 17), 20.001)])
def test_lub_at_and_past_limit_diagonal(tmp_path, capsys, corner, expected):
    # The far corner lies 12 um and 16 um off the tie's corner, 20 um in a straight
    # line, which an octagon grown from the tie would already reach at 19.8 um.
    x, y = corner
    shapes = merge(ptap(tie(0, 0)), {ACTIV: [(x - 1, y - 1, x, y)]})
    figures, _ = check(capsys, tmp_path, shapes)
    print(f"  far corner at {corner}, read {figures['lub_max_um']:.3f} um, expected {expected:.3f}")
    assert figures["lub_max_um"] == pytest.approx(expected, abs=1e-9)


def test_lub_worst_point_inside_area(tmp_path, capsys):
    # Every corner of the bar lies 0.2 um from a tie, but its middle is 19 um away.
    shapes = merge(ptap((0, 0, 1, 1), (39, 0, 40, 1)), {ACTIV: [(1.2, 0, 38.8, 1)]})
    figures, out = check(capsys, tmp_path, shapes)
    print(f"  bar between two ties, read {figures['lub_max_um']:.3f} um")
    assert figures["lub_max_um"] == pytest.approx(19.0, abs=1e-9)
    assert "(20.000, " in out


@pytest.mark.parametrize("order", ["near first", "far first"])
@pytest.mark.parametrize("far_side", ["left", "right"])
def test_lub_worst_of_two(tmp_path, capsys, order, far_side):
    # One area reaches 7.5 um from the tie and the other 12.25 um, on either side.
    if far_side == "right":
        near, far = (-7.5, 0, -2, 1), (9, 0, 13.25, 1)
    else:
        near, far = (3, 0, 8.5, 1), (-12.25, 0, -9, 1)
    areas = [near, far] if order == "near first" else [far, near]
    shapes = merge(ptap(tie(0, 0)), {ACTIV: areas})
    figures, _ = check(capsys, tmp_path, shapes)
    print(f"  {order}, far area on the {far_side}, read {figures['lub_max_um']:.3f} um")
    assert figures["lub_max_um"] == pytest.approx(12.25, abs=1e-9)


# LU.b, which Activ counts

def test_lub_no_nplus(tmp_path, capsys):
    shapes = merge(ptap(tie(0, 0)), {METAL1: [(0, 0, 1, 1)]})
    figures, out = check(capsys, tmp_path, shapes)
    print(f"  ties alone, read {figures['lub_max_um']} um")
    assert figures["lub_max_um"] == 0
    assert "no N+ Activ outside NWell" in out


def test_lub_no_tie(tmp_path, capsys):
    figures, out = check(capsys, tmp_path, {ACTIV: [(0, 0, 1, 1)]})
    print(f"  N+ with no tie, read {figures['lub_max_um']:g} um")
    assert figures["lub_max_um"] == rule_check.NO_TIE_UM
    assert "no tie, rule broken" in out


def test_lub_well_activ_not_counted(tmp_path, capsys):
    # Both pieces of Activ far off lie in NWell, one of them pSD, so neither is N+ in
    # the substrate nor a tie, and the near area alone is judged.
    well = {NWELL: [(40, -5, 90, 10)], ACTIV: [(45, 0, 50, 1)], PSD: [(59.9, -0.1, 80.1, 1.1)]}
    shapes = merge(ptap(tie(0, 0)), {ACTIV: [(3, 0, 5, 1), (60, 0, 80, 1)]}, well)
    figures, _ = check(capsys, tmp_path, shapes)
    print(f"  N+ and P+ in NWell left out, read {figures['lub_max_um']:.3f} um")
    assert figures["lub_max_um"] == pytest.approx(4.0, abs=1e-9)


def test_lub_tie_in_well_not_a_tie(tmp_path, capsys):
    # The pSD Activ at 2 um sits in NWell, so the tie 10 um away is the nearest.
    shapes = merge(ptap(tie(-10, 0)), {ACTIV: [(2, 0, 3, 1), (-1, 0, 0, 1)], PSD: [(1.9, -0.1, 3.1, 1.1)],
                                       NWELL: [(1.5, -1, 3.5, 2)]})
    figures, _ = check(capsys, tmp_path, shapes)
    print(f"  tie in NWell left out, read {figures['lub_max_um']:.3f} um")
    assert figures["lub_max_um"] == pytest.approx(9.0, abs=1e-9)


def test_lub_blocked_nsd_not_counted(tmp_path, capsys):
    shapes = merge(ptap(tie(0, 0)), {ACTIV: [(3, 0, 4, 1), (30, 0, 31, 1)], NSD_BLOCK: [(29, -1, 32, 2)]})
    figures, _ = check(capsys, tmp_path, shapes)
    print(f"  Activ under nSD block left out, read {figures['lub_max_um']:.3f} um")
    assert figures["lub_max_um"] == pytest.approx(3.0, abs=1e-9)


def test_lub_isolated_pwell_needs_own_tie(tmp_path, capsys):
    # The N+ sits in PWell ringed by NWell on nBuLay, and the only tie lies outside.
    ring = [(10, 10, 30, 12), (10, 28, 30, 30), (10, 12, 12, 28), (28, 12, 30, 28)]
    shapes = merge(ptap(tie(5, 5)), {ACTIV: [(19, 19, 21, 21)], NWELL: ring, NBULAY: [(10, 10, 30, 30)]})
    figures, out = check(capsys, tmp_path, shapes)
    print(f"  isolated PWell with no tie of its own, read {figures['lub_max_um']:g} um")
    assert figures["lub_max_um"] == rule_check.NO_TIE_UM
    assert "isolated PWell 1" in out

    shapes = merge(shapes, ptap(tie(15, 15)))
    figures, _ = check(capsys, tmp_path, shapes, "tied.gds")
    print(f"  with a tie inside, read {figures['lub_max_um']:.3f} um, 5 um by 5 um off its corner")
    assert figures["lub_max_um"] == pytest.approx(7.071, abs=1e-9)


# Wide-line spacing

def beside(source, width, space, neighbour=0.2, length=3.0, offset=0.0):
    """A line of width and length, and a neighbour as long above it at space."""
    top = width + space
    return {source: [(0, 0, length, width), (offset, top, offset + length, top + neighbour)]}


def violations(capsys, tmp_path, shapes):
    figures, out = check(capsys, tmp_path, shapes)
    lines = [line for line in out.splitlines() if "violation " in line and "no violation" not in line]
    for line in lines:
        print(f"  {line}")
    assert figures["space_violations"] == len(lines)
    return lines


@pytest.mark.parametrize("source, width, space, rule, found", [
    (METAL1, 0.5, 0.219, "M1.e", 1),
    (METAL1, 0.5, 0.220, "M1.e", 0),
    (METAL2, 0.5, 0.239, "Mn.e", 1),
    (METAL2, 0.5, 0.240, "Mn.e", 0),
])
def test_space_at_limit(tmp_path, capsys, source, width, space, rule, found):
    lines = violations(capsys, tmp_path, beside(source, width, space))
    print(f"  {rule} at {space} um, {len(lines)} found")
    assert len(lines) == found
    if found:
        name = "Metal1" if source == METAL1 else "Metal2"
        assert f"{name} {rule} at (1.500, 0.6" in lines[0]
        assert f"space {space:.3f} um" in lines[0]
        assert "run of 3.000 um" in lines[0]


@pytest.mark.parametrize("source, width, space, found", [
    (METAL1, 0.30, 0.19, 0),
    (METAL1, 0.301, 0.19, 1),
    (METAL2, 0.39, 0.22, 0),
    (METAL2, 0.391, 0.22, 1),
])
def test_space_narrow_line(tmp_path, capsys, source, width, space, found):
    # Both lines are as wide as the first, so a line at the width limit is not wide.
    top = width + space
    shapes = {source: [(0, 0, 3, width), (0, top, 3, top + width)]}
    lines = violations(capsys, tmp_path, shapes)
    print(f"  lines {width} um wide at {space} um, {len(lines)} found")
    assert len(lines) == found


@pytest.mark.parametrize("overlap, found", [(1.0, 0), (0.5, 0), (1.01, 1)])
def test_space_short_run(tmp_path, capsys, overlap, found):
    shapes = beside(METAL1, 0.5, 0.2, offset=3 - overlap)
    lines = violations(capsys, tmp_path, shapes)
    print(f"  run of {overlap} um at 0.2 um, {len(lines)} found")
    assert len(lines) == found


@pytest.mark.parametrize("source, name, rule", [(METAL1, "Metal1", "M1.f"), (METAL3, "Metal3", "Mn.f")])
@pytest.mark.parametrize("width, space, length, found", [
    (10.5, 0.5, 12, 1),
    (10.5, 0.6, 12, 0),
    (10.0, 0.5, 12, 0),
    (10.5, 0.5, 10, 0),
])
def test_space_wide_and_long(tmp_path, capsys, source, name, rule, width, space, length, found):
    shapes = beside(source, width, space, neighbour=1.0, length=length)
    lines = violations(capsys, tmp_path, shapes)
    print(f"  {name} {width} um wide, {length} um run at {space} um, {len(lines)} found")
    assert len(lines) == found
    if found:
        assert f"{name} {rule} " in lines[0]
        assert "space 0.500 um under 0.6 um" in lines[0]


@pytest.mark.parametrize("width, space, length, found", [
    (6.0, 4.9, 60, 1),
    (6.0, 5.0, 60, 0),
    (5.0, 4.9, 60, 0),
    (6.0, 4.9, 50, 0),
])
def test_space_topmetal2(tmp_path, capsys, width, space, length, found):
    shapes = beside(TOPMETAL2, width, space, neighbour=2.0, length=length)
    lines = violations(capsys, tmp_path, shapes)
    print(f"  TopMetal2 {width} um wide, {length} um run at {space} um, {len(lines)} found")
    assert len(lines) == found
    if found:
        assert "TopMetal2 TM2.bR " in lines[0]
        assert "space 4.900 um under 5 um" in lines[0]


def test_space_two_wide_lines_once(tmp_path, capsys):
    lines = violations(capsys, tmp_path, beside(METAL1, 0.5, 0.2, neighbour=0.5))
    assert len(lines) == 1


def test_space_both_sides(tmp_path, capsys):
    shapes = {METAL2: [(0, 0, 3, 0.5), (0, 0.7, 3, 0.9), (0, -0.4, 3, -0.2)]}
    lines = violations(capsys, tmp_path, shapes)
    assert len(lines) == 2


def test_space_notch(tmp_path, capsys):
    shapes = {METAL1: [(0, 0, 1.2, 0.5), (0, 0.5, 0.5, 3), (0.7, 0.5, 1.2, 3)]}
    lines = violations(capsys, tmp_path, shapes)
    assert len(lines) == 1
    assert "run of 2.500 um" in lines[0]


def test_space_pin_shape_is_metal(tmp_path, capsys):
    shapes = {METAL1_PIN: [(0, 0, 3, 0.5)], METAL1: [(0, 0.7, 3, 0.86)]}
    lines = violations(capsys, tmp_path, shapes)
    assert len(lines) == 1


def test_space_jogged_neighbour(tmp_path, capsys):
    # Neither step of the neighbour runs past 1 um, but together they do at under 0.22 um.
    shapes = {METAL1: [(0, 0, 3, 0.5), (0, 0.7, 0.8, 0.9), (0.8, 0.71, 1.6, 0.91)]}
    lines = violations(capsys, tmp_path, shapes)
    assert len(lines) == 1
    assert "space 0.200 um" in lines[0]


# Inputs that must fail

def test_missing_gds(tmp_path, capsys):
    assert_failed(capsys, "not found", tmp_path / "absent.gds")


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no GDS stream\n" * 20)
    assert_failed(capsys, "not a readable layout", path)


def test_truncated_gds(tmp_path, capsys):
    whole = write_gds(tmp_path / "whole.gds", beside(METAL1, 0.5, 0.3))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:100])
    assert_failed(capsys, "not a readable layout", path)


def test_empty_gds(tmp_path, capsys):
    assert_failed(capsys, "is empty", write_gds(tmp_path / "empty.gds", {}))

    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    assert_failed(capsys, "holds no cell", path)

    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    assert_failed(capsys, "not a readable layout", path)


def test_two_top_cells(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", merge(ptap(tie(0, 0)), {ACTIV: [(3, 0, 6, 1)]}), extra_tops=["spare"])
    assert_failed(capsys, r"2 top cells \(cell, spare\)", path)
    code, figures, _, _ = run_check(capsys, path, "--top", "cell")
    print(f"  with --top cell: exit {code}, {figures}")
    assert code == 0
    assert figures["lub_max_um"] == pytest.approx(5.0, abs=1e-9)
    assert_failed(capsys, "no cell nokit", path, "--top", "nokit")


def test_layer_map_missing(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", beside(METAL1, 0.5, 0.3))
    assert_failed(capsys, "not found", path, "--tech", tmp_path / "nokit")


def test_layer_map_without_activ(tmp_path, capsys):
    tech = Path(os.environ["PDK_ROOT"]) / rule_check.TECH_FOLDER
    copy = tmp_path / "tech"
    copy.mkdir()
    shutil.copy(tech / rule_check.STREAM_MAP, copy)
    text = (tech / rule_check.LAYER_PROPERTIES).read_text()
    (copy / rule_check.LAYER_PROPERTIES).write_text(text.replace("<name>Activ.drawing</name>", "<name>Nokit.drawing</name>"))
    path = write_gds(tmp_path / "case.gds", beside(METAL1, 0.5, 0.3))
    assert_failed(capsys, "has no Activ.drawing", path, "--tech", copy)


def test_layer_maps_disagree(tmp_path, capsys):
    tech = Path(os.environ["PDK_ROOT"]) / rule_check.TECH_FOLDER
    copy = tmp_path / "tech"
    copy.mkdir()
    shutil.copy(tech / rule_check.LAYER_PROPERTIES, copy)
    text = (tech / rule_check.STREAM_MAP).read_text()
    moved = re.sub(r"^(Metal2\s+NET\S*\s+)10(\s+0)", r"\g<1>11\2", text, flags=re.M)
    assert moved != text
    (copy / rule_check.STREAM_MAP).write_text(moved)
    path = write_gds(tmp_path / "case.gds", beside(METAL1, 0.5, 0.3))
    assert_failed(capsys, "Metal2.drawing is", path, "--tech", copy)


def test_kit_layer_numbers():
    layers = rule_check.read_layer_map(Path(os.environ["PDK_ROOT"]) / rule_check.TECH_FOLDER)
    print(f"  {layers}")
    assert layers["activ"] == ACTIV
    assert layers["psd"] == PSD
    assert layers["nsd_block"] == NSD_BLOCK
    assert layers["nwell"] == NWELL
    assert layers["nbulay"] == NBULAY
    assert layers["Metal1.drawing"] == METAL1
    assert layers["Metal1.pin"] == METAL1_PIN
    assert layers["Metal2.drawing"] == METAL2
    assert layers["Metal3.drawing"] == METAL3
    assert layers["TopMetal2.drawing"] == TOPMETAL2


# Command line

def test_command_line(tmp_path):
    path = write_gds(tmp_path / "case.gds", merge(ptap(tie(0, 0)), {ACTIV: [(3, 0, 6, 1)]}, beside(METAL1, 0.5, 0.2)))
    script = ROOT / "scripts" / "rule_check.py"
    done = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True, cwd=ROOT)
    figures = [line for line in done.stdout.splitlines() if FIGURE.match(line)]
    print(f"  exit {done.returncode}, figures {figures}")
    assert done.returncode == 0
    assert figures == ["lub_max_um = 5.000", "space_violations = 1"]

    done = subprocess.run([sys.executable, str(script), str(tmp_path / "absent.gds")], capture_output=True, text=True, cwd=ROOT)
    print(f"  missing file: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]
