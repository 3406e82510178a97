import gdstk
import pytest

from tiles import tech as technology
from tiles.checks import layout as checks
from tiles.primitives.draw import new_library
from tiles.primitives.mos import mos

GRID = 5


def square(corner=(1.0, 1.0)):
    """A 1 um polygon on layer 1/0 with its last vertex at corner (um)."""
    library = new_library()
    cell = library.new_cell("top")
    cell.add(gdstk.Polygon([(0, 0), (1, 0), corner, (0, 1)], layer=1))
    return library, cell


def test_on_grid_passes(write_gds):
    library, cell = square()
    cell.add(gdstk.Label("a", (0.5, 0.5), layer=1))
    layout = checks.read(write_gds(library, "on_grid"))
    assert checks.off_grid(layout, GRID) == []


@pytest.mark.parametrize("corner", [(1.001, 1.0), (1.0, 0.999)], ids=["x", "y"])
def test_vertex_one_nm_off(write_gds, corner):
    library, _ = square(corner)
    layout = checks.read(write_gds(library, "vertex_off"))
    assert checks.off_grid(layout, GRID) == [("1/0", *corner)]


def test_label_one_nm_off(write_gds):
    library, cell = square()
    cell.add(gdstk.Label("a", (0.501, 0.5), layer=2))
    layout = checks.read(write_gds(library, "label_off"))
    assert checks.off_grid(layout, GRID) == [("2/0", 0.501, 0.5)]


def test_subcell_placed_one_nm_off(write_gds):
    library, cell = square()
    top = library.new_cell("parent")
    top.add(gdstk.Reference(cell, origin=(0.001, 0)))
    layout = checks.read(write_gds(library, "placed_off"))
    assert len(checks.off_grid(layout, GRID)) == 4


@pytest.mark.parametrize("kit, fingers", [
    ("sky130", 1),
    ("sky130", 2),
    ("ihp-sg13g2", 1),
    ("ihp-sg13g2", 2),
])
def test_mos_labels_on_grid(write_gds, kit, fingers):
    tech = technology.load(kit)
    length = tech.RULES["gate_length"].nm + tech.GRID.nm
    drawing = mos(tech, "m", "nmos", 1000, length, fingers).drawing
    layout = checks.read(write_gds(drawing, "m"))
    assert checks.off_grid(layout, tech.GRID.nm) == []
