import argparse
import copy
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tiles import tech as technology
from tiles.ota import netlist, sizing
from tiles.ota.plan import DUMMIES, PAIR_ROWS, cascode_specimen, check_sizes, nm, pair_size, parts, row_pattern
from tiles.primitives import cascode, guard_ring, mim_array
from tiles.primitives import current as rating
from tiles.primitives.draw import Box, Drawing, Port, cut_positions, new_library, snap_down, snap_up
from tiles.primitives.mos import metal_space, row
from tiles.primitives.pair import diff_pair, riser, riser_fit, riser_width
from tiles.primitives.via_stack import cut_between, via_stack
from tiles.tech import RuleError

# nets labelled on metal in the top cell, the ports first
LABELLED = netlist.PORTS + ("na", "nb", "nc")
KITS = ("sky130", "ihp-sg13g2")   # kits whose OTA is drawn


@dataclass
class Block:
    name: str
    kind: str                 # nmos, pmos or mim
    drawing: Drawing
    amps: dict                # net -> mA that one strap of the block carries
    rings: list = field(default_factory=list)      # (tap, outer box)
    dummies: list = field(default_factory=list)    # (kind, gate box)
    units: list = field(default_factory=list)      # (role, MIM box)
    riser: Box = None                              # a capacitor's top plate riser at its strap
    body: str = None                               # net of the body tie

    def straps(self):
        return [(port.name, port.box) for port in self.drawing.ports if port.layer == "metal2"]

    def mirror(self):
        self.drawing.mirror_x()
        self.rings = [(tap, box.mirror_x()) for tap, box in self.rings]
        self.dummies = [(kind, box.mirror_x()) for kind, box in self.dummies]
        self.units = [(role, box.mirror_x()) for role, box in self.units]
        self.riser = self.riser.mirror_x() if self.riser else None

    def shift(self, dx, dy):
        moved = Drawing(self.drawing.tech, self.drawing.name)
        moved.place(self.drawing, dx, dy)
        self.drawing = moved
        self.rings = [(tap, box.shift(dx, dy)) for tap, box in self.rings]
        self.dummies = [(kind, box.shift(dx, dy)) for kind, box in self.dummies]
        self.units = [(role, box.shift(dx, dy)) for role, box in self.units]
        self.riser = self.riser.shift(dx, dy) if self.riser else None


# GEOMETRY OF A DRAWN BLOCK

def gate_boxes(drawing):
    """Poly over diffusion, each gate once, by diffusion box."""
    rows = []
    for diff in drawing.shapes.get("diff", []):
        found = []
        for poly in drawing.shapes.get("poly", []):
            x0, x1 = max(diff.x0, poly.x0), min(diff.x1, poly.x1)
            y0, y1 = max(diff.y0, poly.y0), min(diff.y1, poly.y1)
            if x0 < x1 and y0 < y1:
                found.append(Box(x0, y0, x1, y1))
        if found:
            rows.append(sorted(set(found), key=lambda box: box.x0))
    return rows


def end_gates(drawing, count):
    """The outermost count gates of every row, which are its dummies."""
    found = []
    for gates in gate_boxes(drawing):
        if len(gates) <= 2 * count:
            raise RuleError(f"a row of {len(gates)} gates has no room for {count} dummies at each end")
        found += gates[:count] + gates[-count:]
    return found


def ring_box(drawing):
    return drawing.bbox([drawing.tech.TAP_LAYER])


# STRAPS ADDED TO A BLOCK

def covers(cut):
    """Cut enclosure across a vertical line and along a horizontal strap that crosses it."""
    across = max(cut["below_enclosure"].nm, cut["above_enclosure"].nm)
    along = max(across, cut["below_enclosure_end"].nm, cut["above_enclosure_end"].nm)
    return across, along


def via_fill(drawing, cut, box, amps):
    """A cut array where a vertical line crosses a strap, holding the cuts for amps."""
    grid = drawing.tech.GRID.nm
    size = cut["size"].nm
    space = cut["space"].nm
    across, along = covers(cut)
    columns = cut_positions(box.x0, box.x1, size, space, across, grid)
    rows = cut_positions(box.y0, box.y1, size, space, along, grid)
    needed = rating.cuts_needed(drawing.tech, cut["name"], amps)
    if len(columns) * len(rows) < needed:
        raise RuleError(f"{box} holds {len(columns)} x {len(rows)} {cut['name']} cuts, under the {needed} that "
                        f"{amps:.3g} mA needs")
    for x in columns:
        for y in rows:
            drawing.rect(cut["name"], Box(x, y, x + size, y + size))


def join_height(tech, cut, width, amps, least):
    """Height of a strap whose crossing with a line of this width holds the cuts for amps."""
    size = cut["size"].nm
    space = cut["space"].nm
    across, along = covers(cut)
    columns = len(cut_positions(0, width, size, space, across, tech.GRID.nm))
    if not columns:
        raise RuleError(f"a {width / 1000:g} um line holds no {cut['name']} cut")
    rows = -(-rating.cuts_needed(tech, cut["name"], amps) // columns)
    return snap_up(max(least, rows * size + (rows - 1) * space + 2 * along), tech.GRID.nm)


def body_strap(block, net):
    """A metal2 strap under the block, joined to the lowest body tie by a metal1 stub."""
    block.body = net
    drawing = block.drawing
    tech = drawing.tech
    grid = tech.GRID.nm
    via = cut_between(tech, "metal1", "metal2")
    ties = [port.box for port in drawing.ports if port.name == "b" and port.layer == "metal1"]
    tie = min(ties, key=lambda box: (box.y0, -box.width))
    edges = drawing.bbox()
    lowest = min(box.y0 for layer in ("metal1", "metal2") for box in drawing.shapes.get(layer, []))
    space = max(metal_space(tech, "metal1", 0), metal_space(tech, "metal2", 0))
    height = join_height(tech, via, 2 * via["size"].nm + via["space"].nm + 2 * via["below_enclosure_end"].nm,
                         0.0, max(tech.METALS["metal2"]["width"].nm, 2 * via["size"].nm + via["space"].nm
                                  + 2 * via["below_enclosure_end"].nm))
    top = snap_down(min(tie.y0, lowest - space if lowest < tie.y0 else tie.y0), grid)
    strap = Box(edges.x0, top - height, edges.x1, top)
    stub_width = height
    stub = Box(snap_down(tie.x1 - stub_width, grid), strap.y0, snap_down(tie.x1, grid), tie.y1)
    drawing.rect("metal1", stub)
    drawing.rect("metal2", strap)
    via_fill(drawing, via, Box(stub.x0, strap.y0, stub.x1, strap.y1), 0.0)
    drawing.ports = [port for port in drawing.ports if port.name != "b"]
    drawing.port(net, "metal2", strap)


def rename(drawing, names):
    drawing.ports = [Port(names.get(port.name, port.name), port.layer, port.box) for port in drawing.ports]


# BLOCKS

def mos_block(tech, sizes, part, amps, tie="row"):
    """One row of the devices named by the pattern's letters, with its tie."""
    width, length, pattern = row_pattern(tech, sizes, part)
    names = part.nets
    gates = {letter: "g" for letter in part.devices}
    currents = {letter: amps.get(names["d" + letter.lower()] if len(part.devices) > 1 else names["d"], 0.0)
                for letter in part.devices}
    layout = row(tech, part.name, part.kind, width, length, pattern, DUMMIES, gates=gates, gate_ends={"g": "top"},
                 current=currents)
    dummies = end_gates(layout.drawing, DUMMIES)
    drawing = guard_ring.with_tie(tech, layout, part.kind, tie)
    block = Block(part.name, part.kind, drawing, amps)
    block.dummies = [(part.kind, box) for box in dummies]
    if tie == "ring":
        block.rings = [("p" if part.kind == "nmos" else "n", ring_box(drawing))]
    body_strap(block, names["b"])
    rename(drawing, names)
    return block


def pair_block(tech, sizes, part, amps):
    width, length, fingers = pair_size(tech, sizes)
    layout = diff_pair(tech, part.name, part.kind, width, length, fingers, PAIR_ROWS, DUMMIES,
                       amps[part.nets["da"]])
    drawing = layout.drawing
    block = Block(part.name, part.kind, drawing, amps)
    block.rings = [("n", ring_box(drawing))]
    block.dummies = [(part.kind, box) for box in end_gates(drawing, DUMMIES)]
    pair_exits(block, part.nets)
    body_strap(block, part.nets["b"])
    rename(drawing, part.nets)
    return block


def pair_exits(block, names):
    """Metal2 straps above the ring, one from each riser, stacked from the rightmost riser up."""
    drawing = block.drawing
    tech = drawing.tech
    via = cut_between(tech, "metal2", "metal3")
    risers = [port for port in drawing.ports if port.layer == "metal3"]
    chosen = {}
    for port in risers:
        if port.name not in chosen or port.box.x0 > chosen[port.name].box.x0:
            chosen[port.name] = port
    space = metal_space(tech, "metal2", 0)
    y = max(box.y1 for layer in ("metal1", "metal2") for box in drawing.shapes[layer]) + space
    least = max(tech.METALS["metal2"]["width"].nm, via["size"].nm + 2 * via["below_enclosure"].nm)
    drawing.ports = [port for port in drawing.ports if port.layer != "metal3"]

    # every strap is sized before the stack, so a wide one keeps the wide-line space from both neighbours
    ordered = sorted(chosen.values(), key=lambda port: -port.box.x0)
    amps = [block.amps.get(names[port.name], 0.0) for port in ordered]
    heights = [join_height(tech, via, port.box.width, each, least) for port, each in zip(ordered, amps)]
    for index, port in enumerate(ordered):
        if index:
            y += metal_space(tech, "metal2", heights[index - 1], heights[index])
        strap = Box(port.box.x0 - via["below_enclosure_end"].nm, y, port.box.x1 + via["below_enclosure_end"].nm,
                    y + heights[index])
        drawing.rect("metal2", strap)
        drawing.rect("metal3", Box(port.box.x0, port.box.y0, port.box.x1, strap.y1))
        via_fill(drawing, via, Box(port.box.x0, strap.y0, port.box.x1, strap.y1), amps[index])
        drawing.port(port.name, "metal2", strap)
        y = strap.y1


def cascode_block(tech, sizes, part, amps):
    """The lower device under the upper one, in the form that the sizes ask for, in a ring."""
    specimen = dict(cascode_specimen(tech, sizes, part), current=amps[part.nets["mid"]],
                    upper_current=amps[part.nets["d"]])
    drawing = cascode.layout(tech, part.name, specimen)
    block = Block(part.name, part.kind, drawing, amps)
    block.rings = [("p" if part.kind == "nmos" else "n", ring_box(drawing))]
    block.dummies = [(part.kind, box) for box in end_gates(drawing, DUMMIES)]
    body_strap(block, part.nets["b"])
    rename(drawing, part.nets)
    return block


def capacitor_block(tech, sizes, part, amps):
    """One capacitor as a column of MIM units, both plates brought out on metal2 below it."""
    name, top_net, bottom_net = part.name, part.nets["top"], part.nets["bottom"]
    units = sizes["capacitor"]["units"]
    specimen = {"rows": units, "columns": 1, "ring": 0, "counts": {"A": units},
                "side": nm(sizes["capacitor"]["side"]), "spacing": mim_array.LEAST}
    drawing = mim_array.layout(tech, name, specimen)
    block = Block(name, "mim", drawing, amps)
    block.units = [("capacitor" if letter != mim_array.DUMMY else "dummy", box) for letter, box in drawing.units]

    # the bottom plate's strap lies on its spine, the top plate's below that, reached by its riser
    via = cut_between(tech, "metal2", "metal3")
    end = via["below_enclosure_end"].nm
    ports = {port.name: port.box for port in drawing.ports}
    spine = ports["a_top"]
    bottom_spine = ports["a_bot"]
    tracks = [box for box in drawing.shapes[tech.MIM_LAYERS["lower"]] if box.y0 <= bottom_spine.y0]
    last = max(tracks, key=lambda box: box.x1)
    bottom = Box(last.x0, bottom_spine.y0, last.x1, bottom_spine.y1)
    least = max(tech.METALS["metal2"]["width"].nm, via["size"].nm + 2 * via["below_enclosure"].nm)
    height = join_height(tech, via, spine.width, amps[top_net], least)
    below = bottom.y0 - max(metal_space(tech, "metal2", 10 ** 9), metal_space(tech, "metal3", 10 ** 9))
    top = Box(spine.x0 - end, below - height, spine.x1 + end, below)
    block.riser = Box(spine.x0, top.y0, spine.x1, top.y1)
    drawing.rect("metal3", Box(spine.x0, top.y0, spine.x1, spine.y0 + spine.width))
    drawing.rect("metal2", top)
    drawing.rect("metal2", bottom)
    via_fill(drawing, via, Box(spine.x0, top.y0, spine.x1, top.y1), amps[top_net])

    # where the plates' metals lie above metal3 (SG13G2), stacks join the riser and strap to them
    if tech.MIM_BOTTOM_METAL != "metal3":
        via_stack(drawing, "metal3", tech.MIM_BOTTOM_METAL, Box(spine.x0, spine.y0, spine.x1, spine.y0 + spine.width))
    if tech.MIM_LAYERS["lower"] != "metal2":
        via_stack(drawing, "metal2", tech.MIM_LAYERS["lower"], bottom)
    drawing.ports = []
    drawing.port(top_net, "metal2", top)
    drawing.port(bottom_net, "metal2", bottom)
    return block


DRAWN = {"row": mos_block, "pair": pair_block, "cascode": cascode_block, "capacitor": capacitor_block}


def blocks(tech, sizes, amps):
    """Every block of the OTA, by name."""
    return {part.name: DRAWN[part.form](tech, sizes, part, amps) for part in parts(sizes)}


# FLOORPLAN
# One stack of blocks from the bottom, the NMOS bias and driver, the folding
# sinks with their cascodes, the input pair and tail, the PMOS loads with their
# cascodes, the output load and the PMOS bias. The trunks run up over the blocks on metal3 with the output in the
# middle, and each net of the a half mirrors its b half twin about it (inn and
# inp, naa and na, nca and nc, nm and nb). The two capacitors sit side by side
# on top, each on the side of its top plate's trunk, with their plates brought
# out below them.
STACK = ["MB6", "MB5", "MB127", "M4", "sink_a1", "sink_b1", "sink_b2", "sink_a2", "pair", "M8", "load_a1", "load_b1",
         "load_b2", "load_a2", "M5", "MB9", "MB8", "MB34"]
CAPACITORS = ("CC", "CA")   # left, right
TRUNKS = ["vss", "ibias", "nbn", "vbnc", "tail", "nm", "nc", "naa", "inn", "out", "inp", "na", "nca", "nb", "vbp",
          "vbpc", "nbp", "vdd"]
TWINS = (("inn", "inp"), ("naa", "na"), ("nca", "nc"), ("nm", "nb"))


def currents(design):
    """Largest current in mA that one strap of each net carries, from the sizing's branch currents."""
    flows, total = sizing.currents(design)
    branch = flows["M2"] / 1000
    sink = flows["M6"] / 1000
    driver = flows["M4"] / 1000
    tail = flows["M8"] / 1000
    reference = sizing.REFERENCE_UA / 1000
    amps = {"vdd": total / 1000, "vss": total / 1000, "tail": tail, "naa": sink, "na": sink, "nm": branch,
            "nb": branch, "nca": branch, "nc": branch, "out": driver, "inn": 0.0, "inp": 0.0}
    for net in ("ibias", "vbp", "vbnc", "vbpc", "nbn", "nbp"):
        amps[net] = reference
    return amps


def gap(tech, lower=None, upper=None):
    """Space between two blocks of the stack.

    Blocks without a well, or two blocks whose wells are on one net and are
    joined, keep the metals' wide-line space and the diffusion space. Any other
    pair keeps the space between wells on different nets."""
    spaces = [tech.RULES["diff_space"].nm]
    for metal in ("metal1", "metal2", "metal3"):
        spaces.append(metal_space(tech, metal, 10 ** 9))
    wells = [block is None or "nwell" in block.drawing.shapes for block in (lower, upper)]
    if any(wells) and not joined_wells(lower, upper):
        spaces.append(tech.RULES["nwell_space"].nm)
    return snap_up(max(spaces), tech.GRID.nm)


def joined_wells(lower, upper):
    return (lower is not None and upper is not None and lower.kind == upper.kind == "pmos"
            and lower.body == upper.body)


def crossings(tech, pieces):
    """Pairs of metal2 pieces of different nets closer than the metal2 space."""
    found = []
    for index, (net, box) in enumerate(pieces):
        for other, near in pieces[index + 1:]:
            if net == other:
                continue
            space = metal_space(tech, "metal2", box.height, near.height)
            if (box.x0 - space < near.x1 and near.x0 - space < box.x1
                    and box.y0 - space < near.y1 and near.y0 - space < box.y1):
                found.append((net, other, box))
    return found


def draw(kit, sizes=None, cell=None):
    """The OTA cell, and what it was meant to hold for the ring, dummy and MIM unit count."""
    tech = technology.load(kit)
    sizes = sizes or netlist.load_sizes(kit)
    check_sizes(tech, sizes)
    amps = currents(sizing.DESIGN[kit])
    found = blocks(tech, sizes, amps)
    groups = {part.name: part.group for part in parts(sizes) if part.group}
    grid = tech.GRID.nm
    space = gap(tech)

    # STACK
    # a bias group split into rows takes its place in the stack as those rows
    rows = {}
    for name, block in found.items():
        rows.setdefault(groups.get(name, name), []).append(name)
    placed = []
    y = 0
    for name in [row for entry in STACK for row in rows.get(entry, [entry])]:
        block = found.pop(name)
        edges = block.drawing.bbox()
        if placed:
            y += gap(tech, placed[-1], block)
        block.shift(-snap_down((edges.x0 + edges.x1) // 2, grid), y - edges.y0)
        placed.append(block)
        y += edges.height
    y += space
    left, right = (found.pop(name) for name in CAPACITORS)
    right.mirror()
    if found:
        raise RuleError(f"blocks {', '.join(sorted(found))} are placed nowhere")

    # TRUNKS
    via = cut_between(tech, "metal2", "metal3")
    end = via["below_enclosure_end"].nm
    straps = {net: [] for net in TRUNKS}
    for block in placed + [left, right]:
        for net, box in block.straps():
            if net not in straps:
                raise RuleError(f"net {net} of block {block.name} has no trunk")
            straps[net].append((block, box))
    order = [net for net in TRUNKS if straps[net]]
    widths = {}
    for net in order:
        boxes = [box for _, box in straps[net]]
        each = max(block.amps.get(net, 0.0) for block, _ in straps[net])
        widths[net] = riser_fit(tech, riser_width(tech, amps.get(net, 0.0)), boxes, each)
    between = snap_up(max(metal_space(tech, "metal3", max(widths.values())),
                          2 * end + metal_space(tech, "metal2", 10 ** 9)), grid)
    total = sum(widths.values()) + between * (len(order) - 1)
    x = -snap_down(total // 2, grid)
    trunks = {}
    for net in order:
        trunks[net] = x
        x += widths[net] + between

    # The capacitors stand either side of the output trunk, which rises between
    # their top plate risers to the bottom plate straps, and their bottom plate
    # straps lie on one level.
    pair = ((left, -1), (right, 1))
    middle = trunks["out"] + widths["out"] // 2
    half = snap_up(widths["out"] // 2 + metal_space(tech, "metal3", 10 ** 9), grid) + grid

    # the arrays' top plate tracks and MIM face each other across the gap
    facing = max(tech.MIM_RULES["top_space"].nm, tech.MIM_RULES["space"].nm)
    half = max(half, snap_up(-(-facing // 2), grid))
    level = y + max(block.straps()[-1][1].y0 - block.drawing.bbox().y0 for block, _ in pair)
    for block, sense in pair:
        edges = block.drawing.bbox()
        x = middle - half - edges.x1 if sense < 0 else middle + half - edges.x0
        block.shift(snap_down(x, grid), level - block.straps()[-1][1].y0)
        placed.append(block)

    # Where a top plate riser overlaps its trunk, the trunk's via2 on the strap
    # would overlap the block's own, so the block's are left out there.
    cut = via["name"]
    for block, _ in pair:
        net, strap = block.straps()[0]
        if block.riser.x0 < trunks[net] + widths[net] and trunks[net] < block.riser.x1:
            block.drawing.shapes[cut] = [box for box in block.drawing.shapes[cut]
                                         if not (strap.x0 <= box.x0 and box.x1 <= strap.x1
                                                 and strap.y0 <= box.y0 and box.y1 <= strap.y1)]

    top = Drawing(tech, cell or netlist.cell_name(kit))
    for block in placed:
        top.place(block.drawing, ports=False)

    # neighbouring wells on one net are joined, where the rule would otherwise keep them apart
    for lower, upper in zip(placed, placed[1:]):
        if joined_wells(lower, upper):
            below, above = lower.drawing.bbox(["nwell"]), upper.drawing.bbox(["nwell"])
            top.rect("nwell", Box(max(below.x0, above.x0), below.y1 - grid, min(below.x1, above.x1), above.y0 + grid))

    # STRAPS OUT TO THEIR TRUNKS
    extended = {net: [] for net in order}
    pieces = []
    for block in placed:
        for net, box in block.straps():
            piece = Box(min(box.x0, trunks[net] - end), box.y0, max(box.x1, trunks[net] + widths[net] + end), box.y1)
            extended[net].append(top.rect("metal2", piece))
            pieces.append((net, piece))
    clashes = crossings(tech, pieces)
    if clashes:
        net, other, box = clashes[0]
        raise RuleError(f"straps of {net} and {other} meet at {box}; reorder the trunks")
    top.trunks = {}
    for net in order:
        each = max(block.amps.get(net, 0.0) for block, _ in straps[net])
        top.trunks[net] = riser(top, net, trunks[net], widths[net], extended[net], each)

    # a capacitor's top plate riser and its trunk are one piece of metal3 at their strap
    for block in (left, right):
        net, strap = block.straps()[0]
        low = min(block.riser.x0, trunks[net])
        high = max(block.riser.x1, trunks[net] + widths[net])
        top.rect("metal3", Box(low, strap.y0, high, strap.y1))
    clear_of_blocks(tech, top, placed, order)
    top.ports = [port for port in top.ports if port.name in LABELLED]
    missing = [net for net in LABELLED if net not in trunks]
    if missing:
        raise RuleError(f"nets {', '.join(missing)} have no trunk")

    manifest = {"cell": top.name, "kit": kit,
                "rings": [{"block": block.name, "tap": tap, "box": list(_box(box))}
                          for block in placed for tap, box in block.rings],
                "dummies": [{"block": block.name, "kind": kind, "box": list(_box(box))}
                            for block in placed for kind, box in block.dummies],
                "mim_units": [{"block": block.name, "role": role, "box": list(_box(box))}
                              for block in placed for role, box in block.units]}
    return top, manifest, placed


def clear_of_blocks(tech, top, placed, order):
    """No trunk comes within the metal3 space of a block's own metal3 (the pair's risers, the capacitors)."""
    trunks = [port for port in top.ports if port.layer == "metal3" and port.name in order]
    for block in placed:
        for box in block.drawing.shapes.get("metal3", []):
            for trunk in trunks:
                space = metal_space(tech, "metal3", box.width, trunk.box.width)
                near = (box.x0 - space < trunk.box.x1 and trunk.box.x0 - space < box.x1
                        and box.y0 - space < trunk.box.y1 and trunk.box.y0 - space < box.y1)
                if near and not touches_own(block, trunk.name, box):
                    raise RuleError(f"trunk {trunk.name} comes within {space} nm of metal3 of block {block.name} "
                                    f"at {box}; the block must be wider than the trunks that pass over it")


def touches_own(block, net, box):
    """A block's metal3 on the trunk's own net, which the trunk may touch."""
    return any(name == net and box.x0 <= strap.x1 and strap.x0 <= box.x1 and box.y0 <= strap.y1
               and strap.y0 <= box.y1 for name, strap in block.straps())


def _box(box):
    return box.x0, box.y0, box.x1, box.y1


# SWEEP
# Sizes files beside the committed one that hold the generator over its range:
# the one-strip form, the smallest devices each form allows, and a larger
# capacitor. Each is signed off for DRC and LVS with the primitives. The input
# pair keeps its size, because its risers must stand outside the trunks that
# pass over it.

def _one_strip(sizes):
    sizes["layout"]["cascode"] = "contacted"
    for upper, lower in (("M2", "M6"), ("M3", "M7")):
        for side in "ab":
            sizes["device"][lower + side] = dict(sizes["device"][upper + side], kind=sizes["device"][lower + side]["kind"])
    return sizes


def _smallest(driver):
    def change(sizes):
        least = {"M2a": 2, "M2b": 2, "M3a": 2, "M3b": 2, "M6a": 2, "M6b": 2, "M7a": 2, "M7b": 2, "M4": driver,
                 "M5": max(2, driver - 2), "M8": 1}
        for name, fingers in least.items():
            device = sizes["device"][name]
            sizes["device"][name] = dict(device, w=2.0 * fingers, fingers=fingers)
        sizes["capacitor"]["units"] = 1
        return sizes
    return change


def _units(count):
    def change(sizes):
        sizes["capacitor"]["units"] = count
        return sizes
    return change


# 2 um fingers carry every branch current on the contacts of one column. The
# driver needs four fingers at sky130's minimum length to keep its metal1
# columns apart, and six on SG13G2, whose metal1 carries 0.33 mA a column at
# this pitch against the driver's 0.6 mA. The capacitor variant takes two units
# more than the kit's sizes file.
VARIANTS = {"sky130": {"contacted": _one_strip, "smallest": _smallest(4), "u7": _units(7)},
            "ihp-sg13g2": {"contacted": _one_strip, "smallest": _smallest(6), "u9": _units(9)}}


def variant_name(kit, variant):
    return f"ota_{variant}_{netlist.kit_tag(kit)}"


def variant_sizes(kit, variant):
    return VARIANTS[kit][variant](copy.deepcopy(netlist.load_sizes(kit)))


def block_names(kit):
    """The OTA and its sweep cells, as make builds them."""
    return [netlist.cell_name(kit)] + [variant_name(kit, variant) for variant in VARIANTS[kit]]


def write(top, manifest, out):
    library = new_library()
    top.to_cell(library)
    library.write_gds(str(out / "gds" / f"{top.name}.gds"))
    (out / "gds" / f"{top.name}.counts.json").write_text(json.dumps(manifest, indent=1) + "\n")
    box = top.bbox()
    print(f"wrote {top.name}: {box.width / 1000:.2f} x {box.height / 1000:.2f} um, "
          f"{box.width * box.height / 1e6:.0f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the OTA of each kit from its sizes file, and its sweep")
    parser.add_argument("--kit", action="append", help=f"kit to draw (default {', '.join(KITS)})")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    (args.out / "gds").mkdir(parents=True, exist_ok=True)
    (args.out / "spice").mkdir(parents=True, exist_ok=True)
    try:
        for kit in args.kit or KITS:
            top, manifest, _ = draw(kit)
            write(top, manifest, args.out)

            # the sweep's schematics are written here, beside their layouts
            for variant in VARIANTS[kit]:
                sizes = variant_sizes(kit, variant)
                name = variant_name(kit, variant)
                top, manifest, _ = draw(kit, sizes, name)
                write(top, manifest, args.out)
                (args.out / "spice" / f"{name}.spice").write_text(netlist.subckt(kit, sizes, name))
    except (RuleError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
