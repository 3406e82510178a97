from tiles import netlist
from tiles.primitives import guard_ring
from tiles.primitives.mos import mos
from tiles.primitives.via_stack import stack_minimum, via_stack
from tiles.primitives.draw import Box, snap_down

# width and length 0 stand for the kit minimum
SPECIMENS = [
    {"name": "nmos_min", "kind": "nmos", "width": 0, "length": 0, "fingers": 1, "dummies": 0, "tie": "row"},
    {"name": "nmos_dummy", "kind": "nmos", "width": 1000, "length": 0, "fingers": 4, "dummies": 1, "tie": "row"},
    {"name": "pmos_ring", "kind": "pmos", "width": 1000, "length": 0, "fingers": 4, "dummies": 0, "tie": "ring"},
    {"name": "nmos_ring", "kind": "nmos", "width": 1000, "length": 0, "fingers": 2, "dummies": 0, "tie": "ring"},
    {"name": "nmos_stack", "kind": "nmos", "width": 1000, "length": 0, "fingers": 1, "dummies": 0, "tie": "row",
     "stack": True},
]
PORTS = ("d", "g", "s", "b")


def cell_name(tech, specimen):
    return f"{specimen['name']}_{tech.SUFFIX}"


def sizes(tech, specimen):
    width = specimen["width"] or tech.RULES["gate_width"].nm
    length = specimen["length"] or tech.RULES["gate_length"].nm
    return width, length


def layout(tech, specimen):
    width, length = sizes(tech, specimen)
    device = mos(tech, cell_name(tech, specimen), specimen["kind"], width, length,
                 specimen["fingers"], specimen["dummies"])
    drawing = device.drawing
    tie = "p" if specimen["kind"] == "nmos" else "n"

    if specimen.get("stack"):
        _stacks(drawing, device)

    inner = guard_ring.clearance(tech, device, tie)
    if specimen["tie"] == "ring":
        strips = guard_ring.guard_ring(drawing, tie, inner)[1]
        reach = strips[0]
    else:
        reach = guard_ring.tap_row(drawing, tie, inner)[0]

    # dummy ties down to the tap on the contact metal
    contact_metal = tech.CONTACT_METAL["layer"]
    for row in device.body_rows:
        drawing.rect(contact_metal, Box(row.x0, reach.y0, row.x1, row.y1))
    return drawing


def _stacks(drawing, device):
    """Gate and drain brought up to the MIM bottom-plate metal."""
    tech = drawing.tech
    grid = tech.GRID.nm
    top = tech.MIM_BOTTOM_METAL
    side = stack_minimum(tech, "metal1", top)

    gate = device.gate_row
    x = gate.x0 + snap_down((gate.width - side) // 2, grid)
    via_stack(drawing, "metal1", top, Box(x, gate.y0, x + side, gate.y0 + side), port="g")

    drain = device.strips["d"][-1]
    y = drain.y0 + snap_down((drain.height - side) // 2, grid)
    via_stack(drawing, "metal1", top, Box(drain.x0, y, drain.x0 + side, y + side), port="d")
    drawing.ports = [port for port in drawing.ports if not (port.name in ("g", "d") and port.layer == "metal1")]


def schematic(tech, specimen):
    width, length = sizes(tech, specimen)
    lines = netlist.mos(tech, specimen["kind"], width, length, specimen["fingers"], specimen["dummies"])
    return netlist.subckt(cell_name(tech, specimen), PORTS, lines)
