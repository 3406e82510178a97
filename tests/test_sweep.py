import tomllib

import klayout.db as kdb
import pytest

from tiles import specimens
from tiles.ota import layout
from tiles.checks import layout as checks

from conftest import ROOT

STACKED = [specimen for specimen in specimens.ALL if specimen.get("stack")]
BOTTOM = [specimen for specimen in specimens.ALL if specimen.get("gate_side") == "bottom"]


def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return result.merged()


# CONFIGURATIONS

def test_configurations_list_every_specimen(tech):
    config = tomllib.loads((ROOT / "signoff" / f"primitives_{tech.SUFFIX}.toml").read_text())
    cells = [specimens.cell_name(tech, specimen) for specimen in specimens.for_kit(tech)]
    if tech.KIT in layout.KITS:
        cells += [layout.variant_name(tech.KIT, variant) for variant in layout.VARIANTS[tech.KIT]]
    assert config["library"]["cells"] == cells


def test_sweep_names_are_unique():
    names = [specimen["name"] for specimen in specimens.ALL]
    assert len(set(names)) == len(names)


# VIA STACKS

@pytest.mark.parametrize("specimen", STACKED, ids=lambda specimen: specimen["name"])
def test_stacks_apart_on_every_level(tech, specimen):
    # gate and drain each rise as one piece of metal, apart from the other by the level's space
    drawing = specimens.layout(tech, specimen)
    levels = ["metal2", "metal3", "metal4", "metal5"]
    top = levels.index(tech.MIM_BOTTOM_METAL) + 1
    for level in levels[1:top]:
        pieces = list(region(drawing.shapes[level]).each())
        assert len(pieces) == 2, level
        space = tech.METALS[level]["space"].nm
        first, second = (kdb.Region(piece) for piece in pieces)
        assert first.separation_check(second, space).is_empty(), level
    ports = {port.name: port.layer for port in drawing.ports}
    assert ports["g"] == ports["d"] == tech.MIM_BOTTOM_METAL


@pytest.mark.parametrize("specimen", STACKED, ids=lambda specimen: specimen["name"])
def test_stacks_labelled(tech, specimen, write_gds):
    layout = checks.read(write_gds(specimens.layout(tech, specimen), "stacked"))
    assert checks.missing_ports(layout, tech, specimens.ports(specimen)) == []


# GATE ROW BELOW

@pytest.mark.parametrize("specimen", BOTTOM, ids=lambda specimen: specimen["name"])
def test_bottom_gate_tap_above_device(tech, specimen):
    # dummy ties run up to the tap, so it must be on their side of the device
    drawing = specimens.layout(tech, specimen)
    channel = region(drawing.shapes["poly"]) & region(drawing.shapes["diff"])
    taps = [box for box in drawing.shapes[tech.TAP_LAYER] if box.y0 >= channel.bbox().top]
    assert taps
    if specimen["tie"] == "row":
        assert all(box.y0 >= channel.bbox().top for box in drawing.shapes[tech.TAP_LAYER])
