import math

import gdstk
import pytest

from tiles import netlist, specimens, tech as technology
from tiles.checks import layout as checks
from tiles.checks.layout import CheckError, Device
from tiles.primitives.draw import new_library

NAMES = [specimen["name"] for specimen in specimens.SPECIMENS]


def drawn(tech, specimen, write_gds):
    return checks.devices(checks.read(write_gds(specimens.layout(tech, specimen), "cell")), tech)


def subckt(*lines):
    return "\n".join([".subckt pair d g s b", *lines, ".ends", ""])


def with_value(line, key, value):
    """The device line with key=... replaced by key=value, or dropped when value is None."""
    words = [word for word in line.split() if word.split("=")[0].lower() != key]
    if value is not None:
        words.append(f"{key}={value}")
    return " ".join(words)


def rectangle(cell, pair, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=pair[0], datatype=pair[1]))


def separate_gates(tech, sizes):
    """One poly line across its own diffusion per (width, length), left to right."""
    library = new_library()
    cell = library.new_cell("gates")
    x = 0
    for width, length in sizes:
        rectangle(cell, tech.LAYERS["diff"], x, 0, x + length + 1000, width)
        rectangle(cell, tech.LAYERS["poly"], x + 500, -200, x + 500 + length, width + 200)
        x += length + 2000
    return library


# LAYOUT AGAINST SCHEMATIC

@pytest.mark.parametrize("specimen", specimens.SPECIMENS, ids=NAMES)
def test_specimen_matches_schematic(tech, specimen, write_gds):
    wanted = checks.schematic_devices(specimens.schematic(tech, specimen), tech)
    assert drawn(tech, specimen, write_gds) == wanted


def test_dropped_dummy_differs(tech, specimen_named, write_gds):
    specimen = specimen_named("nmos_dummy")
    lines = specimens.schematic(tech, specimen).splitlines()
    dummy = next(line for line in lines if line.startswith("XMD"))
    lines.remove(dummy)

    layout = drawn(tech, specimen, write_gds)
    assert len(layout) == 6
    assert checks.schematic_devices("\n".join(lines), tech) != layout


def test_removed_dummy_gate_differs(tech, specimen_named, write_gds):
    specimen = specimen_named("nmos_dummy")
    drawing = specimens.layout(tech, specimen)

    # the leftmost poly line that crosses the diffusion is the left dummy's gate
    width = specimens.sizes(tech, specimen)[0]
    crossing = [box for box in drawing.shapes["poly"] if box.y0 < 0 and box.y1 > width]
    drawing.shapes["poly"].remove(min(crossing, key=lambda box: box.x0))

    layout = checks.devices(checks.read(write_gds(drawing, "no_dummy")), tech)
    assert len(layout) == 5
    assert checks.schematic_devices(specimens.schematic(tech, specimen), tech) != layout


@pytest.mark.parametrize("key, step", [("width", 1), ("width", -1), ("length", 1)])
def test_size_one_step_off_differs(tech, specimen_named, write_gds, key, step):
    specimen = specimen_named("nmos_dummy")
    width, length = specimens.sizes(tech, specimen)
    changed = {"width": width, "length": length}
    changed[key] += step * tech.GRID.nm
    schematic = specimens.schematic(tech, dict(specimen, **changed))
    assert checks.schematic_devices(schematic, tech) != drawn(tech, specimen, write_gds)


# kit minimum sizes: sky130 difftap.2 = 0.42 um and poly.1a = 0.15 um,
# sg13g2 Act.a = 0.15 um and Gat.a1 = 0.13 um
@pytest.mark.parametrize("kit, width, length", [("sky130", 420, 150), ("ihp-sg13g2", 150, 130)])
def test_minimum_device_measured(specimen_named, write_gds, kit, width, length):
    tech = technology.load(kit)
    assert drawn(tech, specimen_named("nmos_min"), write_gds) == [Device("nmos", width, length)]


def test_quarter_turn_measures_the_same(tech, specimen_named, write_gds):
    library = new_library()
    cell = specimens.layout(tech, specimen_named("nmos_min")).to_cell(library)
    library.new_cell("turned").add(gdstk.Reference(cell, rotation=math.pi / 2))
    turned = checks.devices(checks.read(write_gds(library, "turned")), tech)
    assert turned == drawn(tech, specimen_named("nmos_min"), write_gds)


# ORDER

def test_schematic_order_does_not_matter(tech):
    narrow = netlist.device(tech, "M1", "nmos", "d", "g", "s", "b", 500, 300)
    wide = netlist.device(tech, "M2", "nmos", "d", "g", "s", "b", 1000, 150)
    forward = checks.schematic_devices(subckt(narrow, wide), tech)
    backward = checks.schematic_devices(subckt(wide, narrow), tech)
    assert forward == backward == [Device("nmos", 500, 300), Device("nmos", 1000, 150)]


def test_layout_order_does_not_matter(tech, write_gds):
    sizes = [(1000, 150), (500, 300)]
    forward = checks.devices(checks.read(write_gds(separate_gates(tech, sizes), "forward")), tech)
    backward = checks.devices(checks.read(write_gds(separate_gates(tech, sizes[::-1]), "backward")), tech)
    assert forward == backward == [Device("nmos", 500, 300), Device("nmos", 1000, 150)]


# UNREADABLE SCHEMATICS

GARBLED = {
    "not_an_instance": lambda tech, line: line[1:],
    "unknown_model": lambda tech, line: line.replace(tech.NMOS, "nfet_unknown"),
    "no_width": lambda tech, line: with_value(line, "w", None),
    "width_not_a_number": lambda tech, line: with_value(line, "w", "wide"),
    "multiplier": lambda tech, line: with_value(line, "m", "2"),
}


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_line_fails(tech, garble):
    good = netlist.device(tech, "M1", "nmos", "d", "g", "s", "b", 1000, 150)
    assert checks.schematic_devices(subckt(good), tech)
    with pytest.raises(CheckError):
        checks.schematic_devices(subckt(good, garble(tech, good)), tech)


def test_malformed_number_fails(tech):
    line = with_value(netlist.device(tech, "M1", "nmos", "d", "g", "s", "b", 1000, 150), "w", "1..5")
    with pytest.raises(CheckError):
        checks.schematic_devices(subckt(line), tech)


@pytest.mark.parametrize("text", [subckt(), "", "* only a comment\n"], ids=["empty_subckt", "empty", "comment"])
def test_no_device_fails(tech, text):
    with pytest.raises(CheckError, match="no device"):
        checks.schematic_devices(text, tech)
