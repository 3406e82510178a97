from dataclasses import dataclass, field

import gdstk


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        if other is None:
            return self
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def shift(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirror_y(self):
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def mirror_x(self):
        return Box(-self.x1, self.y0, -self.x0, self.y1)


def snap_down(value, grid):
    return (value // grid) * grid


def snap_up(value, grid):
    return -((-value) // grid) * grid


def check_grid(value, grid, what):
    if value % grid:
        raise GridError(f"{what} = {value / 1000:g} um is off the {grid} nm grid")


def cut_positions(low, high, size, space, enclosure=0, grid=5):
    """Starts of the largest row of cuts that fits between low and high."""
    room = high - low - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + enclosure + snap_down((room - used) // 2, grid)
    return [start + i * (size + space) for i in range(count)]


@dataclass
class Port:
    name: str
    layer: str
    box: Box


@dataclass
class Drawing:
    """A cell under construction: shapes by layer name, ports and labels."""

    tech: object
    name: str
    shapes: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)

    def rect(self, layer, box):
        if layer not in self.tech.LAYERS:
            raise KeyError(f"layer {layer} not in kit {self.tech.KIT}")
        grid = self.tech.GRID.nm
        for value in (box.x0, box.y0, box.x1, box.y1):
            check_grid(value, grid, f"{layer} edge in {self.name}")
        if box.x1 <= box.x0 or box.y1 <= box.y0:
            raise GridError(f"empty {layer} box {box} in {self.name}")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def port(self, name, layer, box):
        self.ports.append(Port(name, layer, box))

    def bbox(self, layers=None):
        result = None
        for layer, boxes in self.shapes.items():
            if layers is not None and layer not in layers:
                continue
            for box in boxes:
                result = box.union(result) if result else box
        return result

    def place(self, other, dx=0, dy=0, ports=True):
        for layer, boxes in other.shapes.items():
            for box in boxes:
                self.rect(layer, box.shift(dx, dy))
        if ports:
            for port in other.ports:
                self.port(port.name, port.layer, port.box.shift(dx, dy))

    def mirror_y(self):
        self.shapes = {layer: [box.mirror_y() for box in boxes] for layer, boxes in self.shapes.items()}
        self.ports = [Port(port.name, port.layer, port.box.mirror_y()) for port in self.ports]

    def mirror_x(self):
        self.shapes = {layer: [box.mirror_x() for box in boxes] for layer, boxes in self.shapes.items()}
        self.ports = [Port(port.name, port.layer, port.box.mirror_x()) for port in self.ports]

    def to_cell(self, library):
        cell = library.new_cell(self.name)
        for layer, boxes in self.shapes.items():
            number, datatype = self.tech.LAYERS[layer]
            for box in boxes:
                cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                         layer=number, datatype=datatype))
        grid = self.tech.GRID.nm
        for port in self.ports:
            number, texttype = self.tech.LABELS[port.layer]
            box = port.box
            centre = (snap_down((box.x0 + box.x1) // 2, grid) / 1000, snap_down((box.y0 + box.y1) // 2, grid) / 1000)
            cell.add(gdstk.Label(port.name, centre, layer=number, texttype=texttype))
            if port.layer in self.tech.PINS:
                pin_layer, pin_type = self.tech.PINS[port.layer]
                cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                         layer=pin_layer, datatype=pin_type))
        return cell


def new_library():
    return gdstk.Library(unit=1e-6, precision=1e-9)
