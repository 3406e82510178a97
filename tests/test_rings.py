import random

import gdstk
import pytest

from tiles import specimens, tech as technology
from tiles.checks import layout as checks
from tiles.checks.layout import CheckError
from tiles.primitives import guard_ring
from tiles.primitives.draw import Box, Drawing, new_library, snap_down
from tiles.tech import RuleError

RINGS = [specimen for specimen in specimens.SPECIMENS if specimen["tie"] == "ring"]
ROWS = [specimen for specimen in specimens.SPECIMENS if specimen["tie"] == "row"]


def tie(specimen):
    return "p" if specimen["kind"] == "nmos" else "n"


def cut_bottom_run(drawing, gap):
    """Splits the lowest tap run at its middle, gap nm apart."""
    taps = drawing.shapes[drawing.tech.TAP_LAYER]
    bottom = min(taps, key=lambda box: (box.y0, -box.width))
    middle = snap_down((bottom.x0 + bottom.x1) // 2, drawing.tech.GRID.nm)
    taps.remove(bottom)
    taps.append(Box(bottom.x0, bottom.y0, middle, bottom.y1))
    taps.append(Box(middle + gap, bottom.y0, bottom.x1, bottom.y1))
    return drawing


# CLOSURE

@pytest.mark.parametrize("specimen", RINGS, ids=lambda specimen: specimen["name"])
def test_ring_closed(tech, specimen, write_gds):
    layout = checks.read(write_gds(specimens.layout(tech, specimen), "ring"))
    assert checks.closed_rings(layout, tech, tie(specimen)) == 1


@pytest.mark.parametrize("steps, rings", [(0, 1), (1, 0)], ids=["abutting", "one_step_gap"])
@pytest.mark.parametrize("specimen", RINGS, ids=lambda specimen: specimen["name"])
def test_ring_split(tech, specimen, write_gds, steps, rings):
    drawing = cut_bottom_run(specimens.layout(tech, specimen), steps * tech.GRID.nm)
    layout = checks.read(write_gds(drawing, "split"))
    assert checks.closed_rings(layout, tech, tie(specimen)) == rings


@pytest.mark.parametrize("specimen", ROWS, ids=lambda specimen: specimen["name"])
def test_tap_row_is_no_ring(tech, specimen, write_gds):
    layout = checks.read(write_gds(specimens.layout(tech, specimen), "row"))
    assert checks.closed_rings(layout, tech, tie(specimen)) == 0


@pytest.mark.parametrize("specimen", RINGS, ids=lambda specimen: specimen["name"])
def test_ring_of_other_tap_type_not_counted(tech, specimen, write_gds):
    layout = checks.read(write_gds(specimens.layout(tech, specimen), "ring"))
    other = "n" if tie(specimen) == "p" else "p"
    assert checks.closed_rings(layout, tech, other) == 0


def test_unknown_tap_type_fails(tech, write_gds):
    ring = next(specimen for specimen in RINGS if specimen["kind"] == "pmos")
    layout = checks.read(write_gds(specimens.layout(tech, ring), "ring"))
    with pytest.raises((CheckError, ValueError)):
        checks.closed_rings(layout, tech, "N")


# TAP PIECES

@pytest.mark.parametrize("specimen", specimens.SPECIMENS, ids=lambda specimen: specimen["name"])
def test_one_piece_of_tap(tech, specimen, write_gds):
    layout = checks.read(write_gds(specimens.layout(tech, specimen), "cell"))
    assert checks.tap_count(layout, tech, tie(specimen)) == 1


@pytest.mark.parametrize("specimen", ROWS[:1], ids=lambda specimen: specimen["name"])
@pytest.mark.parametrize("steps, pieces", [(0, 1), (1, 2)])
def test_tap_row_split(tech, specimen, write_gds, steps, pieces):
    drawing = cut_bottom_run(specimens.layout(tech, specimen), steps * tech.GRID.nm)
    layout = checks.read(write_gds(drawing, "split_row"))
    assert checks.tap_count(layout, tech, tie(specimen)) == pieces


# UNREADABLE INPUT

def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        checks.read(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [random.Random(7).randbytes(4096), b""], ids=["random_bytes", "empty"])
def test_garbled_gds(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(CheckError, match="not a readable GDS"):
        checks.read(path)


def test_truncated_gds(tech, write_gds):
    path = write_gds(specimens.layout(tech, RINGS[0]), "ring")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CheckError):
        checks.read(path)


def test_two_top_cells(write_gds):
    library = new_library()
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    with pytest.raises(CheckError, match="2 top cells"):
        checks.read(write_gds(library, "two_tops"))


# RING WITHOUT A DEVICE

def test_ring_around_no_gate_not_counted(tech, specimen_named, write_gds):
    # a closed p-tap ring beside the device, with nothing inside it
    drawing = specimens.layout(tech, specimen_named("nmos_min"))
    right = drawing.bbox().x1 + 5000
    guard_ring.guard_ring(drawing, "p", Box(right, 0, right + 3000, 3000), port=None)
    layout = checks.read(write_gds(drawing, "empty_ring"))
    assert checks.tap_count(layout, tech, "p") == 2
    assert checks.closed_rings(layout, tech, "p") == 0


# TAP ROW

def test_tap_row_cuts_keep_metal1_end_cover(write_gds):
    # Rows of every length over one contact pitch, because the centred cuts of
    # some lengths used to sit closer to the strip ends than m1.5 allows.
    tech = technology.load("sky130")
    cut = tech.CUTS[0]
    end = cut["above_enclosure_end"].nm
    side = cut["above_enclosure"].nm
    for length in range(2000, 2400, tech.GRID.nm):
        drawing = Drawing(tech, "row")
        metal = guard_ring.tap_row(drawing, "p", Box(0, 0, length, 1000))[1]
        cuts = drawing.shapes[cut["name"]]
        assert cuts, length
        assert metal.x0 <= cuts[0].x0 - end and cuts[-1].x1 + end <= metal.x1, length
        assert metal.y0 <= cuts[0].y0 - side and cuts[0].y1 + side <= metal.y1, length


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_tap_row_side(tech, side):
    drawing = Drawing(tech, "row")
    inner = Box(0, 0, 3000, 1000)
    tap = guard_ring.tap_row(drawing, "p", inner, side=side)[0]
    assert tap.y1 <= inner.y0 if side == "bottom" else tap.y0 >= inner.y1


def test_tap_row_unknown_side(tech):
    with pytest.raises(RuleError, match="left"):
        guard_ring.tap_row(Drawing(tech, "row"), "p", Box(0, 0, 3000, 1000), side="left")


# LATCH-UP REACH

@pytest.mark.parametrize("kind, rule", [("p", "ndiff_tie_distance"), ("n", "pdiff_tie_distance")])
@pytest.mark.parametrize("side", ["bottom", "top"])
def test_tie_reach_just_inside_and_just_past(tech, kind, rule, side):
    # a tap row below (or above) a device box whose far edge is at the limit
    limit = tech.RULES[rule].nm - guard_ring.tie_reach_offset(tech)
    inner = Box(0, 0, 5000, 30000)
    for reach, passes in ((limit, True), (limit + tech.GRID.nm, False)):
        if side == "bottom":
            device = Box(500, reach - 2000, 4500, reach)
        else:
            device = Box(500, inner.y1 - reach, 4500, inner.y1 - reach + 2000)
        if passes:
            guard_ring.check_tie_reach(tech, kind, device, inner, "row", side)
        else:
            with pytest.raises(RuleError, match=tech.RULES[rule].name):
                guard_ring.check_tie_reach(tech, kind, device, inner, "row", side)


def test_ring_reach_against_hand_calculation():
    # a 30 x 50 um inner box around a 40 um wide device: the middle of the device is
    # 15 um from the long sides, so the ring keeps 15 um plus half the tap
    inner = Box(0, 0, 50000, 30000)
    device = Box(5000, 1000, 45000, 29000)
    assert guard_ring.farthest_from_tie(device, inner, "ring") == 15000
    # moved off centre, the device's nearest point to the centre is what counts
    device = Box(30000, 1000, 45000, 29000)
    assert guard_ring.farthest_from_tie(device, inner, "ring") == 15000
    device = Box(40000, 1000, 45000, 5000)
    assert guard_ring.farthest_from_tie(device, inner, "ring") == 5000


def test_wide_row_tied_on_one_side_refused(specimen_named):
    tech = technology.load("ihp-sg13g2")
    specimen = dict(specimen_named("nmos_min"), kind="pmos", width=19965, length=1945, fingers=10, dummies=1)
    with pytest.raises(RuleError, match="LU.a"):
        specimens.layout(tech, specimen)
    specimens.layout(tech, dict(specimen, tie="ring"))


def test_reach_measured_where_each_kit_measures():
    # Magic's sky130 rule runs to the tap contact's centre, half the 0.25 um tap
    # (0.17 + 2 x 0.04), and the SG13G2 rule to the tie's edge
    assert guard_ring.tie_reach_offset(technology.load("sky130")) == 125
    assert guard_ring.tie_reach_offset(technology.load("ihp-sg13g2")) == 0


def test_draw_survivor_within_lu_b_builds(specimen_named):
    # seed 1010 of the row draw: the far diffusion edge is 19.89 um from the tie's edge
    tech = technology.load("ihp-sg13g2")
    specimen = {"name": "p41", "kind": "nmos", "width": 18640, "length": 2315, "pattern": "AAAAAABBAAAAAA",
                "dummies": 1, "tie": "row", "current": 0.182}
    specimens.layout(tech, specimen)
