from tiles import netlist
from tiles.primitives import guard_ring
from tiles.primitives.mos import mos
from tiles.primitives.via_stack import cut_between, metal_levels, stack_minimum, via_stack
from tiles.primitives.draw import Box, snap_down
from tiles.tech import RuleError

# width and length 0 stand for the kit minimum
SPECIMENS = [
    {"name": "nmos_min", "kind": "nmos", "width": 0, "length": 0, "fingers": 1, "dummies": 0, "tie": "row"},
    {"name": "nmos_dummy", "kind": "nmos", "width": 1000, "length": 0, "fingers": 4, "dummies": 1, "tie": "row"},
    {"name": "pmos_ring", "kind": "pmos", "width": 1000, "length": 0, "fingers": 4, "dummies": 0, "tie": "ring"},
    {"name": "nmos_ring", "kind": "nmos", "width": 1000, "length": 0, "fingers": 2, "dummies": 0, "tie": "ring"},
    {"name": "nmos_stack", "kind": "nmos", "width": 1000, "length": 0, "fingers": 1, "dummies": 0, "tie": "row",
     "stack": True},
]


def _swept(kind, width, length, fingers, dummies, tie, stack=False, gate_side="top"):
    name = f"{kind}_w{width or 'min'}_l{length or 'min'}_f{fingers}_d{dummies}_{tie}"
    name += "_stack" if stack else ""
    name += "_bottom" if gate_side == "bottom" else ""
    return {"name": name, "kind": kind, "width": width, "length": length, "fingers": fingers,
            "dummies": dummies, "tie": tie, "stack": stack, "gate_side": gate_side}


# The sweep holds each generator over its legal range on both kits. Sizes in nm.
SWEEP = [
    # cases of the first random draw
    _swept("nmos", 3735, 300, 1, 0, "row"),
    _swept("nmos", 4085, 150, 2, 1, "row"),
    _swept("nmos", 3005, 150, 4, 0, "row"),
    _swept("nmos", 480, 150, 1, 0, "row", stack=True),
    _swept("pmos", 3330, 160, 8, 2, "ring", stack=True),

    # kit minimum width with several fingers
    _swept("nmos", 0, 0, 2, 0, "row"),
    _swept("pmos", 0, 0, 4, 1, "ring"),
    _swept("nmos", 0, 0, 8, 0, "ring"),
    _swept("pmos", 0, 0, 1, 0, "row"),

    # widths off the contact pitch
    _swept("nmos", 505, 0, 3, 0, "row"),
    _swept("pmos", 1115, 180, 6, 1, "row"),
    _swept("nmos", 2345, 250, 2, 2, "ring"),

    # long gates
    _swept("nmos", 1000, 3000, 2, 1, "row"),
    _swept("pmos", 0, 2000, 3, 0, "ring"),

    # dummies in rings and rows
    _swept("pmos", 1500, 500, 4, 2, "ring"),
    _swept("nmos", 700, 0, 3, 1, "ring"),
    _swept("pmos", 600, 200, 2, 2, "row"),

    # via stacks on the narrowest and widest devices
    _swept("nmos", 0, 0, 1, 0, "row", stack=True),
    _swept("pmos", 0, 0, 4, 1, "ring", stack=True),
    _swept("nmos", 6000, 0, 8, 0, "ring", stack=True),
    _swept("pmos", 6000, 1000, 2, 2, "row", stack=True),

    # gate contacts below the device
    _swept("nmos", 1000, 0, 4, 1, "row", gate_side="bottom"),
    _swept("pmos", 0, 0, 3, 1, "ring", stack=True, gate_side="bottom"),
]
ALL = SPECIMENS + SWEEP
PORTS = ("d", "g", "s", "b")


def cell_name(tech, specimen):
    return f"{specimen['name']}_{tech.SUFFIX}"


def sizes(tech, specimen):
    width = specimen["width"] or tech.RULES["gate_width"].nm
    length = specimen["length"] or tech.RULES["gate_length"].nm
    return width, length


def layout(tech, specimen):
    width, length = sizes(tech, specimen)
    gate_side = specimen.get("gate_side", "top")
    device = mos(tech, cell_name(tech, specimen), specimen["kind"], width, length,
                 specimen["fingers"], specimen["dummies"], gate_side)
    drawing = device.drawing
    tie = "p" if specimen["kind"] == "nmos" else "n"

    if specimen.get("stack"):
        _stacks(drawing, device, gate_side)

    # The dummy tie rows sit on the side away from the gate row, so the tap that
    # they reach down to is on that side too.
    inner = guard_ring.clearance(tech, device, tie)
    tap_side = "bottom" if gate_side == "top" else "top"
    if specimen["tie"] == "ring":
        strips = guard_ring.guard_ring(drawing, tie, inner)[1]
        reach = strips[0] if tap_side == "bottom" else strips[1]
    else:
        reach = guard_ring.tap_row(drawing, tie, inner, side=tap_side)[0]

    # dummy ties to the tap on the contact metal
    contact_metal = tech.CONTACT_METAL["layer"]
    for row in device.body_rows:
        if tap_side == "bottom":
            drawing.rect(contact_metal, Box(row.x0, reach.y0, row.x1, row.y1))
        else:
            drawing.rect(contact_metal, Box(row.x0, row.y0, row.x1, reach.y1))
    return drawing


def _stacks(drawing, device, gate_side):
    """Gate and drain brought up to the MIM bottom-plate metal."""
    tech = drawing.tech
    grid = tech.GRID.nm
    top = tech.MIM_BOTTOM_METAL
    side = stack_minimum(tech, "metal1", top)

    # gate stack on the gate row, growing away from the device
    gate = device.gate_row
    x = gate.x0 + snap_down((gate.width - side) // 2, grid)
    if gate_side == "top":
        box = Box(x, gate.y0, x + side, gate.y0 + side)
    else:
        box = Box(x, gate.y1 - side, x + side, gate.y1)
    via_stack(drawing, "metal1", top, box, port="g")

    # The drain stack stands to the right of every shape from metal2 up and is
    # fed on metal2, which crosses the columns of the other nets without touching them.
    feed = _drain_on_metal2(drawing, device, gate_side)
    levels = metal_levels(tech)
    upper = levels[levels.index("metal2"):levels.index(top) + 1]
    right = max([feed.x1] + [box.x1 for level in upper for box in drawing.shapes.get(level, [])])
    space = max(tech.METALS[level]["space"].nm for level in upper)
    side = stack_minimum(tech, "metal2", top)
    x = right + space
    y = feed.y0 + snap_down((feed.height - side) // 2, grid)
    drawing.rect("metal2", Box(feed.x0, feed.y0, x + side, feed.y1))
    via_stack(drawing, "metal2", top, Box(x, y, x + side, y + side), port="d")
    drawing.ports = [port for port in drawing.ports if port.name not in ("g", "d") or port.layer == top]


def _drain_on_metal2(drawing, device, gate_side):
    """The drain's metal2: the strap of a multi-finger device, or a via1 landing on a lone drain column."""
    strap = next((port.box for port in drawing.ports if port.name == "d" and port.layer == "metal2"), None)
    if strap:
        return strap

    tech = drawing.tech
    grid = tech.GRID.nm
    via = cut_between(tech, "metal1", "metal2")
    size = via["size"].nm
    below = via["below_enclosure"].nm
    below_end = via["below_enclosure_end"].nm
    above = via["above_enclosure"].nm
    above_end = via["above_enclosure_end"].nm
    column = device.strips["d"][0]
    if column.height < size + 2 * below_end:
        raise RuleError(f"drain column {column.height} nm long, too short for one via1 "
                        f"with {via['below_enclosure_end'].name}")

    # the landing sits at the column's end away from the gate row
    x = column.x0 + snap_down((column.width - size) // 2, grid)
    y = column.y0 + below_end if gate_side == "top" else column.y1 - below_end - size
    landing = Box(min(column.x0, x - below), y - below_end, max(column.x1, x + size + below), y + size + below_end)

    # the widened landing must keep the metal1 space to the columns beside it
    space = tech.METALS["metal1"]["space"]
    beside = [box for net, boxes in device.strips.items() if net != "d" for box in boxes]
    if tech.CONTACT_METAL["layer"] == "metal1":
        beside += drawing.shapes.get("metal1", [])
    for box in beside:
        if box is column or box.y1 <= landing.y0 - space.nm or box.y0 >= landing.y1 + space.nm:
            continue
        left = box.x1 <= column.x0 and landing.x0 - box.x1 < space.nm
        right = box.x0 >= column.x1 and box.x0 - landing.x1 < space.nm
        if left or right:
            raise RuleError(f"via1 landing on the drain column comes within {space.name} of its neighbour")
    drawing.rect("metal1", landing)
    drawing.rect(via["name"], Box(x, y, x + size, y + size))
    return Box(x - above_end, y - above, x + size + above_end, y + size + above)


def schematic(tech, specimen):
    width, length = sizes(tech, specimen)
    lines = netlist.mos(tech, specimen["kind"], width, length, specimen["fingers"], specimen["dummies"])
    return netlist.subckt(cell_name(tech, specimen), PORTS, lines)
