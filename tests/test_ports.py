import gdstk
import pytest

from tiles import specimens
from tiles.checks import layout as checks
from tiles.primitives.draw import new_library

NAMES = [specimen["name"] for specimen in specimens.SPECIMENS]


def subckt_ports(tech, specimen):
    header = specimens.schematic(tech, specimen).splitlines()[0].split()
    return header[2:]


def labels_of(drawing, port):
    library = new_library()
    cell = drawing.to_cell(library)
    return library, cell, [label for label in cell.labels if label.text == port]


def edge_from(drawing, label, steps_past):
    """Steps a label rightwards to the last grid point still on its metal, then steps_past more."""
    tech = drawing.tech
    metal = next(name for name, pair in tech.LABELS.items() if pair == (label.layer, label.texttype))
    boxes = drawing.shapes[metal]
    grid = tech.GRID.nm
    x, y = (round(value * 1000) for value in label.origin)

    def on_metal(x):
        return any(box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1 for box in boxes)

    assert on_metal(x)
    while on_metal(x + grid):
        x += grid
    return (x + steps_past * grid) / 1000, y / 1000


# COPIES

def removed(drawing, port):
    library, cell, labels = labels_of(drawing, port)
    cell.remove(*labels)
    return library


def moved(drawing, port, steps_past=1):
    library, _, labels = labels_of(drawing, port)
    for label in labels:
        label.origin = edge_from(drawing, label, steps_past)
    return library


def in_subcell(drawing, port):
    library, cell, labels = labels_of(drawing, port)
    cell.remove(*labels)
    holder = library.new_cell("label_holder")
    holder.add(*labels)
    cell.add(gdstk.Reference(holder))
    return library


# TESTS

@pytest.mark.parametrize("specimen", specimens.SPECIMENS, ids=NAMES)
def test_specimen_ports_labelled(tech, specimen, write_gds):
    layout = checks.read(write_gds(specimens.layout(tech, specimen), "cell"))
    assert checks.missing_ports(layout, tech, subckt_ports(tech, specimen)) == []


@pytest.mark.parametrize("specimen", specimens.SPECIMENS, ids=NAMES)
def test_label_on_metal_edge_counts(tech, specimen, write_gds):
    drawing = specimens.layout(tech, specimen)
    ports = subckt_ports(tech, specimen)
    for port in ports:
        layout = checks.read(write_gds(moved(drawing, port, steps_past=0), f"{port}_edge"))
        assert checks.missing_ports(layout, tech, ports) == [], port


@pytest.mark.parametrize("change", [removed, moved, in_subcell], ids=["removed", "off_metal", "in_subcell"])
@pytest.mark.parametrize("specimen", specimens.SPECIMENS, ids=NAMES)
def test_bad_label_reported(tech, specimen, change, write_gds):
    drawing = specimens.layout(tech, specimen)
    ports = subckt_ports(tech, specimen)
    for port in ports:
        layout = checks.read(write_gds(change(drawing, port), f"{port}_{change.__name__}"))
        assert checks.missing_ports(layout, tech, ports) == [port]
