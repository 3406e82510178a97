import pytest

from tiles import specimens, tech as technology
from tiles.primitives import current as rating, pair
from tiles.primitives.draw import Box, Drawing, GridError
from tiles.primitives.mos import metal_space
from tiles.primitives.via_stack import cut_between
from tiles.tech import RuleError


def minimum(tech):
    return tech.RULES["gate_width"].nm, tech.RULES["gate_length"].nm


# PATTERNS

def test_pair_patterns():
    assert pair.pair_patterns(2, 2) == ["ABBA", "BAAB"]
    assert pair.pair_patterns(4, 4) == ["AABBBBAA", "BBAAAABB", "AABBBBAA", "BBAAAABB"]


@pytest.mark.parametrize("fingers", [0, 1, 3, 2.0])
def test_pair_fingers_refused(fingers):
    with pytest.raises(RuleError, match="even count"):
        pair.pair_patterns(fingers, 2)


@pytest.mark.parametrize("rows", [0, 1, 3])
def test_pair_rows_refused(rows):
    with pytest.raises(RuleError, match="rows"):
        pair.pair_patterns(2, rows)


def test_mirror_pattern_reference_in_middle():
    assert pair.mirror_pattern(1) == "ABBA"
    assert pair.mirror_pattern(4) == "AAAABBAAAA"
    assert len(pair.mirror_pattern(20)) == 42


@pytest.mark.parametrize("ratio", [0, 21, 2.0])
def test_mirror_ratio_refused(ratio):
    with pytest.raises(RuleError, match="ratio"):
        pair.mirror_pattern(ratio)


# GENERATOR LIMITS

def test_pair_without_dummies_refused(tech):
    width, length = minimum(tech)
    with pytest.raises(RuleError, match="dummy"):
        pair.diff_pair(tech, "pair", "nmos", width, length, dummies=0)


def test_pair_unknown_kind_refused(tech):
    width, length = minimum(tech)
    with pytest.raises(RuleError, match="neither"):
        pair.diff_pair(tech, "pair", "nfet", width, length)


def test_pair_width_under_minimum_refused(tech):
    width, length = minimum(tech)
    with pytest.raises(RuleError, match="under"):
        pair.diff_pair(tech, "pair", "nmos", width - tech.GRID.nm, length)


def test_pair_width_off_grid_refused(tech):
    width, length = minimum(tech)
    with pytest.raises(GridError):
        pair.diff_pair(tech, "pair", "nmos", width + 1, length)


def test_pair_negative_current_refused(tech):
    width, length = minimum(tech)
    with pytest.raises(RuleError, match="current"):
        pair.diff_pair(tech, "pair", "nmos", width, length, current=-0.001)


def test_mirror_width_not_splitting_refused(tech):
    # two half-width fingers must each land on the grid
    width = 2 * tech.RULES["gate_width"].nm + tech.GRID.nm
    with pytest.raises(RuleError, match="split"):
        pair.mirror(tech, "mirror", "nmos", width, 1000, 4)


def test_mirror_half_width_under_minimum_refused(tech):
    width = 2 * tech.RULES["gate_width"].nm - 2 * tech.GRID.nm
    with pytest.raises(RuleError, match="under"):
        pair.mirror(tech, "mirror", "nmos", width, 1000, 4)


def test_mirror_largest_ratio_draws(tech):
    layout = pair.mirror(tech, "mirror", "nmos", 2 * tech.RULES["gate_width"].nm, 1000, 20)
    assert {port.name for port in layout.drawing.ports} >= set(pair.MIRROR_PORTS)


# GATE BARS SWAPPED ROW TO ROW (R14)

@pytest.mark.parametrize("name", ["pair_nmos_min", "pair_nmos_odd"])
def test_gate_bars_swap_ends(tech, name):
    specimen = next(specimen for specimen in specimens.MATCHED if specimen["name"] == name)
    layout = specimens.matched(tech, specimen)
    for index, row in enumerate(layout.rows):
        above = row.gate_rows["ga"][0].y0 > row.channel.y1
        assert above == (index % 2 == 0), index
        assert (row.gate_rows["gb"][0].y0 > row.channel.y1) != above, index


# SCHEMATICS

def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("specimen", specimens.MATCHED, ids=lambda specimen: specimen["name"])
def test_schematic_counts(tech, specimen):
    lines = device_lines(specimens.schematic(tech, specimen))
    rows = specimen.get("rows", 1)
    if specimen["primitive"] == "diff_pair":
        active = 2 * specimen["fingers"] * rows
    else:
        active = 2 * specimen["ratio"] + 2
    dummies = [line for line in lines if line.split()[2] == "b"]
    assert len(lines) == active + 2 * specimen["dummies"] * rows
    assert len(dummies) == 2 * specimen["dummies"] * rows
    assert not any(" m=" in line.lower() for line in lines)


def test_mirror_schematic_diode(tech):
    specimen = next(specimen for specimen in specimens.MATCHED if specimen["name"] == "mirror_nmos_4")
    lines = device_lines(specimens.schematic(tech, specimen))
    active = [line.split() for line in lines if line.split()[2] != "b"]
    # every gate on ref; two fingers drain ref, the other eight drain out
    assert {words[2] for words in active} == {"ref"}
    assert sorted(words[1] for words in active).count("ref") == 2
    assert sorted(words[1] for words in active).count("out") == 8


# AREA BOUND

def test_group_bound_by_hand(write_gds, tmp_path):
    # mirror_nmos_20 on sky130: 21 units of two 1 um fingers and a dummy at each end
    # make 44 gates. The contacted pitch at L = 1 um is 1.0 + 0.17 (licon) + 2 x 0.055
    # (licon.11) = 1.28 um, so the bound is 44 x 1.28 x 1.0 = 56.32 um2.
    from tiles import area_study, tech as technology
    sky130 = technology.load("sky130")
    specimen = next(specimen for specimen in specimens.MATCHED if specimen["name"] == "mirror_nmos_20")
    (tmp_path / "gds").mkdir()
    write_gds(specimens.layout(sky130, specimen), "gds/mirror_nmos_20_sky130")
    row = area_study.group_rows(sky130, tmp_path, [specimen])[2]
    assert row.split("|")[3].strip() == "44"
    assert row.split("|")[5].strip() == "56.320"


def test_riser_without_room_for_cuts_refused(tech):
    # a strap whose pad holds no via2 row can never reach the cut count
    from tiles.primitives.draw import Box, Drawing
    drawing = Drawing(tech, "riser")
    strap = Box(0, 0, 2000, tech.METALS["metal2"]["width"].nm)
    with pytest.raises(RuleError):
        pair.riser(drawing, "s", 0, pair.riser_width(tech, 0.0), [strap], 1000.0)


# CURRENT OF A NARROW PAIR

# The random draw's survivor: 4 fingers a device in each of 2 rows at 1.74 um.
# A column between two fingers of one device carries 2 / (rows x fingers) of
# the device current, and at the kit minimum width it holds one contact, so the
# bound is rating x rows x fingers / 2. By hand, sky130's mcon is rated
# 0.36 mA x 0.2825 = 0.1017 mA and SG13G2's Cont 0.3 mA x 0.4997 = 0.1499 mA.
SURVIVOR_BOUND = {"sky130": 0.4068, "ihp-sg13g2": 0.5996}


def survivor(tech, current):
    return pair.diff_pair(tech, "pair", "nmos", tech.RULES["gate_width"].nm, 1740, fingers=4, rows=2,
                          current=current)


def test_narrow_pair_bound_by_hand(tech):
    cut = "local_contact" if tech.KIT == "sky130" else "contact"
    bound = rating.cut_rating(tech, cut) * 2 * 4 / 2
    assert bound == pytest.approx(SURVIVOR_BOUND[tech.KIT], rel=1e-3)


def test_narrow_pair_just_under_the_bound_draws(tech):
    layout = survivor(tech, SURVIVOR_BOUND[tech.KIT] * 0.999)
    assert {port.name for port in layout.drawing.ports} == set(pair.PAIR_PORTS)


def test_narrow_pair_just_past_the_bound_refused(tech):
    with pytest.raises(RuleError) as refusal:
        survivor(tech, SURVIVOR_BOUND[tech.KIT] * 1.001)
    message = str(refusal.value)
    assert tech.CURRENT["source"] in message
    cut = "local_contact" if tech.KIT == "sky130" else "contact"
    assert f"good for {rating.bound_text(rating.cut_rating(tech, cut))} mA" in message


def test_survivor_refused_on_sky130_only():
    sky130, sg13g2 = technology.load("sky130"), technology.load("ihp-sg13g2")
    with pytest.raises(RuleError, match="wider or more fingers"):
        survivor(sky130, 0.5)
    assert survivor(sg13g2, 0.5).ring is not None


NEIGHBOURS = [(fingers, rows, current) for current in (0.1, 0.5, 1.0) for fingers in (2, 4) for rows in (2, 4)]


@pytest.mark.parametrize("fingers, rows, current", NEIGHBOURS)
def test_narrow_pair_a_cell_where_drawn_and_refused_elsewhere(tech, fingers, rows, current):
    # every neighbour that the kit draws is a sweep cell of that kit, and the rest are refused with their bound
    name = f"pair_nmos_wmin_lmin_f{fingers}_r{rows}_i{round(current * 1000)}"
    listed = [specimen for specimen in specimens.for_kit(tech) if specimen["name"] == name]
    try:
        pair.diff_pair(tech, "pair", "nmos", tech.RULES["gate_width"].nm, tech.RULES["gate_length"].nm,
                       fingers=fingers, rows=rows, current=current)
    except RuleError as refusal:
        assert not listed
        assert tech.CURRENT["source"] in str(refusal) and "good for" in str(refusal)
    else:
        assert listed


# RISERS

def risers(tech, current):
    layout = pair.diff_pair(tech, "pair", "nmos", tech.RULES["gate_width"].nm, 1740, fingers=4, rows=2,
                            current=current)
    return sorted((port.box for port in layout.drawing.ports if port.layer == "metal3"), key=lambda box: box.x0)


@pytest.mark.parametrize("current", [0.0, 0.5])
def test_risers_keep_the_metal3_space(current):
    # the survivor's risers were placed before they widened for their cuts (M3.b, M3.e)
    tech = technology.load("ihp-sg13g2")
    boxes = risers(tech, current)
    for left, right in zip(boxes, boxes[1:]):
        if right.x0 > left.x1 or left.x0 > right.x1:
            assert right.x0 - left.x1 >= metal_space(tech, "metal3", left.width, right.width), (left, right)


def test_risers_hold_their_cuts_inside_the_straps():
    # the strap ends are placed from the final riser widths (V2.c1)
    tech = technology.load("ihp-sg13g2")
    layout = survivor(tech, 0.5)
    drawing = layout.drawing
    end = cut_between(tech, "metal2", "metal3")["below_enclosure_end"].nm
    straps = drawing.shapes["metal2"]
    right = max(box.x1 for box in straps)
    left = min(box.x0 for box in straps)
    for cut in drawing.shapes["via2"]:
        assert cut.x0 - left >= end and right - cut.x1 >= end


def test_riser_fit_widens_for_its_cuts():
    # two cuts of 0.1499 mA for 0.25 mA on one row of via2 need two columns
    tech = technology.load("ihp-sg13g2")
    strap = Box(0, 0, 5000, 290)
    least = pair.riser_width(tech, 0.5)
    assert pair.riser_fit(tech, least, [strap], 0.14) == least
    wider = pair.riser_fit(tech, least, [strap], 0.25)
    via = cut_between(tech, "metal2", "metal3")
    assert wider == 2 * via["size"].nm + via["space"].nm + 2 * via["above_enclosure"].nm


def test_riser_drawn_narrower_than_its_fit_refused():
    tech = technology.load("ihp-sg13g2")
    drawing = Drawing(tech, "riser")
    strap = drawing.rect("metal2", Box(0, 0, 5000, 290))
    with pytest.raises(RuleError, match="riser_fit"):
        pair.riser(drawing, "s", 0, pair.riser_width(tech, 0.5), [strap], 0.25)
