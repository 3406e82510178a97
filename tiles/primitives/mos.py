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


def grow_to_area(box, area, grid, along_x):
    """Lengthen a strip symmetrically until it meets a minimum area."""
    while box.width * box.height < area:
        if along_x:
            box = Box(box.x0 - grid, box.y0, box.x1 + grid, box.y1)
        else:
            box = Box(box.x0, box.y0 - grid, box.x1, box.y1 + grid)
    return box


def lift_to_metal1(drawing, strip, along_x):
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
    else:
        starts = cut_positions(strip.y0, strip.y1, size, cut["space"].nm, cut["below_enclosure_end"].nm, grid)
        x = strip.x0 + snap_down((strip.width - size) // 2, grid)
        cuts = [Box(x, y, x + size, y + size) for y in starts]
    if not cuts:
        raise RuleError(f"strip {strip} too short for one {cut['size'].name} cut")
    if along_x:
        metal = Box(cuts[0].x0 - end, y - side, cuts[-1].x1 + end, y + size + side)
    else:
        metal = Box(x - side, cuts[0].y0 - end, x + size + side, cuts[-1].y1 + end)
    for box in cuts:
        drawing.rect(cut["name"], box)
    return grow_to_area(metal, tech.METALS["metal1"]["area"].nm, grid, along_x)


def widen(box, minimum, grid):
    if box.width < minimum:
        grow = snap_up((minimum - box.width + 1) // 2, grid)
        box = Box(box.x0 - grow, box.y0, box.x1 + grow, box.y1)
    if box.height < minimum:
        grow = snap_up((minimum - box.height + 1) // 2, grid)
        box = Box(box.x0, box.y0 - grow, box.x1, box.y1 + grow)
    return box


def check_poly_clearance(tech, gates, length, pad, span, inside):
    """A strap or pad must keep the poly space to the gates it does not join."""
    space = tech.RULES["poly_space"]
    for index, gate in enumerate(gates):
        if inside(index):
            continue
        gap_x = max(pad.x0 - (gate + length), gate - pad.x1, 0)
        gap_y = max(pad.y0 - span[1], span[0] - pad.y1, 0)
        if gap_x < space.nm and gap_y < space.nm and (gap_x ** 2 + gap_y ** 2) < space.nm ** 2:
            raise RuleError(f"poly strap {gap_x} nm from a gate it does not join, under {space.name}")


class _Row:
    """One row of fingers, drawn step by step with the gate contact row on top."""

    def __init__(self, tech, name, kind, width, length, fingers, dummies):
        self.tech = tech
        self.rule = {key: value.nm for key, value in tech.RULES.items()}
        self.grid = tech.GRID.nm
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.dummies = dummies
        self.drawing = Drawing(tech, name)
        self.layout = MosLayout(self.drawing)

        self.contact_metal = tech.CONTACT_METAL["layer"]
        self.metal_side = tech.CONTACT_METAL["enclosure"].nm
        self.metal_end = tech.CONTACT_METAL["enclosure_end"].nm
        self.metal_space = tech.METALS[self.contact_metal]["space"].nm
        self.metal_area = tech.METALS[self.contact_metal]["area"].nm
        self.contact = self.rule["contact_size"]
        self.via = cut_between(tech, "metal1", "metal2")
        self.contact_to_diff = self.rule["poly_contact_pdiff_space" if kind == "pmos"
                                         else "poly_contact_ndiff_space"]

    def real(self, index):
        return self.dummies <= index < self.dummies + self.fingers

    # FINGER PITCH

    def pitch(self):
        # A finger too narrow to hold a contact gets wider diffusion pads at its
        # source and drain, which must keep the poly-to-diffusion space from the gate.
        rule = self.rule
        end_enclosure = rule["diff_contact_enclosure_end"]
        self.contact_height = self.contact + 2 * end_enclosure
        self.narrow = self.width < self.contact_height
        self.offset = rule["contact_gate_space"]
        if self.narrow:
            self.offset = max(self.offset, rule["poly_diff_space"] + rule["diff_contact_enclosure"])
        between = self.contact + 2 * self.offset
        end = max(rule["diff_extension"], self.offset + self.contact + rule["diff_contact_enclosure"])
        self.count = self.fingers + 2 * self.dummies
        self.gates = [end + i * (self.length + between) for i in range(self.count)]
        self.diff_right = 2 * end + self.count * self.length + (self.count - 1) * between

    # DIFFUSION

    def diffusion(self):
        rule = self.rule
        grid = self.grid
        end_enclosure = rule["diff_contact_enclosure_end"]
        self.drawing.rect("diff", Box(0, 0, self.diff_right, self.width))
        if self.narrow:
            pad_y = snap_down((self.width - self.contact_height) // 2, grid)
            pads = Box(0, pad_y, self.diff_right, pad_y + self.contact_height)
            edges = [0] + [x for gate in self.gates for x in (gate - rule["poly_diff_space"],
                                                              gate + self.length + rule["poly_diff_space"])]
            edges.append(self.diff_right)
            for left, right in zip(edges[0::2], edges[1::2]):
                self.drawing.rect("diff", Box(left, pads.y0, right, pads.y1))
            self.outline = Box(0, min(0, pads.y0), self.diff_right, max(self.width, pads.y1))
            self.rows = [pads.y0 + end_enclosure]
        else:
            self.outline = Box(0, 0, self.diff_right, self.width)
            self.rows = cut_positions(0, self.width, self.contact, rule["contact_space"], end_enclosure, grid)
        self.layout.channel = Box(self.gates[0], 0, self.gates[-1] + self.length, self.width)

    # SOURCE AND DRAIN CONTACTS

    def source_drain(self):
        contact = self.contact
        self.columns = [self.gates[0] - self.offset - contact]
        self.columns += [gate + self.length + self.offset for gate in self.gates]
        self.nets = []
        for region in range(self.count + 1):
            if not self.real(region - 1) and not self.real(region):
                self.nets.append("b")
            else:
                self.nets.append("s" if (region - self.dummies) % 2 == 0 else "d")

        self.strips = []
        for x in self.columns:
            for y in self.rows:
                self.drawing.rect("contact", Box(x, y, x + contact, y + contact))
            strip = Box(x - self.metal_side, self.rows[0] - self.metal_end,
                        x + contact + self.metal_side, self.rows[-1] + contact + self.metal_end)
            self.strips.append(grow_to_area(strip, self.metal_area, self.grid, along_x=False))

        # metal1 over the source and drain strips
        self.metal1 = {}
        lifted = self.contact_metal != "metal1"
        for index, (strip, net) in enumerate(zip(self.strips, self.nets)):
            if net == "b" and lifted:
                continue
            self.metal1[index] = lift_to_metal1(self.drawing, strip, along_x=False) if lifted else strip

    # STRAP LANDINGS

    def strap_landings(self):
        """Metal1 widened where the via1 of a strap lands, and lengthened where the finger is short."""
        if self.fingers == 1:
            return
        tech = self.tech
        grid = self.grid
        via = self.via
        landing = via["size"].nm + 2 * via["below_enclosure"].nm
        strapped = [index for index in self.metal1 if self.nets[index] != "b"]
        for index in strapped:
            box = self.metal1[index]
            if box.width < landing:
                grow = snap_up((landing - box.width) // 2, grid)
                self.metal1[index] = Box(box.x0 - grow, box.y0, box.x1 + grow, box.y1)
        wide = [self.metal1[index] for index in strapped]
        space = tech.METALS["metal1"]["space"]
        for left, right in zip(wide, wide[1:]):
            if right.x0 - left.x1 < space.nm:
                raise RuleError(f"metal1 strips {right.x0 - left.x1} nm apart, under {space.name}")

        # A finger too short for both strap rows gets its drain columns lengthened
        # upwards and its source columns downwards, so the two metal2 straps keep
        # their space beside the channel instead of over it.
        size = via["size"].nm
        below_end = via["below_enclosure_end"].nm
        above = via["above_enclosure"].nm
        height = min(self.metal1[index].y1 for index in strapped) - max(self.metal1[index].y0 for index in strapped)
        one_via = size + 2 * below_end
        both = 2 * size + 2 * below_end + 2 * above + tech.METALS["metal2"]["space"].nm
        up = snap_up(max(0, one_via - height, (both - height + 1) // 2), grid)
        down = snap_up(max(0, one_via - height, both - height - up), grid)
        for index in strapped:
            box = self.metal1[index]
            if self.nets[index] == "d":
                self.metal1[index] = Box(box.x0, box.y0, box.x1, box.y1 + up)
            else:
                self.metal1[index] = Box(box.x0, box.y0 - down, box.x1, box.y1)
        if self.contact_metal == "metal1":
            for index in strapped:
                self.strips[index] = self.metal1[index]

    # GATE CONTACT ROW

    def gate_row(self):
        tech = self.tech
        rule = self.rule
        grid = self.grid
        contact = self.contact
        top = max(box.y1 for box in self.strips)
        lowest = [self.outline.y1 + self.contact_to_diff, top + self.metal_space + self.metal_side]
        if self.contact_metal != "metal1":
            cut = cut_between(tech, self.contact_metal, "metal1")
            margin = snap_down((contact - cut["size"].nm) // 2, grid) - cut["above_enclosure"].nm
            metal1_top = max((box.y1 for box in self.metal1.values()), default=top)
            lowest.append(metal1_top + tech.METALS["metal1"]["space"].nm - margin)
        if "npc" in tech.LAYERS:
            lowest.append(self.rows[-1] + contact + rule["npc_diff_contact_space"] + rule["npc_enclosure"])
        row_y = snap_up(max(lowest), grid)

        real_gates = [gate for index, gate in enumerate(self.gates) if self.real(index)]
        self.shift = snap_down((self.length - contact) // 2, grid)
        contacts = [Box(gate + self.shift, row_y, gate + self.shift + contact, row_y + contact)
                    for gate in real_gates]
        for box in contacts:
            self.drawing.rect("contact", box)

        # poly strap: the larger enclosure goes across the strap
        self.across = rule["poly_contact_enclosure_end"]
        self.along = rule["poly_contact_enclosure"]
        self.strap = Box(min(real_gates[0], contacts[0].x0 - self.along), row_y - self.across,
                         max(real_gates[-1] + self.length, contacts[-1].x1 + self.along),
                         row_y + contact + self.across)
        self.drawing.rect("poly", self.strap)
        self.bottom_end = -rule["poly_endcap"]
        self.top_end = self.width + rule["poly_endcap"]
        check_poly_clearance(tech, self.gates, self.length, self.strap, (self.bottom_end, self.top_end), self.real)

        row = Box(contacts[0].x0 - self.metal_end, row_y - self.metal_side,
                  contacts[-1].x1 + self.metal_end, row_y + contact + self.metal_side)
        row = self.drawing.rect(self.contact_metal, grow_to_area(row, self.metal_area, grid, along_x=True))
        if self.contact_metal != "metal1":
            self.layout.gate_row = self.drawing.rect("metal1", lift_to_metal1(self.drawing, row, along_x=True))
        else:
            self.layout.gate_row = row
        if "npc" in tech.LAYERS:
            self.drawing.rect("npc", contacts[0].union(contacts[-1]).grow(rule["npc_enclosure"]))

    # GATES

    def gate_lines(self):
        for index, gate in enumerate(self.gates):
            if self.real(index):
                self.drawing.rect("poly", Box(gate, self.bottom_end, gate + self.length, self.strap.y1))

    # DUMMY TIES

    def dummy_ties(self):
        # A dummy's gate and outer diffusion go to the body through a contact row
        # below the device, never to the source, so LVS keeps the dummy.
        if not self.dummies:
            return
        tech = self.tech
        grid = self.grid
        contact = self.contact
        bottom = min(box.y0 for box in self.strips)
        row_top = min(self.outline.y0 - self.contact_to_diff, bottom - self.metal_space - self.metal_side)
        row_y = snap_down(row_top - contact, grid)
        sides = [range(0, self.dummies), range(self.dummies + self.fingers, self.count)]
        for side in sides:
            contacts = [Box(self.gates[i] + self.shift, row_y, self.gates[i] + self.shift + contact, row_y + contact)
                        for i in side]
            for box in contacts:
                self.drawing.rect("contact", box)
            pad = Box(min(self.gates[side[0]], contacts[0].x0 - self.along), row_y - self.across,
                      max(self.gates[side[-1]] + self.length, contacts[-1].x1 + self.along),
                      row_y + contact + self.across)
            self.drawing.rect("poly", pad)
            check_poly_clearance(tech, self.gates, self.length, pad, (self.bottom_end, self.strap.y1),
                                 lambda i, side=side: i in side)
            if "npc" in tech.LAYERS:
                self.drawing.rect("npc", contacts[0].union(contacts[-1]).grow(self.rule["npc_enclosure"]))
            for i in side:
                self.drawing.rect("poly", Box(self.gates[i], pad.y0, self.gates[i] + self.length, self.top_end))

            left_side = side[0] == 0
            outer = [self.strips[region] for region in range(self.count + 1) if self.nets[region] == "b"
                     and (region <= side[-1] if left_side else region > side[0])]
            left = min([box.x0 for box in outer] + [contacts[0].x0 - self.metal_end])
            right = max([box.x1 for box in outer] + [contacts[-1].x1 + self.metal_end])
            tie = Box(left, row_y - self.metal_side, right, row_y + contact + self.metal_side)
            tie = grow_to_area(tie, self.metal_area, grid, True)
            self.layout.body_rows.append(self.drawing.rect(self.contact_metal, tie))
            for box in outer:
                self.strips[self.strips.index(box)] = Box(box.x0, tie.y0, box.x1, box.y1)

    # SOURCE AND DRAIN METAL

    def source_drain_metal(self):
        for strip in self.strips:
            self.drawing.rect(self.contact_metal, strip)
        if self.contact_metal != "metal1":
            for box in self.metal1.values():
                self.drawing.rect("metal1", box)
        for index, net in enumerate(self.nets):
            if net != "b":
                self.layout.strips.setdefault(net, []).append(self.metal1[index])

    # SOURCE AND DRAIN STRAPS

    def straps(self):
        """Source and drain joined on metal2 across the fingers, drain above source."""
        if self.fingers == 1:
            for net in ("d", "s"):
                self.drawing.port(net, "metal1", self.layout.strips[net][0])
            return
        tech = self.tech
        grid = self.grid
        via = self.via
        size = via["size"].nm
        below_end = via["below_enclosure_end"].nm
        above = via["above_enclosure"].nm
        above_end = via["above_enclosure_end"].nm
        metal2 = tech.METALS["metal2"]
        strips = self.layout.strips
        rows = {"d": min(box.y1 for box in strips["d"]) - below_end - size,
                "s": max(box.y0 for box in strips["s"]) + below_end}
        gap = (rows["d"] - above) - (rows["s"] + size + above)
        if gap < metal2["space"].nm:
            raise RuleError(f"source and drain straps {gap} nm apart, under {metal2['space'].name}")
        for net, y in rows.items():
            cuts = []
            for strip in strips[net]:
                x = strip.x0 + snap_down((strip.width - size) // 2, grid)
                cuts.append(self.drawing.rect(via["name"], Box(x, y, x + size, y + size)))
            strap = Box(cuts[0].x0 - above_end, y - above, cuts[-1].x1 + above_end, y + size + above)
            strap = self.drawing.rect("metal2", grow_to_area(strap, metal2["area"].nm, grid, True))
            self.drawing.port(net, "metal2", strap)

    # IMPLANTS AND WELL

    def implants(self):
        rule = self.rule
        grid = self.grid
        if self.kind == "nmos" and self.tech.N_IMPLANT:
            implant = self.outline.grow(rule["n_implant_enclosure"])
            self.drawing.rect("n_implant", widen(implant, rule["implant_width"], grid))
        if self.kind == "pmos":
            implant = self.outline.grow(rule["p_implant_enclosure"]).union(
                self.layout.channel.grow(0, rule["p_implant_gate_enclosure"]))
            self.drawing.rect("p_implant", widen(implant, rule["implant_width"], grid))
            well = self.outline.grow(rule["nwell_pdiff_enclosure"])
            self.drawing.rect("nwell", widen(well, rule["nwell_width"], grid))


def mos(tech, name, kind, width, length, fingers=1, dummies=0, gate_side="top"):
    check_parameters(tech, kind, width, length, fingers, dummies, gate_side)
    row = _Row(tech, name, kind, width, length, fingers, dummies)
    row.pitch()
    row.diffusion()
    row.source_drain()
    row.strap_landings()
    row.gate_row()
    row.gate_lines()
    row.dummy_ties()
    row.source_drain_metal()
    row.straps()
    row.drawing.port("g", "metal1", row.layout.gate_row)
    row.implants()

    # drawn with the gate row on top, then flipped when asked
    layout = row.layout
    if gate_side == "bottom":
        row.drawing.mirror_y()
        layout.body_rows = [box.mirror_y() for box in layout.body_rows]
        layout.gate_row = layout.gate_row.mirror_y()
        layout.channel = layout.channel.mirror_y()
        layout.strips = {net: [box.mirror_y() for box in boxes] for net, boxes in layout.strips.items()}
    return layout
