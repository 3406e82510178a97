import gdstk
import pytest

from tiles import specimens, tech as technology
from tiles.checks import layout as checks
from tiles.primitives.draw import new_library

from conftest import on_each_kit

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


# PORT LAYERS AND EDGES

RINGED = [specimen for specimen in specimens.ALL if specimen["tie"] == "ring"]


def wanted_layers(tech, specimen, name):
    """Layers that a port of this name is labelled on, by its role in the primitive."""
    kind = specimens.primitive(specimen)
    if kind == "mim_array":
        return {tech.MIM_BOTTOM_METAL}
    if name == "b":
        return {"metal1"}
    if kind == "diff_pair":
        return {"metal3"}
    if kind == "mirror" and name == "ref":
        return {"metal2", "metal3"}
    if specimen.get("stack") and name in ("g", "d"):
        return {tech.MIM_BOTTOM_METAL}
    return {"metal2"}


@pytest.mark.parametrize("kit, specimen", on_each_kit(specimens.ALL))
def test_each_port_on_the_layer_of_its_role(kit, specimen):
    tech = technology.load(kit)
    drawing = specimens.layout(tech, specimen)
    layers = {}
    for port in drawing.ports:
        layers.setdefault(port.name, set()).add(port.layer)
    assert set(layers) == set(specimens.ports(specimen))
    for name, found in layers.items():
        assert found == wanted_layers(tech, specimen, name), name


@pytest.mark.parametrize("kit, specimen", on_each_kit(specimens.ALL))
def test_signal_pins_reach_the_cell_edges(kit, specimen):
    # the via stacks of a stacked cell stand beyond the edges of its device and tie
    tech = technology.load(kit)
    drawing = specimens.layout(tech, specimen)
    upper = {"metal2"} | {cut["name"] for cut in tech.CUTS if cut["below"] != tech.CUTS[0]["below"]}
    upper |= {cut["above"] for cut in tech.CUTS}
    edges = drawing.bbox([layer for layer in drawing.shapes if layer not in upper])
    whole = drawing.bbox()
    for port in drawing.ports:
        if port.layer == "metal2":
            assert (port.box.x0, port.box.x1) == (edges.x0, edges.x1), port.name
        elif port.layer == tech.MIM_BOTTOM_METAL and (specimen.get("stack") or specimen["kind"] == "mim"):
            assert port.box.x0 == whole.x0 or port.box.x1 == whole.x1, port.name


@pytest.mark.parametrize("kit, specimen", on_each_kit(RINGED))
def test_ring_body_pin_on_every_side(kit, specimen):
    tech = technology.load(kit)
    drawing = specimens.layout(tech, specimen)
    ring = None
    for box in drawing.shapes[tech.TAP_LAYER]:
        ring = box.union(ring)
    pins = [port.box for port in drawing.ports if port.name == "b"]
    assert len(pins) == 4
    assert any(box.y0 <= ring.y0 + 500 for box in pins)
    assert any(box.y1 >= ring.y1 - 500 for box in pins)
    assert any(box.x0 <= ring.x0 + 500 and box.height > box.width for box in pins)
    assert any(box.x1 >= ring.x1 - 500 and box.height > box.width for box in pins)
