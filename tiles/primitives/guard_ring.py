from tiles.primitives.draw import Box, cut_positions, snap_down
from tiles.primitives.via_stack import cut_between
from tiles.tech import RuleError

TAP_KINDS = ("p", "n")


def tap_width(tech):
    rule = tech.RULES
    return rule["contact_size"].nm + 2 * rule["diff_contact_enclosure"].nm


def clearance(tech, layout, kind):
    """Inner edge of a tap that keeps every rule against the device drawn in layout."""
    if kind not in TAP_KINDS:
        raise RuleError(f"tap type '{kind}' is neither p nor n")
    rule = {key: value.nm for key, value in tech.RULES.items()}
    drawing = layout.drawing
    contact_metal = tech.CONTACT_METAL["layer"]
    spaces = {
        "diff": rule["diff_space"],
        "poly": rule["poly_tap_space"],
        "contact": rule["poly_contact_pdiff_space"] if kind == "p" else rule["poly_contact_ndiff_space"],
        contact_metal: tech.METALS[contact_metal]["space"].nm,
        "metal1": tech.METALS["metal1"]["space"].nm,
    }
    if "npc" in tech.LAYERS:
        spaces["npc"] = rule["npc_diff_contact_space"]
    if kind == "p":
        spaces["n_implant"] = rule["p_implant_tap_enclosure"]
        spaces["diff"] = max(spaces["diff"], rule["p_implant_ndiff_space"] + rule["p_implant_tap_enclosure"])
    else:
        spaces["p_implant"] = rule.get("n_implant_enclosure", 0) if tech.N_IMPLANT else rule["p_implant_ntap_space"]

    inner = None
    for layer, boxes in drawing.shapes.items():
        if layer not in spaces:
            continue
        for box in boxes:
            grown = box.grow(spaces[layer])
            inner = grown.union(inner) if inner else grown
    if kind == "p" and layout.channel is not None:
        inner = inner.union(layout.channel.grow(rule["p_implant_ngate_space"] + rule["p_implant_tap_enclosure"]))
    return inner


def farthest_from_tie(device, inner, tie, side="bottom"):
    """Largest distance from any point of the device box to the tap whose inner edge is the box inner."""
    if tie == "ring":
        # inside a ring the farthest point is the one nearest the ring's centre
        x = min(max((inner.x0 + inner.x1) // 2, device.x0), device.x1)
        y = min(max((inner.y0 + inner.y1) // 2, device.y0), device.y1)
        return min(x - inner.x0, inner.x1 - x, y - inner.y0, inner.y1 - y)
    if side == "bottom":
        return device.y1 - inner.y0
    return inner.y1 - device.y0


def tie_reach_offset(tech):
    """How far past the tap's inner edge the kit's latch-up rule measures."""
    if tech.TIE_REACH_TO == "contact":
        return tap_width(tech) // 2
    return 0


def check_tie_reach(tech, kind, device, inner, tie, side="bottom"):
    """The latch-up rule: no diffusion farther from its tie than the kit allows."""
    rule = tech.RULES["pdiff_tie_distance" if kind == "n" else "ndiff_tie_distance"]
    reach = farthest_from_tie(device, inner, tie, side) + tie_reach_offset(tech)
    if reach > rule.nm:
        remedy = "narrower fingers or fewer rows" if tie == "ring" else "a ring or narrower fingers"
        raise RuleError(f"diffusion {reach / 1000:g} um from its {tie} tie, over {rule.name} "
                        f"({rule.nm / 1000:g} um); use {remedy}")
    return reach


def _tap(drawing, kind, box, along_x, span):
    """One straight run of tap with its contacts inside span, the contact metal and metal1."""
    tech = drawing.tech
    rule = {key: value.nm for key, value in tech.RULES.items()}
    grid = tech.GRID.nm
    contact = rule["contact_size"]
    drawing.rect(tech.TAP_LAYER, box)

    # the end contacts of an open row also need the contact metal's end cover
    enclosure = max(rule["tap_contact_enclosure"],
                    rule["diff_contact_enclosure"] + tech.CONTACT_METAL["enclosure_end"].nm)
    starts = cut_positions(span[0], span[1], contact, rule["contact_space"], enclosure, grid)
    if along_x:
        y = box.y0 + snap_down((box.height - contact) // 2, grid)
        cuts = [Box(x, y, x + contact, y + contact) for x in starts]
    else:
        x = box.x0 + snap_down((box.width - contact) // 2, grid)
        cuts = [Box(x, y, x + contact, y + contact) for y in starts]
    if not cuts:
        raise RuleError(f"tap run {box} too short for one contact")
    for cut in cuts:
        drawing.rect("contact", cut)

    # contact metal along the whole run, so the ring closes on every layer
    side = tech.CONTACT_METAL["enclosure"].nm
    if along_x:
        strip = Box(box.x0 + rule["diff_contact_enclosure"], cuts[0].y0 - side,
                    box.x1 - rule["diff_contact_enclosure"], cuts[0].y1 + side)
    else:
        strip = Box(cuts[0].x0 - side, box.y0 + rule["diff_contact_enclosure"],
                    cuts[0].x1 + side, box.y1 - rule["diff_contact_enclosure"])
    contact_metal = tech.CONTACT_METAL["layer"]
    drawing.rect(contact_metal, strip)
    metal = strip

    # The cuts up to metal1 are centred in the span, so the end cuts of a short
    # row can sit closer to the strip ends than their metal1 end cover. Metal1 then
    # runs past the strip, still inside the tap.
    if contact_metal != "metal1":
        cut = cut_between(tech, contact_metal, "metal1")
        size = cut["size"].nm
        cover = cut["above_enclosure"].nm
        end = cut["above_enclosure_end"].nm
        if along_x:
            starts = cut_positions(span[0], span[1], size, cut["space"].nm, end, grid)
            y = strip.y0 + snap_down((strip.height - size) // 2, grid)
            for x in starts:
                drawing.rect(cut["name"], Box(x, y, x + size, y + size))
            metal = Box(min(strip.x0, starts[0] - end), y - cover, max(strip.x1, starts[-1] + size + end),
                        y + size + cover)
        else:
            starts = cut_positions(span[0], span[1], size, cut["space"].nm, end, grid)
            x = strip.x0 + snap_down((strip.width - size) // 2, grid)
            for y in starts:
                drawing.rect(cut["name"], Box(x, y, x + size, y + size))
            metal = Box(x - cover, min(strip.y0, starts[0] - end), x + size + cover,
                        max(strip.y1, starts[-1] + size + end))
        drawing.rect("metal1", metal)

    # implant
    if kind == "p":
        drawing.rect("p_implant", box.grow(rule["p_implant_tap_enclosure"]))
    elif tech.N_IMPLANT:
        drawing.rect("n_implant", box.grow(rule["n_implant_enclosure"]))
    return strip, metal


TAP_SIDES = ("bottom", "top")


def tap_row(drawing, kind, inner, port="b", side="bottom"):
    """One tap row under or over the box inner, as long as inner is wide."""
    if side not in TAP_SIDES:
        raise RuleError(f"tap row side '{side}' is neither bottom nor top")
    tech = drawing.tech
    width = tap_width(tech)
    if side == "bottom":
        box = Box(inner.x0, inner.y0 - width, inner.x1, inner.y0)
    else:
        box = Box(inner.x0, inner.y1, inner.x1, inner.y1 + width)
    strip, metal = _tap(drawing, kind, box, True, (box.x0, box.x1))
    if kind == "n":
        well = box.grow(tech.RULES["nwell_ntap_enclosure"].nm).union(drawing.bbox(["nwell"]))
        drawing.rect("nwell", well)
    if port:
        drawing.port(port, "metal1", metal)
    return strip, metal


def guard_ring(drawing, kind, inner, port="b"):
    """A closed tap ring whose inner tap edge is the box inner."""
    if kind not in TAP_KINDS:
        raise RuleError(f"tap type '{kind}' is neither p nor n")
    tech = drawing.tech
    width = tap_width(tech)
    space = tech.RULES["contact_space"].nm
    outer = inner.grow(width)
    runs = [
        (Box(outer.x0, outer.y0, outer.x1, inner.y0), True, (inner.x0 + space, inner.x1 - space)),
        (Box(outer.x0, inner.y1, outer.x1, outer.y1), True, (inner.x0 + space, inner.x1 - space)),
        (Box(outer.x0, outer.y0, inner.x0, outer.y1), False, (inner.y0 + space, inner.y1 - space)),
        (Box(inner.x1, outer.y0, outer.x1, outer.y1), False, (inner.y0 + space, inner.y1 - space)),
    ]
    strips = []
    metals = []
    for box, along_x, span in runs:
        strip, metal = _tap(drawing, kind, box, along_x, span)
        strips.append(strip)
        metals.append(metal)
    if kind == "n":
        drawing.rect("nwell", outer.grow(tech.RULES["nwell_ntap_enclosure"].nm))
    if port:
        for metal in metals:
            drawing.port(port, "metal1", metal)
    return outer, strips


# TIES OF A ROW

def with_tie(tech, device_layout, kind, tie_form):
    """A row's body tie, a ring or a tap row, with the dummy ties run to it and the straps to the edges."""
    drawing = device_layout.drawing
    tie = "p" if kind == "nmos" else "n"

    # The dummy tie rows sit on the side away from the first gate net's bar, so
    # the tap that they reach to is on that side too.
    inner = clearance(tech, device_layout, tie)
    tap_side = "top" if device_layout.flipped else "bottom"
    check_tie_reach(tech, tie, drawing.bbox(["diff"]), inner, tie_form, tap_side)
    if tie_form == "ring":
        strips = guard_ring(drawing, tie, inner)[1]
        reach = strips[0] if tap_side == "bottom" else strips[1]
    else:
        reach = tap_row(drawing, tie, inner, side=tap_side)[0]

    # dummy ties to the tap on the contact metal
    contact_metal = tech.CONTACT_METAL["layer"]
    for body in device_layout.body_rows:
        if tap_side == "bottom":
            drawing.rect(contact_metal, Box(body.x0, reach.y0, body.x1, body.y1))
        else:
            drawing.rect(contact_metal, Box(body.x0, body.y0, body.x1, reach.y1))

    to_edges(drawing)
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
