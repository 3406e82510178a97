import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from tiles.netlist import subckt_body


class CheckError(Exception):
    """The check could not run on its input; never a pass."""


@dataclass(frozen=True)
class Device:
    kind: str
    width: int    # nm
    length: int   # nm


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    return layout


def _index(layout, pair):
    return layout.find_layer(kdb.LayerInfo(*pair))


def region(layout, pair):
    index = _index(layout, pair)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index))


# GRID

def off_grid(layout, grid):
    """Every polygon vertex and label origin that is not on the grid."""
    misses = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = layout.top_cell().begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            trans = shapes.trans()
            if shape.is_text():
                points = [trans * kdb.Point(shape.text.x, shape.text.y)]
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                points = list(shape.polygon.transformed(trans).each_point_hull())
            else:
                points = []
            for point in points:
                if point.x % grid or point.y % grid:
                    misses.append((f"{info.layer}/{info.datatype}", point.x / 1000, point.y / 1000))
            shapes.next()
    return misses


# PORT LABELS

def port_labels(layout, tech):
    """Label name -> metal layer name, for every label in the top cell that sits on its own metal."""
    found = {}
    top = layout.top_cell()
    for metal, pair in tech.LABELS.items():
        index = _index(layout, pair)
        if index is None:
            continue
        shapes = region(layout, tech.LAYERS[metal])
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            if not shapes.interacting(kdb.Region(point)).is_empty():
                found.setdefault(shape.text.string, metal)
    return found


def missing_ports(layout, tech, ports):
    labelled = port_labels(layout, tech)
    return [port for port in ports if port not in labelled]


# TIES

def tap_region(layout, tech, kind):
    """Tap diffusion of one type: p-taps outside the n-well, n-taps inside it."""
    if kind not in ("p", "n"):
        raise CheckError(f"tap type '{kind}' is neither p nor n")
    taps = region(layout, tech.LAYERS[tech.TAP_LAYER])
    well = region(layout, tech.LAYERS["nwell"])
    p_implant = region(layout, tech.LAYERS["p_implant"])
    if kind == "p":
        return (taps & p_implant) - well
    return (taps & well) - p_implant


def tap_count(layout, tech, kind):
    """Separate pieces of tap of one type."""
    return tap_region(layout, tech, kind).merged().count()


def gates(layout, tech):
    diff = region(layout, tech.LAYERS["diff"])
    poly = region(layout, tech.LAYERS["poly"])
    return (diff & poly).merged()


def ring_boxes(layout, tech, kind):
    """Outer box of every ring of tap that closes around at least one gate, one box a merged piece."""
    taps = tap_region(layout, tech, kind).merged()
    channel = gates(layout, tech)
    boxes = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if not channel.inside(inside).is_empty():
                boxes.append(polygon.bbox())
                break
    return boxes


def closed_rings(layout, tech, kind):
    """Rings of tap that close around at least one gate, counted once each."""
    return len(ring_boxes(layout, tech, kind))


# DEVICES

def devices(layout, tech):
    """Each gate as a device, with its width across the diffusion and its length along it."""
    well = region(layout, tech.LAYERS["nwell"])
    poly = region(layout, tech.LAYERS["poly"]).merged()
    found = []
    for gate in gates(layout, tech).each():
        box = gate.bbox()
        if not gate.is_box():
            raise CheckError(f"gate at {box} is not a rectangle")

        # the poly runs on past both gate edges that bound its width
        def covered(probe):
            probe = kdb.Region(probe)
            return (poly & probe).area() == probe.area()

        vertical = (covered(kdb.Box(box.left, box.top, box.right, box.top + 1))
                    and covered(kdb.Box(box.left, box.bottom - 1, box.right, box.bottom)))
        horizontal = (covered(kdb.Box(box.left - 1, box.bottom, box.left, box.top))
                      and covered(kdb.Box(box.right, box.bottom, box.right + 1, box.top)))
        if vertical == horizontal:
            raise CheckError(f"gate at {box} has no clear poly direction")
        width, length = (box.height(), box.width()) if vertical else (box.width(), box.height())
        kind = "pmos" if not well.interacting(kdb.Region(box)).is_empty() else "nmos"
        found.append(Device(kind, width, length))
    for unit in region(layout, tech.LAYERS["mim"]).merged().each():
        box = unit.bbox()
        if not unit.is_box():
            raise CheckError(f"MIM unit at {box} is not a rectangle")
        found.append(Device("mim", box.width(), box.height()))
    return sorted(found, key=lambda device: (device.kind, device.width, device.length))


_SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


def _value_nm(text, default_unit):
    found = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text.strip())
    if not found:
        raise CheckError(f"size '{text}' is not a number")
    try:
        number = float(found.group(1))
    except ValueError:
        raise CheckError(f"size '{text}' is not a number") from None
    if found.group(2):
        return int(round(number * _SCALE[found.group(2)] * 1e9))
    return int(round(number * default_unit * 1e9))


def schematic_devices(text, tech):
    """Devices of one subcircuit, one entry a finger or a MIM unit, from the X lines."""
    models = {tech.NMOS: "nmos", tech.PMOS: "pmos", tech.MIM: "mim"}
    unit = 1e-6 if tech.DEVICE_UNIT == "um" else 1.0
    found = []
    for number, line, words in subckt_body(text):
        if not words[0].lower().startswith("x"):
            raise CheckError(f"line {number}: '{line.strip()}' is not a device instance")
        model = next((word for word in words[1:] if word in models), None)
        if model is None:
            raise CheckError(f"line {number}: no known device model in '{line.strip()}'")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        values = {key.lower(): value for key, value in values.items()}
        if "w" not in values or "l" not in values:
            raise CheckError(f"line {number}: no w or l in '{line.strip()}'")
        if "m" in values and values["m"] != "1":
            raise CheckError(f"line {number}: a multiplier m={values['m']} is not allowed")
        found.append(Device(models[model], _value_nm(values["w"], unit), _value_nm(values["l"], unit)))
    if not found:
        raise CheckError("no device in the schematic")
    return sorted(found, key=lambda device: (device.kind, device.width, device.length))
