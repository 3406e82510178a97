from tiles import netlist
from tiles.primitives import guard_ring
from tiles.primitives.mos import mos, row
from tiles.primitives.via_stack import metal_levels, stack_minimum, via_stack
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


def _swept(kind, width, length, fingers, dummies, tie, stack=False, gate_side="top", both_ends=False,
           current=None):
    name = f"{kind}_w{width or 'min'}_l{length or 'min'}_f{fingers}_d{dummies}_{tie}"
    name += "_stack" if stack else ""
    name += "_bottom" if gate_side == "bottom" else ""
    name += "_both" if both_ends else ""
    name += f"_i{round(current * 1000)}" if current else ""
    return {"name": name, "kind": kind, "width": width, "length": length, "fingers": fingers,
            "dummies": dummies, "tie": tie, "stack": stack, "gate_side": gate_side, "both_ends": both_ends,
            "current": current}


def _pattern(name, kind, width, length, pattern, dummies, tie, gates=None, gate_ends=None, current=None):
    return {"name": f"{kind}_{name}_w{width}_l{length}_d{dummies}_{tie}", "kind": kind, "width": width,
            "length": length, "pattern": pattern, "dummies": dummies, "tie": tie, "gates": gates,
            "gate_ends": gate_ends, "current": current}


def _mirror(ratio, unit_current):
    """A mirror of two-finger units with the reference in the middle, as a plain row."""
    side = "A" * ratio
    return _pattern(f"mirror{ratio}", "nmos", 1000, 1000, side + "BB" + side, 1, "ring",
                    gates={"A": "g", "B": "g"}, current={"A": ratio * unit_current, "B": unit_current})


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

    # the OTA's sizes, with their currents in mA
    _swept("pmos", 5000, 500, 16, 2, "ring", current=0.5),
    _swept("nmos", 2000, 1000, 20, 1, "row", current=1.0),
    _swept("nmos", 1000, 0, 3, 1, "row", current=0.2),
    _swept("pmos", 2000, 500, 4, 1, "row", gate_side="bottom", current=0.25),
    _swept("nmos", 5000, 0, 1, 0, "row", both_ends=True),
    _swept("pmos", 5000, 0, 2, 1, "ring", both_ends=True),

    # rows of two devices, with both assignments of the gate ends
    _pattern("abba", "nmos", 1000, 500, "ABBA", 1, "ring", current=0.1),
    _pattern("abba_swapped", "nmos", 1000, 500, "ABBA", 1, "ring", gate_ends={"ga": "bottom", "gb": "top"},
             current=0.1),
    _pattern("aabb", "pmos", 2000, 500, "AABB", 0, "row", current=0.1),

    # case of the second random draw, a wide drain strap facing a narrow source strap
    _pattern("abba_one_gate", "pmos", 885, 1685, "ABBA", 2, "row", gates={"A": "g", "B": "g"}, current=0.2),

    # mirrors of ratio 1, 2, 19 and 20
    _mirror(1, 0.05),
    _mirror(2, 0.05),
    _mirror(19, 0.05),
    _mirror(20, 0.05),
]
ALL = SPECIMENS + SWEEP


def cell_name(tech, specimen):
    return f"{specimen['name']}_{tech.SUFFIX}"


def sizes(tech, specimen):
    width = specimen["width"] or tech.RULES["gate_width"].nm
    length = specimen["length"] or tech.RULES["gate_length"].nm
    return width, length


def pattern_of(specimen):
    return specimen.get("pattern") or "A" * specimen["fingers"]


def ports(specimen):
    return netlist.row_ports(pattern_of(specimen), specimen.get("gates"))


def device(tech, specimen):
    width, length = sizes(tech, specimen)
    name = cell_name(tech, specimen)
    if "pattern" in specimen:
        return row(tech, name, specimen["kind"], width, length, specimen["pattern"], specimen["dummies"],
                   gates=specimen.get("gates"), gate_ends=specimen.get("gate_ends"),
                   current=specimen.get("current"))
    return mos(tech, name, specimen["kind"], width, length, specimen["fingers"], specimen["dummies"],
               gate_side=specimen.get("gate_side", "top"), both_ends=specimen.get("both_ends", False),
               current=specimen.get("current"))


def layout(tech, specimen):
    device_layout = device(tech, specimen)
    drawing = device_layout.drawing
    tie = "p" if specimen["kind"] == "nmos" else "n"

    # The dummy tie rows sit on the side away from the first gate net's bar, so
    # the tap that they reach to is on that side too.
    inner = guard_ring.clearance(tech, device_layout, tie)
    tap_side = "top" if device_layout.flipped else "bottom"
    guard_ring.check_tie_reach(tech, tie, drawing.bbox(["diff"]), inner, specimen["tie"], tap_side)
    if specimen["tie"] == "ring":
        strips = guard_ring.guard_ring(drawing, tie, inner)[1]
        reach = strips[0] if tap_side == "bottom" else strips[1]
    else:
        reach = guard_ring.tap_row(drawing, tie, inner, side=tap_side)[0]

    # dummy ties to the tap on the contact metal
    contact_metal = tech.CONTACT_METAL["layer"]
    for body in device_layout.body_rows:
        if tap_side == "bottom":
            drawing.rect(contact_metal, Box(body.x0, reach.y0, body.x1, body.y1))
        else:
            drawing.rect(contact_metal, Box(body.x0, body.y0, body.x1, reach.y1))

    to_edges(drawing)
    if specimen.get("stack"):
        _stacks(drawing, device_layout)
    return drawing


def to_edges(drawing):
    """Every metal2 port strap runs to both side edges of the cell, where a parent can meet it."""
    edges = drawing.bbox()
    metal2 = drawing.shapes["metal2"]
    for index, port in enumerate(drawing.ports):
        if port.layer != "metal2":
            continue
        long = Box(edges.x0, port.box.y0, edges.x1, port.box.y1)
        metal2[metal2.index(port.box)] = long
        drawing.ports[index] = type(port)(port.name, port.layer, long)


def _stacks(drawing, device_layout):
    """Gate and drain brought up to the MIM bottom-plate metal beside the cell, the gate on the left."""
    tech = drawing.tech
    grid = tech.GRID.nm
    top = tech.MIM_BOTTOM_METAL
    levels = metal_levels(tech)
    upper = levels[levels.index("metal2"):levels.index(top) + 1]
    space = max(tech.METALS[level]["space"].nm for level in upper)
    side = stack_minimum(tech, "metal2", top)
    edges = drawing.bbox()
    metal2 = drawing.shapes["metal2"]
    for net, at_right in (("g", False), ("d", True)):
        port = next(port for port in drawing.ports if port.name == net and port.layer == "metal2")
        strap = port.box
        y = strap.y0 + snap_down((strap.height - side) // 2, grid)
        x = edges.x1 + space if at_right else edges.x0 - space - side
        box = Box(x, y, x + side, y + side)
        longer = strap.union(Box(box.x0, strap.y0, box.x1, strap.y1))
        metal2[metal2.index(strap)] = longer
        via_stack(drawing, "metal2", top, box, port=net)
    drawing.ports = [port for port in drawing.ports if port.name not in ("g", "d") or port.layer == top]


def schematic(tech, specimen):
    width, length = sizes(tech, specimen)
    lines = netlist.row(tech, specimen["kind"], width, length, pattern_of(specimen), specimen["dummies"],
                        specimen.get("gates"))
    return netlist.subckt(cell_name(tech, specimen), ports(specimen), lines)
