from tiles import netlist, tech as technology
from tiles.primitives import cascode, mim_array, pair
from tiles.primitives.guard_ring import to_edges, with_tie  # noqa: F401, the primitives import them from here too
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
ROWS = SPECIMENS + SWEEP


def _pair(name, kind, width, length, fingers, rows=2, dummies=1, current=None, kits=None):
    specimen = {"primitive": "diff_pair", "name": f"pair_{kind}_{name}", "kind": kind, "width": width,
                "length": length, "fingers": fingers, "rows": rows, "dummies": dummies, "current": current,
                "tie": "ring"}
    if kits:
        specimen["kits"] = kits
    return specimen


def _narrow_pair(length, fingers, rows, current, kits=None):
    name = f"wmin_l{length or 'min'}_f{fingers}_r{rows}_i{round(current * 1000)}"
    return _pair(name, "nmos", 0, length, fingers, rows=rows, current=current, kits=kits)


def _diode_mirror(name, kind, width, length, ratio, dummies=1, current=None):
    return {"primitive": "mirror", "name": f"mirror_{kind}_{name}", "kind": kind, "width": width,
            "length": length, "ratio": ratio, "dummies": dummies, "current": current, "tie": "ring"}


SG13G2 = ("ihp-sg13g2",)

# Matched groups: the pair at its smallest, the OTA's input pair and an odd size,
# and the mirror at 1:1, 1:4 and 1:20 with its smallest, largest and an odd size.
MATCHED = [
    _pair("min", "nmos", 0, 0, 2),
    _pair("ota", "pmos", 5000, 500, 4, current=0.1),
    _pair("odd", "nmos", 1115, 180, 2, rows=4, dummies=2, current=0.05),

    # A survivor of the random draw with seed 2512 and its neighbours at the kit
    # minimum width. A column of one contact carries a finger pair's current, so
    # sky130 refuses the larger currents (tests/test_pair.py holds the bound).
    _narrow_pair(1740, 4, 2, 0.5, kits=SG13G2),
    _narrow_pair(0, 2, 2, 0.1),
    _narrow_pair(0, 2, 4, 0.1),
    _narrow_pair(0, 4, 2, 0.1),
    _narrow_pair(0, 4, 4, 0.1),
    _narrow_pair(0, 2, 4, 0.5, kits=SG13G2),
    _narrow_pair(0, 4, 2, 0.5, kits=SG13G2),
    _narrow_pair(0, 4, 4, 0.5),
    _narrow_pair(0, 4, 4, 1.0, kits=SG13G2),

    # a sky130 survivor of a trial draw, whose da riser grew into ga
    _pair("w695_lmin_f6_r2_i469", "nmos", 695, 0, 6, current=0.469),
    _diode_mirror("1", "nmos", 2000, 1000, 1, current=0.01),
    _diode_mirror("4", "nmos", 2000, 1000, 4, current=0.01),
    _diode_mirror("20", "nmos", 2000, 1000, 20, current=0.01),
    _diode_mirror("min", "pmos", 0, 0, 1),
    _diode_mirror("20_wide", "pmos", 10000, 500, 20, current=0.025),
    _diode_mirror("7_odd", "nmos", 1330, 350, 7, dummies=2, current=0.02),
]
# Primitives whose module holds its own specimens, layout, ports and schematic lines
MODULES = {"cascode": cascode, "mim_array": mim_array}
ALL = ROWS + MATCHED + cascode.SPECIMENS + mim_array.SPECIMENS


def on_kit(kit, specimen):
    """A specimen is drawn on every kit unless it names its kits."""
    return kit in specimen.get("kits", technology.KITS)


def for_kit(tech, chosen=None):
    return [specimen for specimen in (ALL if chosen is None else chosen) if on_kit(tech.KIT, specimen)]


def cell_name(tech, specimen):
    return f"{specimen['name']}_{tech.SUFFIX}"


def primitive(specimen):
    return specimen.get("primitive", "mos")


def sizes(tech, specimen):
    width = specimen["width"] or tech.RULES["gate_width"].nm
    if primitive(specimen) == "mirror" and not specimen["width"]:
        width *= 2
    length = specimen["length"] or tech.RULES["gate_length"].nm
    return width, length


def pattern_of(specimen):
    return specimen.get("pattern") or "A" * specimen["fingers"]


def ports(specimen):
    if primitive(specimen) in MODULES:
        return MODULES[primitive(specimen)].ports(specimen)
    if primitive(specimen) == "diff_pair":
        return list(pair.PAIR_PORTS)
    if primitive(specimen) == "mirror":
        return list(pair.MIRROR_PORTS)
    return netlist.row_ports(pattern_of(specimen), specimen.get("gates"))


def matched(tech, specimen):
    """The pair's or the mirror's layout, with its rows."""
    width, length = sizes(tech, specimen)
    name = cell_name(tech, specimen)
    if primitive(specimen) == "diff_pair":
        return pair.diff_pair(tech, name, specimen["kind"], width, length, specimen["fingers"], specimen["rows"],
                              specimen["dummies"], specimen["current"])
    return pair.mirror(tech, name, specimen["kind"], width, length, specimen["ratio"], specimen["dummies"],
                       specimen["current"])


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
    if primitive(specimen) in MODULES:
        return MODULES[primitive(specimen)].layout(tech, cell_name(tech, specimen), specimen)
    if primitive(specimen) in ("diff_pair", "mirror"):
        return matched(tech, specimen).drawing
    device_layout = device(tech, specimen)
    drawing = with_tie(tech, device_layout, specimen["kind"], specimen["tie"])
    if specimen.get("stack"):
        _stacks(drawing, device_layout)
    return drawing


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
    if primitive(specimen) in MODULES:
        lines = MODULES[primitive(specimen)].schematic(tech, specimen)
        return netlist.subckt(cell_name(tech, specimen), ports(specimen), lines)
    width, length = sizes(tech, specimen)
    if primitive(specimen) == "diff_pair":
        lines = pair.pair_schematic(tech, specimen["kind"], width, length, specimen["fingers"], specimen["rows"],
                                    specimen["dummies"])
        return netlist.subckt(cell_name(tech, specimen), ports(specimen), lines)
    if primitive(specimen) == "mirror":
        lines = pair.mirror_schematic(tech, specimen["kind"], width, length, specimen["ratio"], specimen["dummies"])
        return netlist.subckt(cell_name(tech, specimen), ports(specimen), lines)
    lines = netlist.row(tech, specimen["kind"], width, length, pattern_of(specimen), specimen["dummies"],
                        specimen.get("gates"))
    return netlist.subckt(cell_name(tech, specimen), ports(specimen), lines)
