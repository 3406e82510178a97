import math

from tiles import netlist
from tiles.primitives import current as rating
from tiles.primitives.draw import Box, Drawing, Port, snap_down, snap_up
from tiles.primitives import guard_ring
from tiles.primitives.mos import (MosLayout, _Row, check_parameters, grow_to_area, lift_to_metal1, metal_space,
                                  parse_pattern, region_nets, row)
from tiles.primitives.pair import merge_implants, stack_shift
from tiles.tech import HOT_CORNER, RuleError

FORMS = ("stacked", "contacted", "two_row")
TIES = ("ring", "row")
REQUIRED = ("kind", "form", "width", "length", "fingers", "tie")

# In one strip the lower device is letter A and the upper is B. The row's own
# names then read da = s, db = d and s = mid.
GATES = {"A": "g1", "B": "g2"}
STRIP_NETS = {"da": "s", "db": "d", "s": "mid"}

# The two-row form's lower row has its gate bar below and its sources facing up,
# the upper row the reverse, so both mid straps face each other across the gap.
LOWER_NETS = {"s": "mid", "d": "s", "g": "g1"}
UPPER_NETS = {"s": "mid", "d": "d", "g": "g2"}


def _specimen(name, kind, form, width, length, fingers, dummies, tie, upper_width=None, upper_length=None,
              current=None, upper_current=None):
    return {"primitive": "cascode", "name": f"cascode_{name}", "kind": kind, "form": form, "width": width,
            "length": length, "upper_width": upper_width, "upper_length": upper_length, "fingers": fingers,
            "dummies": dummies, "tie": tie, "current": current, "upper_current": upper_current}


# Sizes in nm, 0 for the kit minimum. Fingers count cascode fingers, each one
# lower and one upper gate. Currents in mA, the lower device's (through s and
# mid) and the upper one's (through d), which defaults to the lower one's.
SPECIMENS = [
    # smallest legal, then the stacked form at an odd size and on PMOS
    _specimen("stacked_min", "nmos", "stacked", 0, 0, 1, 0, "row"),
    _specimen("stacked_odd", "nmos", "stacked", 735, 355, 5, 2, "row"),
    _specimen("stacked_pmos", "pmos", "stacked", 2000, 500, 4, 1, "ring"),

    # contacted middle at minimum length (R18)
    _specimen("contacted_lmin_f1", "nmos", "contacted", 1000, 0, 1, 0, "row"),
    _specimen("contacted_lmin_f4", "nmos", "contacted", 1000, 0, 4, 1, "ring"),
    _specimen("contacted_pmos_lmin_f4", "pmos", "contacted", 2000, 0, 4, 1, "row"),
    _specimen("contacted_odd", "pmos", "contacted", 1115, 185, 3, 1, "ring"),
    _specimen("contacted_large", "nmos", "contacted", 5000, 1000, 8, 2, "ring"),

    # unequal devices in two rows (R16), the OTA's M6 under M2 in shape
    _specimen("two_row_nmos", "nmos", "two_row", 2000, 1000, 2, 1, "ring", upper_width=1000, upper_length=250),
    _specimen("two_row_pmos", "pmos", "two_row", 3000, 500, 3, 0, "ring", upper_width=1500),

    # a refusal of the random draw with seed 2512 on SG13G2: the short lower row's
    # mid strap ended before the long upper row's first mid column
    _specimen("two_row_unlike_pitch", "nmos", "two_row", 0, 0, 5, 2, "ring", upper_width=0, upper_length=2825,
              upper_current=0.154),

    # OTA folded-branch sizes and currents, M6 under M2 and M7 under M3
    _specimen("contacted_ota_nmos", "nmos", "contacted", 2000, 1000, 4, 1, "ring", current=0.2, upper_current=0.1),
    _specimen("two_row_ota_nmos", "nmos", "two_row", 2000, 1000, 4, 1, "ring", upper_width=1000, upper_length=250,
              current=0.2, upper_current=0.1),
    _specimen("contacted_ota_pmos", "pmos", "contacted", 5000, 500, 4, 1, "ring", current=0.1),
    _specimen("two_row_ota_pmos", "pmos", "two_row", 5000, 1000, 4, 1, "ring", upper_width=2500, upper_length=500,
              current=0.1),
]


# PARAMETERS

def parameters(tech, specimen):
    """Checked sizes: kind, form, (lower, upper) widths and lengths, fingers, dummies, tie."""
    missing = [key for key in REQUIRED if key not in specimen]
    if missing:
        raise RuleError(f"cascode {specimen.get('name', '')!r} gives no {', '.join(missing)}")
    form = specimen["form"]
    if form not in FORMS:
        raise RuleError(f"cascode form {form!r} is none of {', '.join(FORMS)}")
    kind = specimen["kind"]
    if kind not in ("nmos", "pmos"):
        raise RuleError(f"device type {kind!r} is neither nmos nor pmos")
    fingers = specimen["fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise RuleError(f"cascode finger count {fingers!r} is not a whole number of 1 or more")
    dummies = specimen.get("dummies", 0)
    tie = specimen["tie"]
    if tie not in TIES:
        raise RuleError(f"body tie {tie!r} is neither a ring nor a row")

    # 0 stands for the kit minimum, and an upper size left out for the lower one
    least_width = tech.RULES["gate_width"].nm
    least_length = tech.RULES["gate_length"].nm
    width = specimen["width"] or least_width
    length = specimen["length"] or least_length
    upper_width = specimen.get("upper_width")
    upper_length = specimen.get("upper_length")
    upper_width = width if upper_width is None else upper_width or least_width
    upper_length = length if upper_length is None else upper_length or least_length
    for each_width, each_length in ((width, length), (upper_width, upper_length)):
        check_parameters(tech, kind, each_width, each_length, fingers, dummies)

    if form != "two_row" and (width, length) != (upper_width, upper_length):
        raise RuleError(f"the {form} cascode draws both gates in one strip, so the lower device "
                        f"({width / 1000:g}/{length / 1000:g} um) and the upper one "
                        f"({upper_width / 1000:g}/{upper_length / 1000:g} um) must be equal; "
                        f"use the two_row form for unequal devices (R16)")
    if form == "two_row" and tie != "ring":
        raise RuleError("the two_row cascode needs a ring, because a tap row reaches only one row's dummies")
    return kind, form, (width, upper_width), (length, upper_length), fingers, dummies, tie


def currents(specimen):
    """Lower and upper device currents in mA, the upper one the lower's unless given."""
    values = []
    for key in ("current", "upper_current"):
        value = specimen.get(key)
        if value is None:
            value = values[0] if values else 0.0
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise RuleError(f"cascode {key} {value!r} is not a number of mA at or above 0")
        values.append(float(value))
    return tuple(values)


def strip_pattern(fingers):
    """Lower and upper gates in mirrored pairs, s g1 mid g2 d g2 mid g1 s."""
    return "".join("AB" if finger % 2 == 0 else "BA" for finger in range(fingers))


def ports(specimen):
    if specimen.get("form") == "stacked":
        return ["d", "g1", "g2", "s", "b"]
    return ["d", "g1", "g2", "s", "b", "mid"]


# STACKED ROW

class _StackedRow(_Row):
    """A row of g1 and g2 gates whose shared diffusion between them carries no contact."""

    def pitch(self):
        super().pitch()
        nets, _ = region_nets(self.pattern, self.dummies)
        self.hidden = {region for region, net in enumerate(nets) if net == "s"}

        # the middle diffusion needs only the poly space
        between = self.contact + 2 * self.offset
        end = self.gates[0]
        x = end
        self.gates = []
        for index in range(self.count):
            self.gates.append(x)
            x += self.length + (self.rule["poly_space"] if index + 1 in self.hidden else between)
        self.diff_right = self.gates[-1] + self.length + end

    def diffusion(self):
        if not self.narrow:
            super().diffusion()
            return

        # contact pads only on the regions that hold contacts
        rule = self.rule
        end_enclosure = rule["diff_contact_enclosure_end"]
        space = rule["poly_diff_space"]
        self.drawing.rect("diff", Box(0, 0, self.diff_right, self.width))
        pad_y = snap_down((self.width - self.contact_height) // 2, self.grid)
        edges = [0] + [gate + self.length + space for gate in self.gates]
        ends = [gate - space for gate in self.gates] + [self.diff_right]
        for region, (left, right) in enumerate(zip(edges, ends)):
            if region not in self.hidden:
                self.drawing.rect("diff", Box(left, pad_y, right, pad_y + self.contact_height))
        self.outline = Box(0, min(0, pad_y), self.diff_right, max(self.width, pad_y + self.contact_height))
        self.rows = [pad_y + end_enclosure]
        self.layout.channel = Box(self.gates[0], 0, self.gates[-1] + self.length, self.width)

    def source_drain(self):
        contact = self.contact
        lifted = self.contact_metal != "metal1"
        self.columns = [self.gates[0] - self.offset - contact]
        self.columns += [gate + self.length + self.offset for gate in self.gates]
        self.nets, self.owners = region_nets(self.pattern, self.dummies)
        self.region_current = self.region_currents()
        for index in self.hidden:
            self.region_current[index] = {}
        self.strips = []
        self.metal1 = {}
        for index, x in enumerate(self.columns):
            if index in self.hidden:
                self.strips.append(None)
                continue
            for y in self.rows:
                self.drawing.rect("contact", Box(x, y, x + contact, y + contact))
            strip = Box(x - self.metal_side, self.rows[0] - self.metal_end,
                        x + contact + self.metal_side, self.rows[-1] + contact + self.metal_end)
            strip = grow_to_area(strip, self.metal_area, self.grid, along_x=False)
            self.strips.append(strip)
            if self.nets[index] == "b" and lifted:
                continue
            self.metal1[index] = lift_to_metal1(self.drawing, strip, along_x=False) if lifted else strip

        # The row's later steps walk every region's strip, so a middle region
        # borrows its left neighbour's, which adds no shape and no space.
        for index in self.hidden:
            self.strips[index] = self.strips[index - 1]
        self.check_column_cuts()

    def plan_straps(self):
        """Both straps from the top of the columns down, one track each, sized for its device's current."""
        tech = self.tech
        grid = self.grid
        lowest = self.least_strap()
        self.tracks = {"d": [], "s": []}
        for letter in self.pattern.devices:
            net = self.pattern.drains[letter]
            regions = [index for index in self.strapped if self.nets[index] == net]
            shares = [self.region_current[index].get(letter, 0.0) for index in regions]
            height = self.strap_height(self.currents[letter], regions, shares, lowest)
            self.tracks["d"].append({"net": net, "letter": letter, "regions": regions, "height": height})
        tracks = self.tracks["d"]
        spaces = [metal_space(tech, "metal2", first["height"], second["height"])
                  for first, second in zip(tracks, tracks[1:])]
        needed = sum(track["height"] for track in tracks) + sum(spaces)

        top = min(self.metal1[index].y1 for index in self.strapped)
        bottom = min(self.metal1[index].y0 for index in self.strapped)
        top += snap_up(max(0, needed - (top - max(self.metal1[index].y0 for index in self.strapped))), grid)
        for index in self.strapped:
            box = self.metal1[index]
            self.metal1[index] = Box(box.x0, box.y0, box.x1, top)
            if self.contact_metal == "metal1":
                self.strips[index] = self.metal1[index]

        y = top
        for index, track in enumerate(tracks):
            track["y"] = (y - track["height"], y)
            if index < len(spaces):
                y -= track["height"] + spaces[index]
        self.top = top
        self.bottom = bottom
        self.straps_top = top
        self.straps_bottom = bottom

    def source_drain_metal(self):
        for index, strip in enumerate(self.strips):
            if index not in self.hidden:
                self.drawing.rect(self.contact_metal, strip)
        if self.contact_metal != "metal1":
            for box in self.metal1.values():
                self.drawing.rect("metal1", box)
        for index, net in enumerate(self.nets):
            if net != "b" and index not in self.hidden:
                self.layout.strips.setdefault(net, []).append(self.metal1[index])


def stacked_row(tech, name, kind, width, length, fingers, dummies, amps=(0.0, 0.0)):
    pattern = parse_pattern(strip_pattern(fingers), GATES)
    drawn = _StackedRow(tech, name, kind, width, length, pattern, dummies, False, dict(zip("AB", amps)))
    steps = (drawn.pitch, drawn.diffusion, drawn.source_drain, drawn.strap_landings, drawn.plan_straps,
             drawn.gate_bars, drawn.dummy_ties, drawn.gate_lines, drawn.source_drain_metal, drawn.draw_straps,
             drawn.implants)
    for step in steps:
        step()
    return drawn.layout


def _rename(drawing, names):
    drawing.ports = [Port(names.get(port.name, port.name), port.layer, port.box) for port in drawing.ports]


# LAYOUT
# Signal ports are labelled on their metal2 straps, which run to both cell
# edges as on a MOS row, and b on the metal1 of the ring or tap row.

def layout(tech, name, specimen):
    kind, form, widths, lengths, fingers, dummies, tie = parameters(tech, specimen)
    amps = currents(specimen)
    if form == "two_row":
        return two_rows(tech, name, kind, widths, lengths, fingers, dummies, amps)
    if form == "stacked":
        strip = stacked_row(tech, name, kind, widths[0], lengths[0], fingers, dummies, amps)
    else:
        # Every column, mid included, lands its own via1 on a metal2 strap, so
        # no riser stands beside the mid column. At minimum length the landings
        # keep the metal1 space without a jog, and row() refuses them where not (R18).
        # The strip has a mid strap for each device, and a parent may join
        # either one, so both carry the larger current.
        strip = row(tech, name, kind, widths[0], lengths[0], strip_pattern(fingers), dummies, gates=GATES,
                    current=dict(zip("AB", amps)), strap_current={"s": max(amps)})
    _rename(strip.drawing, STRIP_NETS)
    return guard_ring.with_tie(tech, strip, kind, tie)


def _strap(drawing, net):
    return next(port.box for port in drawing.ports if port.name == net and port.layer == "metal2")


def bridges(tech, columns, below, above, amps):
    """Left edges and width of the metal2 bridges between the two mid straps.

    The bridges stand over the lower row's mid columns, as narrow as the mid
    current allows. One block across the whole gap would be a wide line on
    SG13G2, which then needs M2.e from the straps beside it."""
    grid = tech.GRID.nm
    metal2 = tech.METALS["metal2"]
    low = max(below.x0, above.x0)
    high = min(below.x1, above.x1)

    # Each bridge carries the whole mid current. How it splits among the bridges
    # depends on where a parent joins the mid port, and in a resistive net no
    # branch carries more than the whole current.
    width = rating.width_needed(tech, "metal2", amps, metal2["width"].nm)
    if width > high - low:
        bound = rating.metal_rating(tech, "metal2", high - low) if high > low else 0.0
        raise RuleError(f"{amps:.3g} mA at the cascode's mid node needs metal2 bridges {width / 1000:g} um wide, "
                        f"and the two mid straps overlap over {max(0, high - low) / 1000:g} um, good for "
                        f"{rating.bound_text(bound)} mA at {HOT_CORNER:g} C ({tech.CURRENT['source']}); "
                        f"draw more fingers")

    # A wider bridge keeps the wide-line space to the next one. The mid straps
    # are at least as wide, so their rows already hold their neighbours that far.
    space = metal_space(tech, "metal2", width)
    starts = [snap_down((column.x0 + column.x1) // 2 - width // 2, grid) for column in columns]
    starts = [x for x in starts if low <= x and x + width <= high] or [low]
    kept = []
    for x in sorted(starts):
        if not kept or x >= kept[-1] + width + space:
            kept.append(x)
    return [(x, width) for x in kept]


def two_rows(tech, name, kind, widths, lengths, fingers, dummies, amps=(0.0, 0.0)):
    """Lower and upper device in rows of their own, joined on metal2 at the mid node."""
    pattern = "A" * fingers
    middle = max(amps)
    lower = row(tech, f"{name}_lower", kind, widths[0], lengths[0], pattern, dummies, gate_ends={"g": "bottom"},
                current=amps[0], strap_current={"s": middle})
    upper = row(tech, f"{name}_upper", kind, widths[1], lengths[1], pattern, dummies, gate_ends={"g": "top"},
                current=amps[1], strap_current={"s": middle})
    _rename(lower.drawing, LOWER_NETS)
    _rename(upper.drawing, UPPER_NETS)

    drawing = Drawing(tech, name)
    shift = stack_shift(tech, lower.drawing, upper.drawing)
    drawing.place(lower.drawing)
    drawing.place(upper.drawing, 0, shift)

    # BRIDGES
    # Both mid straps run to the cell edges in the end, so each is first
    # lengthened to the other's ends, and rows of unlike pitch still overlap.
    mids = sorted((index for index, port in enumerate(drawing.ports) if port.name == "mid" and port.layer == "metal2"),
                  key=lambda index: drawing.ports[index].box.y0)
    left = min(drawing.ports[index].box.x0 for index in mids)
    right = max(drawing.ports[index].box.x1 for index in mids)
    metal2 = drawing.shapes["metal2"]
    for index in mids:
        port = drawing.ports[index]
        long = Box(left, port.box.y0, right, port.box.y1)
        metal2[metal2.index(port.box)] = long
        drawing.ports[index] = Port(port.name, port.layer, long)
    below, above = drawing.ports[mids[0]].box, drawing.ports[mids[-1]].box
    for x, bridge in bridges(tech, lower.strips["s"], below, above, middle):
        drawing.rect("metal2", Box(x, below.y0, x + bridge, above.y1))
    merge_implants(drawing)

    # GUARD RING
    tie = "p" if kind == "nmos" else "n"
    shape = MosLayout(drawing)
    shape.channel = lower.channel.union(upper.channel.shift(0, shift))
    inner = guard_ring.clearance(tech, shape, tie)
    guard_ring.check_tie_reach(tech, tie, drawing.bbox(["diff"]), inner, "ring")
    strips = guard_ring.guard_ring(drawing, tie, inner)[1]

    # dummy ties run sideways to the ring on the contact metal
    contact_metal = tech.CONTACT_METAL["layer"]
    middle = (inner.x0 + inner.x1) // 2
    bodies = lower.body_rows + [body.shift(0, shift) for body in upper.body_rows]
    for body in bodies:
        if (body.x0 + body.x1) // 2 < middle:
            drawing.rect(contact_metal, Box(strips[2].x0, body.y0, body.x1, body.y1))
        else:
            drawing.rect(contact_metal, Box(body.x0, body.y0, strips[3].x1, body.y1))

    guard_ring.to_edges(drawing)
    return drawing


# SCHEMATIC

def schematic(tech, specimen):
    kind, form, widths, lengths, fingers, dummies, _ = parameters(tech, specimen)
    lines = []
    for finger in range(1, fingers + 1):
        mid = f"m{finger}" if form == "stacked" else "mid"
        lines.append(netlist.device(tech, f"M{finger}L", kind, mid, "g1", "s", "b", widths[0], lengths[0]))
        lines.append(netlist.device(tech, f"M{finger}U", kind, "d", "g2", mid, "b", widths[1], lengths[1]))

    # A dummy's gate and outer diffusion are on the body, so the innermost one
    # of each end joins its end net to the body and any further out are shorted.
    if form == "two_row":
        lower_end, upper_end = ("s", "d") if fingers % 2 else ("mid", "mid")
        rows = [(("mid", lower_end), widths[0], lengths[0]), (("mid", upper_end), widths[1], lengths[1])]
    else:
        rows = [(("s", "d" if fingers % 2 else "s"), widths[0], lengths[0])]
    count = 0
    for ends, width, length in rows:
        for net in ends:
            for position in range(dummies):
                count += 1
                lines.append(netlist.device(tech, f"MD{count}", kind, net if position == 0 else "b", "b", "b", "b",
                                            width, length))
    return lines
