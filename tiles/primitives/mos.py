from dataclasses import dataclass, field

from tiles.primitives.draw import Box, Drawing, GridError, check_grid, cut_positions, snap_down, snap_up
from tiles.primitives.via_stack import cut_between
from tiles.tech import RuleError

KINDS = ("nmos", "pmos")
GATE_SIDES = ("top", "bottom")


@dataclass
class MosLayout:
    drawing: Drawing
    body_rows: list = field(default_factory=list)   # dummy ties on the contact metal
    gate_row: Box = None                            # metal1 over the gate contacts
    channel: Box = None                             # gate area, for implant spacing
    strips: dict = field(default_factory=dict)      # net -> metal1 strips


def check_parameters(tech, kind, width, length, fingers, dummies, gate_side="top"):
    if gate_side not in GATE_SIDES:
        raise RuleError(f"gate contact side '{gate_side}' is neither top nor bottom")
    if kind not in KINDS:
        raise RuleError(f"device type '{kind}' is neither nmos nor pmos")
    if not isinstance(fingers, int) or fingers < 1:
        raise RuleError(f"finger count {fingers!r} is under 1")
    if not isinstance(dummies, int) or dummies < 0:
        raise RuleError(f"dummy count {dummies!r} is negative")
    for value, what in ((width, "finger width"), (length, "gate length")):
        if not isinstance(value, int):
            raise GridError(f"{what} {value!r} is not a whole number of nanometres")
        check_grid(value, tech.GRID.nm, what)
    minimum = tech.RULES["gate_width"]
    if width < minimum.nm:
        raise RuleError(f"finger width {width / 1000:g} um is under {minimum.name} "
                        f"({minimum.nm / 1000:g} um)")
    minimum = tech.RULES["gate_length"]
    if length < minimum.nm:
        raise RuleError(f"gate length {length / 1000:g} um is under {minimum.name} "
                        f"({minimum.nm / 1000:g} um)")


def _grow_to_area(box, area, grid, along_x):
    """Lengthen a strip symmetrically until it meets a minimum area."""
    while box.width * box.height < area:
        if along_x:
            box = Box(box.x0 - grid, box.y0, box.x1 + grid, box.y1)
        else:
            box = Box(box.x0, box.y0 - grid, box.x1, box.y1 + grid)
    return box


def _lift_to_metal1(drawing, strip, along_x):
    """Cuts from the contact metal up to metal1 along a strip, and the metal1 over them."""
    tech = drawing.tech
    grid = tech.GRID.nm
    contact_metal = tech.CONTACT_METAL["layer"]
    if contact_metal == "metal1":
        return strip
    cut = cut_between(tech, contact_metal, "metal1")
    size = cut["size"].nm
    side = cut["above_enclosure"].nm
    end = cut["above_enclosure_end"].nm
    if along_x:
        starts = cut_positions(strip.x0, strip.x1, size, cut["space"].nm, cut["below_enclosure_end"].nm, grid)
        y = strip.y0 + snap_down((strip.height - size) // 2, grid)
        cuts = [Box(x, y, x + size, y + size) for x in starts]
        metal = Box(cuts[0].x0 - end, y - side, cuts[-1].x1 + end, y + size + side)
    else:
        starts = cut_positions(strip.y0, strip.y1, size, cut["space"].nm, cut["below_enclosure_end"].nm, grid)
        x = strip.x0 + snap_down((strip.width - size) // 2, grid)
        cuts = [Box(x, y, x + size, y + size) for y in starts]
        metal = Box(x - side, cuts[0].y0 - end, x + size + side, cuts[-1].y1 + end)
    if not cuts:
        raise RuleError(f"strip {strip} too short for one {cut['size'].name} cut")
    for box in cuts:
        drawing.rect(cut["name"], box)
    return _grow_to_area(metal, tech.METALS["metal1"]["area"].nm, grid, along_x)


def mos(tech, name, kind, width, length, fingers=1, dummies=0, gate_side="top"):
    check_parameters(tech, kind, width, length, fingers, dummies, gate_side)
    rule = {key: value.nm for key, value in tech.RULES.items()}
    grid = tech.GRID.nm
    drawing = Drawing(tech, name)
    layout = MosLayout(drawing)

    contact_metal = tech.CONTACT_METAL["layer"]
    metal_side = tech.CONTACT_METAL["enclosure"].nm
    metal_end = tech.CONTACT_METAL["enclosure_end"].nm
    metal_space = tech.METALS[contact_metal]["space"].nm
    metal_area = tech.METALS[contact_metal]["area"].nm
    contact = rule["contact_size"]
    contact_space = rule["contact_space"]
    end_enclosure = rule["diff_contact_enclosure_end"]

    # FINGER PITCH
    # A finger too narrow to hold a contact gets wider diffusion pads at its
    # source and drain, which must keep the poly-to-diffusion space from the gate.
    contact_height = contact + 2 * end_enclosure
    narrow = width < contact_height
    offset = rule["contact_gate_space"]
    if narrow:
        offset = max(offset, rule["poly_diff_space"] + rule["diff_contact_enclosure"])
    between = contact + 2 * offset
    end = max(rule["diff_extension"], offset + contact + rule["diff_contact_enclosure"])
    pitch = length + between
    count = fingers + 2 * dummies
    gates = [end + i * pitch for i in range(count)]
    diff_right = 2 * end + count * length + (count - 1) * between

    def real(index):
        return dummies <= index < dummies + fingers

    # DIFFUSION
    drawing.rect("diff", Box(0, 0, diff_right, width))
    if narrow:
        pad_y = snap_down((width - contact_height) // 2, grid)
        pads = Box(0, pad_y, diff_right, pad_y + contact_height)
        edges = [0] + [x for gate in gates for x in (gate - rule["poly_diff_space"],
                                                    gate + length + rule["poly_diff_space"])] + [diff_right]
        for left, right in zip(edges[0::2], edges[1::2]):
            drawing.rect("diff", Box(left, pads.y0, right, pads.y1))
        diffusion = Box(0, min(0, pads.y0), diff_right, max(width, pads.y1))
        rows = [pads.y0 + end_enclosure]
    else:
        diffusion = Box(0, 0, diff_right, width)
        rows = cut_positions(0, width, contact, contact_space, end_enclosure, grid)
    layout.channel = Box(gates[0], 0, gates[-1] + length, width)

    # SOURCE AND DRAIN CONTACTS
    columns = [gates[0] - offset - contact] + [gate + length + offset for gate in gates]
    nets = []
    for region in range(count + 1):
        if not real(region - 1) and not real(region):
            nets.append("b")
        else:
            nets.append("s" if (region - dummies) % 2 == 0 else "d")

    strips = []
    for x, net in zip(columns, nets):
        for y in rows:
            drawing.rect("contact", Box(x, y, x + contact, y + contact))
        strip = Box(x - metal_side, rows[0] - metal_end, x + contact + metal_side, rows[-1] + contact + metal_end)
        strips.append(_grow_to_area(strip, metal_area, grid, along_x=False))

    # metal1 over the source and drain strips
    metal1 = {}
    for index, (strip, net) in enumerate(zip(strips, nets)):
        if net == "b" and contact_metal != "metal1":
            continue
        metal1[index] = _lift_to_metal1(drawing, strip, along_x=False) if contact_metal != "metal1" else strip

    # metal1 widened where the source and drain straps will land
    via = cut_between(tech, "metal1", "metal2")
    if fingers > 1:
        landing = via["size"].nm + 2 * via["below_enclosure"].nm
        for index, box in metal1.items():
            if nets[index] != "b" and box.width < landing:
                grow = snap_up((landing - box.width) // 2, grid)
                metal1[index] = Box(box.x0 - grow, box.y0, box.x1 + grow, box.y1)
            if contact_metal == "metal1":
                strips[index] = metal1[index]
        wide = [box for index, box in metal1.items() if nets[index] != "b"]
        space = tech.METALS["metal1"]["space"]
        for left, right in zip(wide, wide[1:]):
            if right.x0 - left.x1 < space.nm:
                raise RuleError(f"metal1 strips {right.x0 - left.x1} nm apart, under {space.name}")

    # GATE CONTACT ROW
    contact_to_diff = rule["poly_contact_pdiff_space" if kind == "pmos" else "poly_contact_ndiff_space"]
    top = max(box.y1 for box in strips)
    lowest = [diffusion.y1 + contact_to_diff, top + metal_space + metal_side]
    if contact_metal != "metal1":
        cut = cut_between(tech, contact_metal, "metal1")
        margin = snap_down((contact - cut["size"].nm) // 2, grid) - cut["above_enclosure"].nm
        metal1_top = max((box.y1 for box in metal1.values()), default=top)
        lowest.append(metal1_top + tech.METALS["metal1"]["space"].nm - margin)
    if "npc" in tech.LAYERS:
        lowest.append(rows[-1] + contact + rule["npc_diff_contact_space"] + rule["npc_enclosure"])
    row_y = snap_up(max(lowest), grid)

    real_gates = [gate for index, gate in enumerate(gates) if real(index)]
    shift = snap_down((length - contact) // 2, grid)
    gate_contacts = [Box(gate + shift, row_y, gate + shift + contact, row_y + contact) for gate in real_gates]
    for box in gate_contacts:
        drawing.rect("contact", box)

    # poly strap: the larger enclosure goes across the strap
    across = rule["poly_contact_enclosure_end"]
    along = rule["poly_contact_enclosure"]
    strap = Box(min(real_gates[0], gate_contacts[0].x0 - along), row_y - across,
                max(real_gates[-1] + length, gate_contacts[-1].x1 + along), row_y + contact + across)
    drawing.rect("poly", strap)
    bottom_end = -rule["poly_endcap"]
    top_end = width + rule["poly_endcap"]
    _check_poly_clearance(tech, gates, length, strap, (bottom_end, top_end), real)

    row = Box(gate_contacts[0].x0 - metal_end, row_y - metal_side,
              gate_contacts[-1].x1 + metal_end, row_y + contact + metal_side)
    row = drawing.rect(contact_metal, _grow_to_area(row, metal_area, grid, along_x=True))
    if contact_metal != "metal1":
        layout.gate_row = drawing.rect("metal1", _lift_to_metal1(drawing, row, along_x=True))
    else:
        layout.gate_row = row
    if "npc" in tech.LAYERS:
        contacts = gate_contacts[0].union(gate_contacts[-1])
        drawing.rect("npc", contacts.grow(rule["npc_enclosure"]))

    # GATES
    for index, gate in enumerate(gates):
        if real(index):
            drawing.rect("poly", Box(gate, bottom_end, gate + length, strap.y1))

    # DUMMY TIES
    # A dummy's gate and outer diffusion go to the body through a contact row
    # below the device, never to the source, so LVS keeps the dummy.
    if dummies:
        bottom = min(box.y0 for box in strips)
        row_top = min(diffusion.y0 - contact_to_diff, bottom - metal_space - metal_side)
        row_y = snap_down(row_top - contact, grid)
        sides = [range(0, dummies), range(dummies + fingers, count)]
        for side in sides:
            contacts = [Box(gates[i] + shift, row_y, gates[i] + shift + contact, row_y + contact) for i in side]
            for box in contacts:
                drawing.rect("contact", box)
            pad = Box(min(gates[side[0]], contacts[0].x0 - along), row_y - across,
                      max(gates[side[-1]] + length, contacts[-1].x1 + along), row_y + contact + across)
            drawing.rect("poly", pad)
            _check_poly_clearance(tech, gates, length, pad, (bottom_end, strap.y1), lambda i, side=side: i in side)
            if "npc" in tech.LAYERS:
                drawing.rect("npc", contacts[0].union(contacts[-1]).grow(rule["npc_enclosure"]))
            for i in side:
                drawing.rect("poly", Box(gates[i], pad.y0, gates[i] + length, top_end))
            left_side = side[0] == 0
            outer = [strips[region] for region in range(count + 1) if nets[region] == "b"
                     and (region <= side[-1] if left_side else region > side[0])]
            left = min([box.x0 for box in outer] + [contacts[0].x0 - metal_end])
            right = max([box.x1 for box in outer] + [contacts[-1].x1 + metal_end])
            tie = Box(left, row_y - metal_side, right, row_y + contact + metal_side)
            layout.body_rows.append(drawing.rect(contact_metal, _grow_to_area(tie, metal_area, grid, True)))
            for box in outer:
                strips[strips.index(box)] = Box(box.x0, tie.y0, box.x1, box.y1)

    for strip in strips:
        drawing.rect(contact_metal, strip)
    if contact_metal != "metal1":
        for box in metal1.values():
            drawing.rect("metal1", box)

    # SOURCE AND DRAIN STRAPS
    for index, net in enumerate(nets):
        if net != "b":
            layout.strips.setdefault(net, []).append(metal1[index])
    if fingers > 1:
        _straps(drawing, layout, via)
    else:
        for net in ("d", "s"):
            drawing.port(net, "metal1", layout.strips[net][0])
    drawing.port("g", "metal1", layout.gate_row)

    # IMPLANTS AND WELL
    if kind == "nmos" and tech.N_IMPLANT:
        implant = diffusion.grow(rule["n_implant_enclosure"])
        drawing.rect("n_implant", _widen(implant, rule["implant_width"], grid))
    if kind == "pmos":
        implant = diffusion.grow(rule["p_implant_enclosure"]).union(
            layout.channel.grow(0, rule["p_implant_gate_enclosure"]))
        drawing.rect("p_implant", _widen(implant, rule["implant_width"], grid))
        well = diffusion.grow(rule["nwell_pdiff_enclosure"])
        drawing.rect("nwell", _widen(well, rule["nwell_width"], grid))

    # drawn with the gate row on top, then flipped when asked
    if gate_side == "bottom":
        drawing.mirror_y()
        layout.body_rows = [box.mirror_y() for box in layout.body_rows]
        layout.gate_row = layout.gate_row.mirror_y()
        layout.channel = layout.channel.mirror_y()
        layout.strips = {net: [box.mirror_y() for box in boxes] for net, boxes in layout.strips.items()}
    return layout


def _widen(box, minimum, grid):
    if box.width < minimum:
        grow = snap_up((minimum - box.width + 1) // 2, grid)
        box = Box(box.x0 - grow, box.y0, box.x1 + grow, box.y1)
    if box.height < minimum:
        grow = snap_up((minimum - box.height + 1) // 2, grid)
        box = Box(box.x0, box.y0 - grow, box.x1, box.y1 + grow)
    return box


def _check_poly_clearance(tech, gates, length, pad, span, inside):
    """A strap or pad must keep the poly space to the gates it does not join."""
    space = tech.RULES["poly_space"]
    for index, gate in enumerate(gates):
        if inside(index):
            continue
        gap_x = max(pad.x0 - (gate + length), gate - pad.x1, 0)
        gap_y = max(pad.y0 - span[1], span[0] - pad.y1, 0)
        if gap_x < space.nm and gap_y < space.nm and (gap_x ** 2 + gap_y ** 2) < space.nm ** 2:
            raise RuleError(f"poly strap {gap_x} nm from a gate it does not join, under {space.name}")


def _straps(drawing, layout, via):
    """Source and drain joined on metal2 across the fingers, drain above source."""
    tech = drawing.tech
    grid = tech.GRID.nm
    size = via["size"].nm
    below_end = via["below_enclosure_end"].nm
    above = via["above_enclosure"].nm
    above_end = via["above_enclosure_end"].nm
    metal2 = tech.METALS["metal2"]
    strips = layout.strips["d"] + layout.strips["s"]
    low = max(box.y0 for box in strips)
    high = min(box.y1 for box in strips)
    rows = {"d": high - below_end - size, "s": low + below_end}
    gap = (rows["d"] - above) - (rows["s"] + size + above)
    if gap < metal2["space"].nm:
        raise RuleError(f"finger too narrow for separate source and drain straps: "
                        f"{gap} nm between them, under {metal2['space'].name}")
    for net, y in rows.items():
        cuts = []
        for strip in layout.strips[net]:
            x = strip.x0 + snap_down((strip.width - size) // 2, grid)
            cuts.append(drawing.rect(via["name"], Box(x, y, x + size, y + size)))
        strap = Box(cuts[0].x0 - above_end, y - above, cuts[-1].x1 + above_end, y + size + above)
        strap = drawing.rect("metal2", _grow_to_area(strap, metal2["area"].nm, grid, True))
        drawing.port(net, "metal2", strap)
