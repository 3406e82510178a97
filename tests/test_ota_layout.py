import copy
import json

import klayout.db as kdb
import pytest

from tiles import tech as technology
from tiles.checks import counts, layout as checks
from tiles.ota import layout, netlist, plan
from tiles.primitives.draw import new_library
from tiles.tech import RuleError


KITS = ("sky130", "ihp-sg13g2")


@pytest.fixture(scope="module", params=KITS)
def drawn(request):
    return (request.param, *layout.draw(request.param))


@pytest.fixture
def sizes():
    return copy.deepcopy(netlist.load_sizes("sky130"))


def write_block(drawn, folder):
    _, top, manifest, _ = drawn
    library = new_library()
    top.to_cell(library)
    gds = folder / f"{top.name}.gds"
    library.write_gds(str(gds))
    (folder / f"{top.name}.counts.json").write_text(json.dumps(manifest))
    return gds, manifest


# SIZES THE FORMS CANNOT DRAW (R16)

def test_cascode_rows_of_unequal_finger_counts_are_refused(sizes):
    sizes["device"]["M6a"] = dict(sizes["device"]["M6a"], fingers=15, w=15 * 8.175)
    with pytest.raises(plan.SizesError, match="M6a has 15 fingers and M2a 14"):
        layout.draw("sky130", sizes)


def test_one_strip_cascode_of_unequal_devices_is_refused(sizes):
    sizes["layout"]["cascode"] = "contacted"
    with pytest.raises(plan.SizesError, match="contacted cascode draws M6a and M2a in one strip"):
        layout.draw("sky130", sizes)


def test_one_strip_cascode_of_equal_devices_is_drawn(sizes):
    sizes["layout"]["cascode"] = "contacted"
    for upper, lower in (("M2", "M6"), ("M3", "M7")):
        for side in "ab":
            sizes["device"][lower + side] = dict(sizes["device"][upper + side], kind=sizes["device"][lower + side]["kind"])
    top, manifest, _ = layout.draw("sky130", sizes)
    assert len(manifest["rings"]) == 9


def test_unknown_cascode_form_is_refused(sizes):
    sizes["layout"] = {"cascode": "folded"}
    with pytest.raises(plan.SizesError, match="cascode form 'folded'"):
        layout.draw("sky130", sizes)


def test_sizes_without_a_form_are_refused(sizes):
    del sizes["layout"]
    with pytest.raises(plan.SizesError, match="cascode form None"):
        layout.draw("sky130", sizes)


def test_pair_fingers_off_the_centroid_count_are_refused(sizes):
    for name in ("M1a", "M1b"):
        sizes["device"][name] = dict(sizes["device"][name], fingers=30, w=30 * 4.73)
    with pytest.raises(plan.SizesError, match="M1a has 30 fingers"):
        layout.draw("sky130", sizes)


def test_finger_off_the_grid_is_refused(sizes):
    sizes["device"]["M4"] = dict(sizes["device"]["M4"], w=41.581)
    with pytest.raises(plan.SizesError, match="M4: 41.581 um in 9 fingers"):
        layout.draw("sky130", sizes)


def test_unequal_halves_are_refused(sizes):
    sizes["device"]["M2b"] = dict(sizes["device"]["M2b"], l=0.6)
    with pytest.raises(plan.SizesError, match="M2a and M2b differ"):
        layout.draw("sky130", sizes)


# THE BLOCK

def test_ports_and_probe_nets_are_labelled_on_metal(drawn, tmp_path):
    gds, _ = write_block(drawn, tmp_path)
    tech = technology.load(drawn[0])
    assert checks.missing_ports(checks.read(gds), tech, list(layout.LABELLED)) == []
    labelled = checks.port_labels(checks.read(gds), tech)
    assert set(labelled) == set(layout.LABELLED)


def test_block_is_on_the_grid(drawn, tmp_path):
    gds, _ = write_block(drawn, tmp_path)
    assert checks.off_grid(checks.read(gds), 5) == []


def test_halves_share_a_centroid_in_the_stack(drawn):
    *_, placed = drawn
    for role in ("sink", "load"):
        centres = {}
        for block in placed:
            if block.name.startswith(role):
                box = block.drawing.bbox()
                centres.setdefault(block.name[len(role) + 1], []).append((box.y0 + box.y1) / 2)
        assert len(centres["a"]) == len(centres["b"]) == plan.PARTS
        assert abs(sum(centres["a"]) - sum(centres["b"])) < 1000 * plan.PARTS


def test_every_block_is_placed_once(drawn):
    kit, *_, placed = drawn
    names = [block.name for block in placed]
    assert sorted(names) == sorted(part.name for part in plan.parts(netlist.load_sizes(kit)))
    groups = {part.group for part in plan.parts(netlist.load_sizes(kit))} - {""}
    assert set(layout.STACK + list(layout.CAPACITORS)) - groups <= set(names)


def test_manifest_holds_the_rings_dummies_and_units_meant(drawn):
    kit, _, manifest, _ = drawn
    taps = sorted(ring["tap"] for ring in manifest["rings"])
    # the pair and four load blocks in n-taps, four sink blocks in p-taps
    assert taps == ["n"] * 5 + ["p"] * 4
    assert len(manifest["mim_units"]) == 2 * netlist.load_sizes(kit)["capacitor"]["units"]
    assert {unit["role"] for unit in manifest["mim_units"]} == {"capacitor"}
    # One dummy at each end of every row: two rows in the pair and in each
    # cascode, one in each other row. SG13G2 splits the NMOS bias row in two.
    rows = plan.PAIR_ROWS + 8 * 2 + {"sky130": 9, "ihp-sg13g2": 10}[kit]
    assert len(manifest["dummies"]) == 2 * rows


def test_schematic_carries_the_drawn_dummies(drawn):
    kit, _, manifest, _ = drawn
    text = netlist.subckt(kit, netlist.load_sizes(kit))
    dummies = [line for line in text.splitlines() if "_MD" in line or "MD" in line.split()[0][-4:]]
    assert len(dummies) == len(manifest["dummies"])


# OWN COUNT ON THE BLOCK

def remove(gds, layer, box, out):
    """A copy of the GDS without the shapes of one layer inside box."""
    source = checks.read(gds)
    index = source.find_layer(kdb.LayerInfo(*layer))
    cell = source.top_cell()
    probe = kdb.Box(*box)
    for shape in list(cell.shapes(index).each_overlapping(probe)):
        if shape.bbox().inside(probe):
            cell.shapes(index).erase(shape)
    source.write(str(out))
    return out


def test_count_passes_on_the_block(drawn, tmp_path):
    gds, manifest = write_block(drawn, tmp_path)
    assert counts.block_failures(checks.read(gds), technology.load(drawn[0]), manifest) == []


def test_removed_nmos_ring_is_counted(drawn, tmp_path):
    gds, manifest = write_block(drawn, tmp_path)
    tech = technology.load(drawn[0])
    ring = next(ring for ring in manifest["rings"] if ring["block"] == "sink_b1")
    broken = remove(gds, tech.LAYERS["tap"], ring["box"], tmp_path / "broken.gds")
    failures = counts.block_failures(checks.read(broken), tech, manifest)
    assert any("ring of sink_b1 missing" in line for line in failures)


def test_removed_mos_dummy_is_counted(drawn, tmp_path):
    gds, manifest = write_block(drawn, tmp_path)
    tech = technology.load(drawn[0])
    dummy = next(dummy for dummy in manifest["dummies"] if dummy["block"] == "M4")
    x0, y0, x1, y1 = dummy["box"]
    layout_ = checks.read(gds)
    poly = layout_.find_layer(kdb.LayerInfo(*tech.LAYERS["poly"]))
    line = next(shape for shape in layout_.top_cell().shapes(poly).each_overlapping(kdb.Box(x0, y0, x1, y1))
                if shape.bbox().left == x0 and shape.bbox().right == x1)
    layout_.top_cell().shapes(poly).erase(line)
    failures = counts.block_failures(layout_, tech, manifest)
    assert failures == [f"nmos dummy of M4 missing at {dummy['box']}"]


def test_removed_capacitor_unit_is_counted(drawn, tmp_path):
    gds, manifest = write_block(drawn, tmp_path)
    tech = technology.load(drawn[0])
    unit = manifest["mim_units"][0]
    broken = remove(gds, tech.LAYERS["mim"], unit["box"], tmp_path / "broken.gds")
    failures = counts.block_failures(checks.read(broken), tech, manifest)
    assert any(f"of {unit['block']} missing" in line for line in failures)


# REFUSED FLOORPLANS

def test_block_missing_from_the_floorplan_is_refused(monkeypatch):
    monkeypatch.setattr(layout, "STACK", [name for name in layout.STACK if name != "M8"])
    with pytest.raises(RuleError, match="blocks M8 are placed nowhere"):
        layout.draw("sky130")


def test_net_without_a_trunk_is_refused(monkeypatch):
    monkeypatch.setattr(layout, "TRUNKS", [net for net in layout.TRUNKS if net != "nbn"])
    with pytest.raises(RuleError, match="net nbn of block MB6 has no trunk"):
        layout.draw("sky130")


def test_capacitor_on_the_far_side_of_its_trunk_is_refused(monkeypatch):
    monkeypatch.setattr(layout, "CAPACITORS", ("CA", "CC"))
    with pytest.raises(RuleError, match="straps of .* meet"):
        layout.draw("sky130")


def test_twin_trunks_mirror_about_the_output(drawn):
    _, top, _, _ = drawn
    middle = top.trunks["out"].x0 + top.trunks["out"].x1
    for a_half, b_half in layout.TWINS:
        a_box, b_box = top.trunks[a_half], top.trunks[b_half]
        assert a_box.width == b_box.width
        assert a_box.x0 + a_box.x1 + b_box.x0 + b_box.x1 == 2 * middle, (a_half, b_half)


# BIAS ROWS

def group_sizes(fingers):
    devices = {name: {"kind": "nmos", "w": 2.0 * count, "l": 1, "fingers": count}
               for name, count in zip(("MB1", "MB2", "MB7"), fingers)}
    return {"device": devices}


def rows_of(fingers):
    kind, devices, nets = plan.GROUPS["MB127"]
    return plan.group_rows(group_sizes(fingers), "MB127", kind, devices, nets)


def test_bias_group_of_even_inner_count_is_one_row():
    assert [(part.name, part.group) for part in rows_of((3, 2, 3))] == [("MB127", "")]
    assert [part.name for part in rows_of((2, 2, 2))] == ["MB127"]


def test_bias_group_of_odd_inner_count_is_split():
    for fingers in ((3, 3, 3), (2, 3, 2)):
        rows = rows_of(fingers)
        assert [(part.name, part.group) for part in rows] == [("MB12", "MB127"), ("MB7", "MB127")]
        assert rows[0].nets == {"da": "ibias", "db": "vbp", "g": "ibias", "s": "vss", "b": "vss"}
        assert rows[1].nets == {"d": "vbpc", "g": "ibias", "s": "vss", "b": "vss"}


def test_split_bias_rows_take_the_group_place_in_the_stack():
    _, _, placed = layout.draw("ihp-sg13g2")
    names = [block.name for block in placed]
    assert "MB127" not in names
    assert names.index("MB5") + 1 == names.index("MB12") == names.index("MB7") - 1


# CAPACITORS ON THE SWEEP

def cuts_overlapping(drawing, layer):
    boxes = sorted(drawing.shapes.get(layer, []), key=lambda box: (box.x0, box.y0))
    found = []
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            if other.x0 >= box.x1:
                break
            if other.y0 < box.y1 and box.y0 < other.y1 and other != box:
                found.append((box, other))
    return found


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("variant", ["main", "contacted", "smallest", "more"])
def test_capacitors_keep_their_top_metal_apart_and_cuts_whole(kit, variant):
    # the smallest SG13G2 variant once put the two arrays 1.1 um apart on TopMetal1
    # and a trunk's via2 over the top plate riser's own
    if variant == "main":
        sizes = None
    else:
        names = list(layout.VARIANTS[kit])
        sizes = layout.variant_sizes(kit, names[("contacted", "smallest", "more").index(variant)])
    top, _, placed = layout.draw(kit, sizes)
    tech = technology.load(kit)
    left, right = (next(block for block in placed if block.name == name) for name in layout.CAPACITORS)
    gap = right.drawing.bbox().x0 - left.drawing.bbox().x1
    assert gap >= max(tech.MIM_RULES["top_space"].nm, tech.MIM_RULES["space"].nm)
    for layer in ("via1", "via2", "via3"):
        assert cuts_overlapping(top, layer) == [], layer
