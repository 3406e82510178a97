import math
import re

import klayout.db as kdb
import pytest

from tiles import specimens, tech as technology
from tiles.checks import layout as checks
from tiles.primitives import cascode
from tiles.primitives import current as rating
from tiles.primitives.draw import Box, GridError
from tiles.primitives.mos import max_finger_width, metal_space
from tiles.tech import RuleError

# One minimum metal2 line at 125 C, by hand: SG13G2 0.6 mA up to 0.3 um x 0.4997,
# sky130 2.8 mA/um x 0.14 um x 0.2825
LEAST_BRIDGE_MA = {"ihp-sg13g2": 0.2998, "sky130": 0.1107}
# the OTA's M6 under M2 in two rows
OTA_ROWS = {"form": "two_row", "width": 2000, "length": 1000, "upper_width": 1000, "upper_length": 250,
            "fingers": 4}


def specimen(tech, **changes):
    base = {"primitive": "cascode", "name": "cascode_test", "kind": "nmos", "form": "contacted",
            "width": 1000, "length": tech.RULES["gate_length"].nm, "fingers": 2, "dummies": 1, "tie": "ring"}
    base.update(changes)
    return base


def draw(tech, **changes):
    return cascode.layout(tech, "cascode_test", specimen(tech, **changes))


def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return result.merged()


def gate_lines(drawing, width):
    """Poly lines that cross the diffusion, left to right."""
    return sorted((box for box in drawing.shapes["poly"] if box.y0 < 0 and box.y1 > width), key=lambda box: box.x0)


def contacts_between(drawing, left, right, width):
    return [box for box in drawing.shapes["contact"]
            if box.x0 < right.x0 and box.x1 > left.x1 and box.y0 < width and box.y1 > 0]


# REFUSALS JUST PAST EACH LIMIT

def test_one_finger_draws_and_none_is_refused(tech):
    draw(tech, fingers=1)
    with pytest.raises(RuleError, match="1 or more"):
        draw(tech, fingers=0)


def test_width_just_under_the_kit_minimum_refused(tech):
    minimum = tech.RULES["gate_width"]
    draw(tech, width=minimum.nm, dummies=0)
    with pytest.raises(RuleError, match=minimum.name):
        draw(tech, width=minimum.nm - tech.GRID.nm)


def test_width_just_past_the_widest_finger_refused(tech):
    widest = max_finger_width(tech)
    cascode.parameters(tech, specimen(tech, width=widest))
    with pytest.raises(RuleError, match="more fingers"):
        cascode.parameters(tech, specimen(tech, width=widest + tech.GRID.nm))


def test_width_off_grid_refused(tech):
    with pytest.raises(GridError, match="grid"):
        draw(tech, width=1000 + 1)


@pytest.mark.parametrize("form", ["stacked", "contacted"])
def test_unequal_widths_in_one_strip_ask_for_two_rows(tech, form):
    with pytest.raises(RuleError, match="two_row"):
        draw(tech, form=form, upper_width=1000 + tech.GRID.nm)
    with pytest.raises(RuleError, match="two_row"):
        draw(tech, form=form, upper_length=tech.RULES["gate_length"].nm + tech.GRID.nm)


def test_unequal_widths_draw_in_two_rows(tech):
    drawing = draw(tech, form="two_row", upper_width=1000 + tech.GRID.nm)
    assert {port.name for port in drawing.ports} == set(cascode.ports({"form": "two_row"}))


def test_two_rows_need_a_ring(tech):
    with pytest.raises(RuleError, match="ring"):
        draw(tech, form="two_row", upper_width=2000, tie="row")


@pytest.mark.parametrize("form", ["folded", "", None])
def test_unknown_form_refused(tech, form):
    with pytest.raises(RuleError, match="form"):
        draw(tech, form=form)


@pytest.mark.parametrize("kind", ["nfet", "NMOS", None])
def test_unknown_kind_refused(tech, kind):
    with pytest.raises(RuleError, match="neither nmos nor pmos"):
        draw(tech, kind=kind)


def test_negative_dummy_count_refused(tech):
    with pytest.raises(RuleError, match="negative"):
        draw(tech, dummies=-1)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("key", cascode.REQUIRED)
def test_missing_key_refused(tech, key):
    broken = specimen(tech)
    del broken[key]
    with pytest.raises(RuleError, match=f"gives no {key}"):
        cascode.layout(tech, "cascode_test", broken)
    with pytest.raises(RuleError, match=f"gives no {key}"):
        cascode.schematic(tech, broken)


@pytest.mark.parametrize("changes", [{"fingers": "four"}, {"fingers": 2.0}, {"fingers": True},
                                     {"width": "1000"}, {"length": 0.15}],
                         ids=["fingers_text", "fingers_float", "fingers_bool", "width_text", "length_um"])
def test_garbled_size_refused(tech, changes):
    with pytest.raises((RuleError, GridError)):
        draw(tech, **changes)


# STACKED FORM

@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_stacked_diffusion_is_one_piece_with_no_middle_contact(tech, fingers):
    width = 1000
    strip = cascode.stacked_row(tech, "s", "nmos", width, tech.RULES["gate_length"].nm, fingers, 1)
    drawing = strip.drawing
    assert region(drawing.shapes["diff"]).count() == 1

    lines = gate_lines(drawing, width)[1:-1]
    assert len(lines) == 2 * fingers
    for finger in range(fingers):
        lower, upper = lines[2 * finger], lines[2 * finger + 1]
        assert contacts_between(drawing, lower, upper, width) == []
        assert upper.x0 - lower.x1 == tech.RULES["poly_space"].nm

    # the s and d regions between fingers still carry their contacts
    for left, right in zip(lines[1:-1:2], lines[2::2]):
        assert contacts_between(drawing, left, right, width)


def test_stacked_form_has_no_mid_port(tech):
    drawing = draw(tech, form="stacked")
    assert "mid" not in {port.name for port in drawing.ports}
    assert cascode.ports({"form": "stacked"}) == ["d", "g1", "g2", "s", "b"]


# CONTACTED FORM

def test_contacted_middle_carries_contacts(tech):
    width = 1000
    strip = cascode.row(tech, "c", "nmos", width, tech.RULES["gate_length"].nm, cascode.strip_pattern(3), 0,
                        gates=cascode.GATES)
    lines = gate_lines(strip.drawing, width)
    for left, right in zip(lines, lines[1:]):
        assert contacts_between(strip.drawing, left, right, width)


@pytest.mark.parametrize("fingers", [1, 4])
def test_contacted_mid_port_is_on_metal(tech, fingers):
    drawing = draw(tech, fingers=fingers, length=0)
    mids = [port for port in drawing.ports if port.name == "mid"]
    assert mids
    for port in mids:
        assert port.layer in tech.LABELS
        assert (region([port.box]) - region(drawing.shapes[port.layer])).is_empty()


def test_ports_in_subcircuit_order():
    assert cascode.ports({"form": "contacted"}) == ["d", "g1", "g2", "s", "b", "mid"]


# TWO ROWS

@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_two_row_mid_nets_are_one_piece_of_metal(tech, fingers):
    drawing = draw(tech, form="two_row", width=2000, upper_width=1000, fingers=fingers)
    mids = [port for port in drawing.ports if port.name == "mid"]
    assert len(mids) == 2
    layer = mids[0].layer
    pieces = [piece for piece in region(drawing.shapes[layer]).each()
              if not kdb.Region(piece).interacting(region([mids[0].box])).is_empty()]
    assert len(pieces) == 1
    assert not kdb.Region(pieces[0]).interacting(region([mids[1].box])).is_empty()


def test_two_row_mid_bridges_are_no_wide_line(tech):
    # case of a random draw (seed 1225): one block across the gap made the mid
    # net a wide line, under M2.e from the strap beside it on SG13G2
    metal2 = tech.METALS["metal2"]
    if "wide_width" not in metal2:
        pytest.skip("no wide-line rule on metal2")
    drawing = draw(tech, form="two_row", width=3680, length=2320, fingers=7, dummies=1, upper_width=580)
    half = metal2["wide_width"].nm // 2
    mids = region([port.box for port in drawing.ports if port.name == "mid"])
    wide = region(drawing.shapes["metal2"]).sized(-half).sized(half)
    assert wide.interacting(mids).is_empty()


def test_two_row_devices_keep_their_own_widths(tech):
    drawing = draw(tech, form="two_row", width=2000, upper_width=1000)
    gates = (region(drawing.shapes["diff"]) & region(drawing.shapes["poly"])).merged()
    heights = sorted({box.height() for box in (polygon.bbox() for polygon in gates.each())})
    assert heights == [1000, 2000]


# CURRENT

def mid_straps(drawing):
    return sorted((port.box for port in drawing.ports if port.name == "mid"), key=lambda box: box.y0)


def strap(drawing, name):
    return next(port.box for port in drawing.ports if port.name == name)


def bridge_widths(drawing):
    below, above = mid_straps(drawing)
    return sorted(box.width for box in drawing.shapes["metal2"] if box.y0 == below.y0 and box.y1 == above.y1)


def bound_in(error):
    return float(re.search(r"good for ([0-9.]+) mA", str(error)).group(1))


def test_least_bridge_rating_against_hand_calculation(tech):
    least = tech.METALS["metal2"]["width"].nm
    assert rating.metal_rating(tech, "metal2", least) == pytest.approx(LEAST_BRIDGE_MA[tech.KIT], rel=2e-3)


def test_bridges_stay_narrow_to_their_rating_and_widen_past_it(tech):
    least = tech.METALS["metal2"]["width"].nm
    carried = LEAST_BRIDGE_MA[tech.KIT] - 0.0001
    narrow = draw(tech, **OTA_ROWS, current=carried, upper_current=0.05)
    assert bridge_widths(narrow) and set(bridge_widths(narrow)) == {least}

    # the next width up on the grid that carries the current
    past = LEAST_BRIDGE_MA[tech.KIT] + 0.0005
    wide = draw(tech, **OTA_ROWS, current=past, upper_current=0.05)
    widths = bridge_widths(wide)
    assert widths and set(widths) == {rating.width_needed(tech, "metal2", past, least)}
    assert widths[0] > least
    assert sum(widths) > sum(bridge_widths(narrow))


@pytest.mark.parametrize("amps", [(0.35, 0.1), (0.1, 0.35)], ids=["lower_larger", "upper_larger"])
def test_every_bridge_and_mid_strap_carries_the_larger_current(tech, amps):
    drawing = draw(tech, **OTA_ROWS, current=amps[0], upper_current=amps[1])
    larger = max(amps)
    for width in bridge_widths(drawing):
        assert rating.metal_rating(tech, "metal2", width) >= larger
    for box in mid_straps(drawing):
        assert rating.metal_rating(tech, "metal2", box.height) >= larger
    assert rating.metal_rating(tech, "metal2", strap(drawing, "s").height) >= amps[0]
    assert rating.metal_rating(tech, "metal2", strap(drawing, "d").height) >= amps[1]


def test_wide_bridges_keep_the_wide_line_space(tech):
    # columns 0.5 um apart under bridges past the wide-line width
    metal2 = tech.METALS["metal2"]
    amps = rating.metal_rating(tech, "metal2", metal2["wide_width"].nm + 100)
    columns = [Box(x, 0, x + 200, 100) for x in range(0, 20000, 500)]
    below = Box(0, 0, 20000, 4000)
    above = Box(0, 6000, 20000, 10000)
    placed = cascode.bridges(tech, columns, below, above, amps)
    width = placed[0][1]
    assert width > metal2["wide_width"].nm
    gaps = [second - first - width for (first, _), (second, _) in zip(placed, placed[1:])]
    assert gaps and min(gaps) >= metal_space(tech, "metal2", width) > metal2["space"].nm


def test_bridges_up_to_the_straps_overlap_and_refused_past_it(tech):
    below = Box(0, 0, 3000, 400)
    above = Box(1000, 1000, 1500, 1400)
    bound = rating.metal_rating(tech, "metal2", 500)
    assert cascode.bridges(tech, [below], below, above, bound) == [(1000, 500)]
    with pytest.raises(RuleError) as refused:
        cascode.bridges(tech, [below], below, above, bound + 0.001)
    assert bound_in(refused.value) == pytest.approx(bound, abs=0.001) and bound_in(refused.value) <= bound
    assert tech.CURRENT["source"] in str(refused.value)
    assert "more fingers" in str(refused.value)


def bridges_between(drawing):
    """Mid straps, lower first, and the metal2 that joins them across the gap."""
    below, above = sorted(mid_straps(drawing), key=lambda box: box.y0)
    joins = [box for box in drawing.shapes["metal2"] if box.y0 <= below.y1 and box.y1 >= above.y0]
    return below, above, joins


def test_two_row_short_upper_strap_lengthened_for_its_bridge(tech):
    # one finger, so the upper row's own mid strap is shorter than the bridge that 1 mA needs
    drawing = draw(tech, form="two_row", width=8000, length=4000, upper_width=1000, upper_length=0, fingers=1,
                   dummies=0, current=1.0, upper_current=0)
    below, above, joins = bridges_between(drawing)
    assert joins
    for box in joins:
        assert below.x0 <= box.x0 and box.x1 <= below.x1 and above.x0 <= box.x0 and box.x1 <= above.x1
        assert rating.metal_rating(tech, "metal2", box.width) >= 1.0


def test_two_row_rows_of_unlike_pitch_joined(tech):
    # the random draw's case: the lower row's mid columns all lie left of the upper row's
    entry = next(entry for entry in cascode.SPECIMENS if entry["name"] == "cascode_two_row_unlike_pitch")
    below, above, joins = bridges_between(cascode.layout(tech, "cascode_test", entry))
    assert joins
    for box in joins:
        assert max(below.x0, above.x0) <= box.x0 and box.x1 <= min(below.x1, above.x1)


@pytest.mark.parametrize("form", ["stacked", "contacted"])
def test_column_contacts_carry_up_to_their_bound_and_refuse_past_it(tech, form):
    shape = {"form": form, "width": 1000, "length": 2000, "fingers": 1, "dummies": 0, "upper_current": 0}
    with pytest.raises(RuleError, match="wider or more fingers") as refused:
        draw(tech, **shape, current=1.0)
    assert tech.CURRENT["source"] in str(refused.value)
    bound = bound_in(refused.value)
    draw(tech, **shape, current=bound)
    with pytest.raises(RuleError, match="wider or more fingers"):
        draw(tech, **shape, current=bound + 0.001)


@pytest.mark.parametrize("amps", [(0.4, 0.1), (0.1, 0.4)], ids=["lower_larger", "upper_larger"])
def test_contacted_mid_straps_widen_for_the_larger_current(tech, amps):
    shape = {"width": 2000, "length": 1000, "fingers": 4}
    idle = mid_straps(draw(tech, **shape))
    drawing = draw(tech, **shape, current=amps[0], upper_current=amps[1])
    loaded = mid_straps(drawing)
    assert len(loaded) == len(idle) == 2
    for before, after in zip(idle, loaded):
        assert after.height > before.height
        assert rating.metal_rating(tech, "metal2", after.height) >= max(amps)
    assert rating.metal_rating(tech, "metal2", strap(drawing, "s").height) >= amps[0]
    assert rating.metal_rating(tech, "metal2", strap(drawing, "d").height) >= amps[1]


def test_stacked_straps_carry_their_devices_current(tech):
    shape = {"form": "stacked", "width": 2000, "length": 1000, "fingers": 4}
    idle = draw(tech, **shape)
    drawing = draw(tech, **shape, current=0.6, upper_current=0.4)
    assert strap(drawing, "s").height > strap(idle, "s").height
    assert rating.metal_rating(tech, "metal2", strap(drawing, "s").height) >= 0.6
    assert rating.metal_rating(tech, "metal2", strap(drawing, "d").height) >= 0.4


def test_upper_current_defaults_to_the_lower(tech):
    assert cascode.currents({"current": 0.3}) == (0.3, 0.3)
    assert cascode.currents({"current": 0.3, "upper_current": None}) == (0.3, 0.3)
    assert cascode.currents({}) == (0.0, 0.0)
    first = draw(tech, **OTA_ROWS, current=0.35)
    second = draw(tech, **OTA_ROWS, current=0.35, upper_current=0.35)
    assert first.shapes == second.shapes


@pytest.mark.parametrize("changes", [{"current": -0.001}, {"current": "0.2"}, {"current": True},
                                     {"current": math.nan}, {"current": 0.2, "upper_current": -0.1},
                                     {"current": 0.2, "upper_current": "0.1 mA"}],
                         ids=["negative", "text", "bool", "nan", "upper_negative", "upper_text"])
@pytest.mark.parametrize("form", cascode.FORMS)
def test_garbled_current_refused(tech, form, changes):
    with pytest.raises(RuleError, match="not a number of mA"):
        draw(tech, **{**OTA_ROWS, "form": form, "upper_width": None, "upper_length": None}, **changes)


def test_schematic_ignores_the_current(tech):
    entry = specimen(tech, form="two_row", upper_width=2000)
    assert cascode.schematic(tech, entry) == cascode.schematic(tech, {**entry, "current": 0.3,
                                                                      "upper_current": 0.1})


# SCHEMATIC

@pytest.mark.parametrize("form", cascode.FORMS)
@pytest.mark.parametrize("fingers, dummies", [(1, 0), (3, 1), (4, 2)])
def test_schematic_lines_count(tech, form, fingers, dummies):
    lines = cascode.schematic(tech, specimen(tech, form=form, fingers=fingers, dummies=dummies,
                                             upper_width=1000 if form != "two_row" else 2000))
    rows = 2 if form == "two_row" else 1
    assert len(lines) == 2 * fingers + 2 * rows * dummies
    assert not any(" m=" in line.lower() for line in lines)


def test_stacked_middle_nodes_are_internal_and_apart(tech):
    lines = cascode.schematic(tech, specimen(tech, form="stacked", fingers=3, dummies=0))
    middles = {line.split()[3] for line in lines if line.split()[0].endswith("U")}
    assert middles == {"m1", "m2", "m3"}


def test_dummies_never_shorted_next_to_the_device(tech):
    lines = cascode.schematic(tech, specimen(tech, fingers=3, dummies=2))
    dummies = [line.split()[1:5] for line in lines if line.startswith("XMD")]
    assert sorted(nets[0] for nets in dummies) == ["b", "b", "d", "s"]
    assert all(nets[1:] == ["b", "b", "b"] for nets in dummies)


# SPECIMENS

def test_specimen_names_unique_and_prefixed():
    names = [entry["name"] for entry in cascode.SPECIMENS]
    assert len(set(names)) == len(names)
    assert all(name.startswith("cascode_") for name in names)


def test_specimens_cover_the_range(tech):
    chosen = [cascode.parameters(tech, entry) for entry in cascode.SPECIMENS]
    forms = {(kind, form) for kind, form, *_ in chosen}
    assert {("nmos", "stacked"), ("pmos", "stacked"), ("nmos", "contacted"), ("pmos", "contacted"),
            ("nmos", "two_row")} <= forms
    minimum = tech.RULES["gate_length"].nm
    short = [fingers for kind, form, widths, lengths, fingers, *_ in chosen
             if form == "contacted" and lengths[0] == minimum]
    assert {1, 4} <= set(short)
    assert any(widths[0] != widths[1] for _, _, widths, *_ in chosen)


def test_ota_specimens_at_the_folded_branch_currents(tech):
    by_name = {entry["name"]: entry for entry in cascode.SPECIMENS}
    ota = {name: entry for name, entry in by_name.items() if "_ota_" in name}
    assert {(entry["kind"], entry["form"]) for entry in ota.values()} == {
        ("nmos", "contacted"), ("nmos", "two_row"), ("pmos", "contacted"), ("pmos", "two_row")}
    for entry in ota.values():
        expected = (0.2, 0.1) if entry["kind"] == "nmos" else (0.1, 0.1)
        assert cascode.currents(entry) == expected
        _, _, widths, *_ = cascode.parameters(tech, entry)
        assert max(widths) <= max_finger_width(technology.load("sky130"))


@pytest.mark.parametrize("entry", cascode.SPECIMENS, ids=lambda entry: entry["name"])
def test_drawn_devices_match_the_schematic(tech, entry, write_gds):
    drawing = specimens.layout(tech, entry)
    layout = checks.read(write_gds(drawing, entry["name"]))
    text = specimens.schematic(tech, entry)
    assert checks.devices(layout, tech) == checks.schematic_devices(text, tech)
    assert checks.missing_ports(layout, tech, specimens.ports(entry)) == []
