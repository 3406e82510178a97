import re

import pytest

from tiles import area_study, netlist, tech as technology
from tiles.checks import layout as checks
from tiles.checks.layout import Device
from tiles.primitives import current as rating
from tiles.primitives.draw import Box, Drawing
from tiles.primitives.mos import max_finger_width, metal_space, mos, row
from tiles.primitives.via_stack import metal_levels, stack_minimum, via_stack
from tiles.tech import RuleError, derating

SKY130 = technology.load("sky130")


def via_name(tech):
    return next(cut["name"] for cut in tech.CUTS if cut["below"] == "metal1")


def cuts_on(drawing, name, strip, strap):
    """Cuts of one level inside both a column and a strap."""
    return [box for box in drawing.shapes[name]
            if strip.x0 <= box.x0 and box.x1 <= strip.x1 and strip.y0 <= box.y0 and box.y1 <= strip.y1
            and strap.x0 <= box.x0 and box.x1 <= strap.x1 and strap.y0 <= box.y0 and box.y1 <= strap.y1]


# DERATING

def test_derating_against_hand_calculation():
    # Black's equation, n = 2, Ea = 0.9 eV: exp(0.9 / (2 x 8.617e-5) x (1/398.15 - 1/363.15)) = 0.2825
    # from 90 C and 0.4997 from 105 C
    assert derating(90) == pytest.approx(0.2825, rel=1e-3)
    assert derating(105) == pytest.approx(0.4997, rel=1e-3)
    assert derating(125) == 1.0


def test_sky130_via1_rating_against_hand_calculation():
    # 0.29 mA per cut at 90 C x 0.2825
    assert rating.cut_rating(SKY130, "via1") == pytest.approx(0.0819, rel=2e-3)


def test_narrow_sg13g2_metal_has_a_fixed_current():
    tech = technology.load("ihp-sg13g2")
    factor = derating(105)
    assert rating.metal_rating(tech, "metal2", 200) == pytest.approx(0.6 * factor)
    assert rating.metal_rating(tech, "metal2", 300) == pytest.approx(0.6 * factor)
    assert rating.metal_rating(tech, "metal2", 500) == pytest.approx(1.0 * factor)


def test_negative_current_refused(tech):
    with pytest.raises(RuleError, match="negative"):
        rating.width_needed(tech, "metal2", -0.1, 200)
    with pytest.raises(RuleError, match="current"):
        mos(tech, "m", "nmos", 1000, 1000, 2, current=-0.1)


@pytest.mark.parametrize("value", [-0.1, "0.2", None], ids=["negative", "text", "none"])
def test_garbled_strap_current_refused(value):
    with pytest.raises(RuleError, match="strap current"):
        row(SKY130, "m", "nmos", 1000, 1000, "AB", strap_current={"s": value})


def test_strap_current_widens_only_its_net(tech):
    idle = row(tech, "m", "nmos", 2000, 1000, "AB")
    loaded = row(tech, "m", "nmos", 2000, 1000, "AB", strap_current={"s": 0.5})
    assert [box.height for box in loaded.straps["da"]] == [box.height for box in idle.straps["da"]]
    for box in loaded.straps["s"]:
        assert rating.metal_rating(tech, "metal2", box.height) >= 0.5


def test_unknown_layer_has_no_rating(tech):
    with pytest.raises(RuleError, match="no current limit"):
        rating.metal_rating(tech, "poly", 1000)


# STRAP WIDTH

def test_strap_just_wide_enough_for_its_current():
    # 16 fingers share 0.5 mA, so one via1 a column does and the strap width sets itself:
    # 0.5 mA / (2.8 mA/um x 0.2825) = 0.632 um, 0.635 um on the grid
    layout = mos(SKY130, "m", "nmos", 2000, 500, 16, current=0.5)
    for net in ("d", "s"):
        strap = layout.straps[net][0]
        assert strap.height == 635
        assert rating.metal_rating(SKY130, "metal2", strap.height) >= 0.5
        assert rating.metal_rating(SKY130, "metal2", strap.height - SKY130.GRID.nm) < 0.5


@pytest.mark.parametrize("fingers", [8, 16])
def test_strap_width_follows_current_on_every_kit(tech, fingers):
    small = mos(tech, "m", "nmos", 2000, 500, fingers, current=0.05)
    large = mos(tech, "m", "nmos", 2000, 500, fingers, current=0.8)
    assert large.straps["d"][0].height > small.straps["d"][0].height
    assert rating.metal_rating(tech, "metal2", large.straps["d"][0].height) >= 0.8


# VIA COUNT

@pytest.mark.parametrize("past", [False, True], ids=["under", "past"])
def test_current_at_a_step_in_via_count(tech, past):
    # one finger feeds its drain column alone, so the column needs a second via1
    # once the current passes one cut's rating
    step = rating.cut_rating(tech, via_name(tech))
    amps = step + 1e-4 if past else step - 1e-4
    layout = mos(tech, "m", "nmos", 1000, 1000, 1, current=amps)
    cuts = cuts_on(layout.drawing, via_name(tech), layout.strips["d"][0], layout.straps["d"][0])
    assert len(cuts) == (2 if past else 1)


@pytest.mark.parametrize("pattern", ["AAABB", "BBAAA"])
def test_via_rows_follow_the_busiest_column_in_either_order(tech, pattern):
    # A's odd end run has a drain column of one finger and one of two fingers,
    # on the left in one order and on the right in the other. Two fingers need a
    # second via1, and the strap then carries two rows over both columns.
    step = rating.cut_rating(tech, via_name(tech))
    amps = 3 * step / 2 * 1.02
    layout = row(tech, "m", "nmos", 2000, 1000, pattern, current={"A": amps, "B": 0.01})
    strap = layout.straps["da"][0]
    counts = [len(cuts_on(layout.drawing, via_name(tech), column, strap)) for column in layout.strips["da"]]
    assert counts == [2, 2]


def test_facing_straps_keep_the_wide_line_space(tech):
    # seed 1010 of the row draw: B's 0.7 um drain strap faced B's source strap at the
    # plain metal2 space, because the space was taken from the outermost straps
    layout = row(tech, "m", "pmos", 885, 1685, "ABBA", 2, gates={"A": "g", "B": "g"}, current=0.2)
    drains = sorted(layout.straps["da"] + layout.straps["db"], key=lambda box: box.y0)
    sources = sorted(layout.straps["s"], key=lambda box: box.y1)
    inner_drain, inner_source = drains[0], sources[-1]
    space = metal_space(tech, "metal2", inner_drain.height, inner_source.height)
    assert inner_drain.y0 - inner_source.y1 >= space


def test_column_over_its_metal1_rating_refused():
    # at the minimum pitch the column cannot widen, so the generator asks for more fingers
    with pytest.raises(RuleError, match="more fingers"):
        mos(SKY130, "m", "nmos", 1000, 150, 1, current=0.3)


def test_column_bound_in_the_refusal_holds(tech):
    with pytest.raises(RuleError, match="more fingers") as refused:
        mos(tech, "m", "nmos", 4000, 1000, 1, current=1.0)
    message = str(refused.value)
    assert tech.CURRENT["source"] in message
    bound = float(re.search(r"at most ([0-9.]+) mA", message).group(1))
    mos(tech, "m", "nmos", 4000, 1000, 1, current=bound)
    with pytest.raises(RuleError, match="more fingers"):
        mos(tech, "m", "nmos", 4000, 1000, 1, current=bound + 0.001)


def test_bound_text_rounds_down():
    assert rating.bound_text(0.4497) == "0.449"
    assert rating.bound_text(0.2998) == "0.299"
    assert rating.bound_text(1.0) == "1"
    assert rating.bound_text(0.0) == "0"


def test_column_widened_where_the_pitch_has_room(tech):
    layout = mos(tech, "m", "nmos", 2000, 1000, 1, current=0.25)
    column = layout.strips["d"][0]
    assert rating.metal_rating(tech, "metal1", column.width) >= 0.25


# STRAP RESISTANCE

def test_strap_resistance_against_hand_calculation():
    # 8 fingers of 2/0.15 at 0.5 mA: the four drain columns are 0.43 um apart
    # (0.15 + 0.17 + 2 x 0.055), so the drain vias span 6 x 0.43 + 0.15 = 2.73 um.
    # Each column carries 0.125 mA and takes two via1 rows, so the strap is
    # 2 x 0.15 + 0.17 + 2 x 0.085 = 0.64 um wide. 0.125 ohm/sq x 2.73 / 0.64 = 0.533 ohm.
    layout = mos(SKY130, "m", "nmos", 2000, 150, 8, current=0.5)
    assert layout.straps["d"][0].height == 640
    assert layout.strap_resistance[("d", "A")] == pytest.approx(0.533, rel=0.01)


# FINGER WIDTH

def test_finger_at_the_widest_draws(tech):
    widest = max_finger_width(tech)
    layout = mos(tech, "m", "nmos", widest, tech.RULES["gate_length"].nm)
    assert layout.channel.height == widest


def test_finger_past_the_widest_asks_for_more_fingers(tech):
    widest = max_finger_width(tech)
    with pytest.raises(RuleError, match="more fingers"):
        mos(tech, "m", "nmos", widest + tech.GRID.nm, tech.RULES["gate_length"].nm)


def test_sky130_widest_finger_against_hand_calculation():
    # 1 kohm x 3 x 0.15 um / 48.2 ohm/sq = 9.34 um, 9.3 um on a 0.1 um step
    assert max_finger_width(SKY130) == 9300


# GATE CONTACTS

def test_long_gate_carries_a_contact_array():
    # three licon fit across a 1 um gate: 3 x 0.17 + 2 x 0.17 + 2 x 0.05 = 0.95 um
    layout = mos(SKY130, "m", "nmos", 1000, 1000, 1)
    row = layout.gate_rows["g"][0]
    contacts = [box for box in layout.drawing.shapes["contact"] if row.y0 <= box.y0 and box.y1 <= row.y1]
    assert len(contacts) == 3


def test_both_ends_contacted(tech):
    layout = mos(tech, "m", "nmos", 5000, tech.RULES["gate_length"].nm, 2, both_ends=True)
    rows = layout.gate_rows["g"]
    assert len(rows) == 2
    assert rows[0].y0 > layout.channel.y1 and rows[1].y1 < layout.channel.y0


def test_both_ends_with_two_gate_nets_refused(tech):
    with pytest.raises(RuleError, match="R14"):
        row(tech, "m", "nmos", 1000, 500, "ABBA", both_ends=True)


# FINGER PATTERNS

def test_odd_interior_run_refused(tech):
    with pytest.raises(RuleError, match="R15"):
        row(tech, "m", "nmos", 1000, 500, "AABAA")


def test_odd_end_run_allowed(tech):
    layout = row(tech, "m", "nmos", 1000, 500, "ABBA")
    assert set(layout.strips) == {"da", "db", "s"}


def test_three_gate_nets_refused(tech):
    with pytest.raises(RuleError, match="R14"):
        row(tech, "m", "nmos", 1000, 500, "AABBCC")


@pytest.mark.parametrize("pattern", ["AB-BA", "abba", "", "A B", 42, None])
def test_garbled_pattern_fails(tech, pattern):
    with pytest.raises(RuleError, match="capital letters"):
        row(tech, "m", "nmos", 1000, 500, pattern)


def test_two_gate_nets_at_one_end_refused(tech):
    with pytest.raises(RuleError, match="R14"):
        row(tech, "m", "nmos", 1000, 500, "ABBA", gate_ends={"ga": "top", "gb": "top"})


@pytest.mark.parametrize("pattern, left, right", [("AABB", "da", "db"), ("BBAA", "db", "da")])
def test_both_orders_of_two_devices(tech, pattern, left, right):
    layout = row(tech, "m", "nmos", 1000, 500, pattern)
    assert max(box.x1 for box in layout.strips[left]) < min(box.x0 for box in layout.strips[right])
    lines = netlist.row(tech, "nmos", 1000, 500, pattern)
    first = lines[0].split()
    assert first[1] == left


def test_drains_inside(tech):
    # an even run starts and ends on its source, so neighbours share only the source
    layout = row(tech, "m", "nmos", 1000, 500, "AABBAA", gates={"A": "g", "B": "g"})
    columns = sorted((box.x0, net) for net, boxes in layout.strips.items() for box in boxes)
    nets = [net for _, net in columns]
    assert nets == ["s", "da", "s", "db", "s", "da", "s"]


def test_mirror_reference_drain_in_the_middle(tech):
    pattern = "A" * 20 + "BB" + "A" * 20
    lines = netlist.row(tech, "nmos", 1000, 1000, pattern, 1, {"A": "g", "B": "g"})
    assert len(lines) == 44
    layout = row(tech, "m", "nmos", 1000, 1000, pattern, 1, gates={"A": "g", "B": "g"})
    middle = layout.strips["db"][0]
    channel = layout.channel
    assert abs((middle.x0 + middle.x1) // 2 - (channel.x0 + channel.x1) // 2) <= tech.GRID.nm


def test_swapped_gate_ends_mirror_the_row(tech):
    plain = row(tech, "m", "nmos", 1000, 500, "ABBA")
    swapped = row(tech, "m", "nmos", 1000, 500, "ABBA", gate_ends={"ga": "bottom", "gb": "top"})
    assert plain.gate_rows["ga"][0].y0 > plain.channel.y1
    assert swapped.gate_rows["ga"][0].y1 < swapped.channel.y0
    assert swapped.gate_rows["gb"][0].y0 > swapped.channel.y1


def test_pattern_devices_drawn(tech, write_gds):
    layout = row(tech, "m", "pmos", 1000, 500, "ABBA", 1)
    drawn = checks.devices(checks.read(write_gds(layout.drawing, "m")), tech)
    assert drawn == [Device("pmos", 1000, 500)] * 6


# DUMMIES

def test_dummy_poly_as_tall_as_the_gates(tech):
    layout = mos(tech, "m", "nmos", 1000, tech.RULES["gate_length"].nm, 4, 1)
    length = tech.RULES["gate_length"].nm
    lines = [box for box in layout.drawing.shapes["poly"]
             if box.width == length and box.y0 < 0 and box.y1 > layout.channel.y1]
    assert len(lines) == 6
    assert len({(box.y0, box.y1) for box in lines}) == 1


# VIA STACKS

def test_via_stack_holds_two_by_two(tech):
    top = tech.MIM_BOTTOM_METAL
    side = stack_minimum(tech, "metal1", top)
    drawing = Drawing(tech, "stack")
    via_stack(drawing, "metal1", top, Box(0, 0, side, side))
    levels = metal_levels(tech)
    for below in levels[levels.index("metal1"):levels.index(top)]:
        name = next(cut["name"] for cut in tech.CUTS if cut["below"] == below)
        assert len(drawing.shapes[name]) == 4, name


def test_via_stack_one_step_short_refused(tech):
    top = tech.MIM_BOTTOM_METAL
    side = stack_minimum(tech, "metal1", top)
    with pytest.raises(RuleError, match="2 x 2"):
        via_stack(Drawing(tech, "stack"), "metal1", top, Box(0, 0, side - tech.GRID.nm, side))


def test_mim_plate_stack_never_single(tech):
    top = tech.MIM_BOTTOM_METAL
    side = stack_minimum(tech, "metal1", top)
    with pytest.raises(RuleError, match="2 x 2"):
        via_stack(Drawing(tech, "stack"), "metal1", top, Box(0, 0, side - tech.GRID.nm, side), least=1)


# MIRROR IN X

def test_mirror_x_twice_is_the_same_drawing(tech):
    drawing = mos(tech, "m", "nmos", 1000, 500, 2).drawing
    before = {layer: sorted((box.x0, box.y0, box.x1, box.y1) for box in boxes)
              for layer, boxes in drawing.shapes.items()}
    drawing.mirror_x()
    assert drawing.shapes["diff"][0].x1 <= 0
    drawing.mirror_x()
    after = {layer: sorted((box.x0, box.y0, box.x1, box.y1) for box in boxes)
             for layer, boxes in drawing.shapes.items()}
    assert after == before


# AREA STUDY

def test_cost_table_strap_width_against_hand_calculation():
    # 1 mA / (2.8 mA/um x 0.2825) = 1.264 um, 1.265 um on the grid
    lines = area_study.cost_rows(SKY130)
    row = next(line for line in lines if line.startswith("| nmos_w2000_l1000_f20_d1_row_i1000_sky130 "))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2] == "1.0"
    assert cells[7] == "1.265"
