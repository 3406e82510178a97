import random

import klayout.db as kdb
import pytest

from tiles import specimens, tech as technology
from tiles.checks import layout as checks, matched
from tiles.checks.layout import CheckError

from conftest import on_each_kit

GROUPS = [specimen for specimen in specimens.MATCHED]


def by_name(name):
    return next(specimen for specimen in specimens.ALL if specimen["name"] == name)


def built(tech, name, write_gds):
    return checks.read(write_gds(specimens.layout(tech, by_name(name)), name))


def edited(layout, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return checks.read(path)


def poly_lines_over(layout, tech, box):
    """Poly shapes of the top cell that cross the given gate box."""
    index = layout.find_layer(kdb.LayerInfo(*tech.LAYERS["poly"]))
    return [shape for shape in layout.top_cell().shapes(index).each() if shape.bbox().contains(box.center())
            and shape.bbox().height() > box.height()]


def shift_gate(layout, tech, box, dx):
    for shape in poly_lines_over(layout, tech, box):
        shape.transform(kdb.Trans(dx, 0))


def gate(x, y, drain, net="g", length=150, width=420):
    return matched.Gate(kdb.Box(x, y, x + length, y + width), "nmos", net, drain, "s")


# GENERATED GROUPS

@pytest.mark.parametrize("kit, specimen", on_each_kit(GROUPS))
def test_generated_groups_pass(kit, specimen, write_gds):
    tech = technology.load(kit)
    layout = checks.read(write_gds(specimens.layout(tech, specimen), specimen["name"]))
    gates = matched.gate_nets(layout, tech)
    assert matched.centroid_failures(gates, specimen["primitive"], tech.GRID.nm) == []
    assert matched.misplaced_dummies(gates, specimen["dummies"]) == []
    assert checks.closed_rings(layout, tech, "p" if specimen["kind"] == "nmos" else "n") == 1


def test_centroid_by_hand(write_gds):
    # pair_nmos_min on sky130: dummy gate at x = 265 nm, gate pitch 430 nm, 150 nm
    # long gates, so the A gates' centres are 770 + 430 k with k = 0 and 3 in the
    # lower row and 1 and 2 in the upper row, giving x = 770 + 1.5 x 430 = 1415.
    # The rows' 420 nm gates start at y = 0 and 3520, giving y = (210 + 3730) / 2.
    tech = technology.load("sky130")
    gates = matched.gate_nets(built(tech, "pair_nmos_min", write_gds), tech)
    first = matched.centroid(matched.sides(gates, ("da", "db"))["da"])
    assert first == pytest.approx((1415.0, 1970.0), abs=0.01)


# ONE UNIT SHIFTED

@pytest.mark.parametrize("dx, passes", [(20, True), (25, False), (-20, True), (-25, False)],
                         ids=["at_limit", "one_step_past", "at_limit_left", "one_step_past_left"])
def test_shifted_unit(write_gds, tmp_path, dx, passes):
    # a quarter of the shift moves the A centroid, because the side has four gates
    tech = technology.load("sky130")
    layout = built(tech, "pair_nmos_min", write_gds)
    shift_gate(layout, tech, kdb.Box(695, 0, 845, 420), dx)
    gates = matched.gate_nets(edited(layout, tmp_path, "shifted"), tech)
    offset = matched.centroid_offset(gates, ("da", "db"))[0]
    assert offset == pytest.approx(abs(dx) / 4)
    assert (matched.centroid_failures(gates, "diff_pair", tech.GRID.nm) == []) == passes


@pytest.mark.parametrize("nets", [("da", "db"), ("db", "da")], ids=["a_first", "b_first"])
@pytest.mark.parametrize("moved", ["da", "db"])
def test_sides_in_both_orders(nets, moved):
    # ABBA, with the first gate of one side 6 nm to the right, moves that side's centroid by 3 nm
    drains = ["da", "db", "db", "da"]
    first = drains.index(moved)
    gates = [gate(600 * index + (6 if index == first else 0), 0, drain) for index, drain in enumerate(drains)]
    offset = matched.centroid_offset(gates, nets)[0]
    assert offset == pytest.approx(3.0)
    assert matched.centroid_failures(gates, "diff_pair", 2) != []
    assert matched.centroid_failures(gates, "diff_pair", 3) == []


def test_unequal_gates_weighted_by_area():
    gates = [gate(0, 0, "da", width=840), gate(1000, 0, "da"), gate(500, 0, "db")]
    x, _ = matched.centroid(matched.sides(gates, ("da", "db"))["da"])
    assert x == pytest.approx((2 * 75 + 1075) / 3)


# BROKEN INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError):
        checks.read(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(11).randbytes(4096))
    with pytest.raises(CheckError):
        checks.read(path)


def test_layout_without_gates_fails(tmp_path):
    tech = technology.load("sky130")
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell("empty").shapes(layout.layer(*tech.LAYERS["metal1"])).insert(kdb.Box(0, 0, 500, 500))
    with pytest.raises(CheckError, match="no gate"):
        matched.gate_nets(edited(layout, tmp_path, "empty"), tech)


def test_side_without_gates_fails():
    with pytest.raises(CheckError, match="no gate drives net db"):
        matched.centroid_offset([gate(0, 0, "da"), gate(600, 0, "da")], ("da", "db"))


def test_gate_on_both_sides_fails():
    both = matched.Gate(kdb.Box(0, 0, 150, 420), "nmos", "g", "da", "db")
    with pytest.raises(CheckError, match="touches"):
        matched.sides([both, gate(600, 0, "db")], ("da", "db"))


def test_unknown_primitive_fails():
    with pytest.raises(CheckError):
        matched.centroid_failures([gate(0, 0, "da"), gate(600, 0, "db")], "cascode", 5)


# DUMMIES AND RINGS REMOVED FROM A COPY

def test_removed_dummy_found(write_gds, tmp_path):
    tech = technology.load("sky130")
    layout = built(tech, "pair_nmos_min", write_gds)
    for shape in poly_lines_over(layout, tech, kdb.Box(265, 0, 415, 420)):
        shape.delete()
    gates = matched.gate_nets(edited(layout, tmp_path, "dummy"), tech)
    assert matched.misplaced_dummies(gates, 1) == [
        "row 1 (nmos): 0 dummies at the left end, 1 at the right end and 0 inside, expected 1, 1 and 0"]


@pytest.mark.parametrize("order", [1, -1], ids=["left_out", "right_out"])
def test_dummy_at_one_end_only(order):
    row = [gate(0, 0, "b", net="b"), gate(600, 0, "da"), gate(1200, 0, "db"), gate(1800, 0, "da")][::order]
    assert len(matched.misplaced_dummies(row, 1)) == 1


def test_dummy_inside_row_found():
    row = [gate(0, 0, "b", net="b"), gate(600, 0, "b", net="b"), gate(1200, 0, "da"), gate(1800, 0, "b", net="b")]
    assert "1 inside" in matched.misplaced_dummies(row, 1)[0]


def test_two_dummies_each_end_pass():
    row = [gate(x, 0, "b", net="b") for x in (0, 600)] + [gate(1200, 0, "da")] + \
          [gate(x, 0, "b", net="b") for x in (1800, 2400)]
    assert matched.misplaced_dummies(row, 2) == []
    assert matched.misplaced_dummies(row, 1) != []


def test_removed_ring_found(write_gds, tmp_path):
    tech = technology.load("ihp-sg13g2")
    layout = built(tech, "mirror_nmos_4", write_gds)
    index = layout.find_layer(kdb.LayerInfo(*tech.LAYERS[tech.TAP_LAYER]))
    taps = checks.tap_region(layout, tech, "p")
    for shape in list(layout.top_cell().shapes(index).each()):
        if not taps.interacting(kdb.Region(shape.bbox())).is_empty() and shape.bbox().height() > shape.bbox().width():
            shape.delete()
    assert checks.closed_rings(edited(layout, tmp_path, "ring"), tech, "p") == 0


# MIM DUMMY UNITS

def mim_grid(tech, across, up, skip=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    shapes = layout.create_cell("array").shapes(layout.layer(*tech.LAYERS["mim"]))
    for x in range(across):
        for y in range(up):
            if (x, y) not in skip:
                shapes.insert(kdb.Box(x * 12000, y * 12000, x * 12000 + 10000, y * 12000 + 10000))
    return layout


def test_full_mim_array_passes(tech, tmp_path):
    layout = edited(mim_grid(tech, 6, 7), tmp_path, "mim")
    assert matched.missing_dummy_units(layout, tech, rows=5, columns=4, ring=1) == []


@pytest.mark.parametrize("place", [(0, 0), (5, 3), (2, 6)], ids=["corner", "right_side", "top_side"])
def test_removed_mim_dummy_found(tech, tmp_path, place):
    layout = edited(mim_grid(tech, 6, 7, skip=(place,)), tmp_path, "mim")
    failures = matched.missing_dummy_units(layout, tech, rows=5, columns=4, ring=1)
    assert failures == [f"21 dummy units in the ring, expected 22; missing at column {place[0]} row {place[1]}"]


def test_removed_inner_mim_unit_found(tech, tmp_path):
    layout = edited(mim_grid(tech, 6, 7, skip=((2, 3),)), tmp_path, "mim")
    assert matched.missing_dummy_units(layout, tech, rows=5, columns=4, ring=1) == [
        "19 units inside the ring, expected 20"]


def test_mim_array_without_units_fails(tech, tmp_path):
    with pytest.raises(CheckError, match="no MIM unit"):
        matched.missing_dummy_units(edited(mim_grid(tech, 0, 0), tmp_path, "mim"), tech, 1, 1, 1)


@pytest.mark.parametrize("name", ["mim_integrator", "mim_odd_3x5"])
def test_removed_dummy_unit_of_built_array(tech, write_gds, tmp_path, name):
    specimen = by_name(name)
    layout = built(tech, name, write_gds)
    assert matched.missing_dummy_units(layout, tech, specimen["rows"], specimen["columns"], 1) == []
    index = layout.find_layer(kdb.LayerInfo(*tech.LAYERS["mim"]))
    corner = min(layout.top_cell().shapes(index).each(), key=lambda shape: (shape.bbox().top, -shape.bbox().left))
    corner.delete()
    failures = matched.missing_dummy_units(edited(layout, tmp_path, "unit"), tech, specimen["rows"],
                                           specimen["columns"], 1)
    across = specimen["columns"] + 1
    assert failures[0].endswith(f"missing at column {across} row 0")
