import itertools
import re
from dataclasses import dataclass, field

from tiles.primitives import current as rating
from tiles.primitives.draw import Box, Drawing, GridError, check_grid, cut_positions, snap_down, snap_up
from tiles.primitives.via_stack import cut_between
from tiles.tech import HOT_CORNER, RuleError

KINDS = ("nmos", "pmos")
GATE_SIDES = ("top", "bottom")
# Largest finger whose distributed gate resistance, contacted at one end at the
# kit's minimum length, stays under this value (Rsheet x W / (3 L)).
FINGER_GATE_RESISTANCE = 1000.0


@dataclass
class MosLayout:
    drawing: Drawing
    body_rows: list = field(default_factory=list)        # dummy ties on the contact metal
    gate_rows: dict = field(default_factory=dict)        # gate net -> metal1 over its contacts
    channel: Box = None                                  # gate area, for implant spacing
    strips: dict = field(default_factory=dict)           # net -> metal1 columns
    straps: dict = field(default_factory=dict)           # net -> metal2 straps
    strap_resistance: dict = field(default_factory=dict)  # (net, device) -> ohm, end to end
    ports: dict = field(default_factory=dict)            # port -> the device it belongs to
    flipped: bool = False                                # first gate net's bar at the bottom

    @property
    def gate_row(self):
        return next(iter(self.gate_rows.values()))[0]


def max_finger_width(tech):
    length = tech.RULES["gate_length"].nm
    return snap_down(int(FINGER_GATE_RESISTANCE * 3 * length / tech.SHEET["poly"]), 100)


def check_parameters(tech, kind, width, length, count, dummies):
    if kind not in KINDS:
        raise RuleError(f"device type '{kind}' is neither nmos nor pmos")
    if not isinstance(count, int) or count < 1:
        raise RuleError(f"finger count {count!r} is under 1")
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
    widest = max_finger_width(tech)
    if width > widest:
        raise RuleError(f"finger width {width / 1000:g} um is over the {widest / 1000:g} um that one "
                        f"finger may have in {tech.KIT}; draw more fingers")
    minimum = tech.RULES["gate_length"]
    if length < minimum.nm:
        raise RuleError(f"gate length {length / 1000:g} um is under {minimum.name} "
                        f"({minimum.nm / 1000:g} um)")


# FINGER PATTERN

@dataclass
class Pattern:
    letters: str
    devices: list     # letters in order of first use
    runs: list        # (letter, first finger, finger count)
    drains: dict      # letter -> drain port
    gates: dict       # letter -> gate port
    gate_nets: list   # gate ports in order of first use


def parse_pattern(pattern, gates=None):
    """Runs of a finger pattern, with the rules that keep neighbouring devices apart."""
    if not isinstance(pattern, str) or not re.fullmatch(r"[A-Z]+", pattern):
        raise RuleError(f"finger pattern {pattern!r} is not a string of capital letters")
    devices = sorted(set(pattern), key=pattern.index)
    runs = []
    first = 0
    for letter, group in itertools.groupby(pattern):
        count = len(list(group))
        runs.append((letter, first, count))
        first += count

    # an odd run between two others ends on its drain against a neighbour (R15)
    for index, (letter, first, count) in enumerate(runs):
        if 0 < index < len(runs) - 1 and count % 2:
            raise RuleError(f"run of {count} '{letter}' fingers at finger {first} has other devices on both "
                            f"sides and an odd count, so its drain would meet a neighbour's diffusion (R15)")

    single = len(devices) == 1
    drains = {letter: "d" if single else "d" + letter.lower() for letter in devices}
    if gates is None:
        gates = {letter: "g" if single else "g" + letter.lower() for letter in devices}
    if set(gates) != set(devices):
        raise RuleError(f"gate nets given for {sorted(gates)}, pattern has devices {devices}")
    gate_nets = sorted(set(gates.values()), key=lambda net: min(pattern.index(letter) for letter in devices
                                                                if gates[letter] == net))
    if len(gate_nets) > 2:
        raise RuleError(f"pattern {pattern} has {len(gate_nets)} gate nets, and a row holds at most two, "
                        f"one poly bar at each end (R14)")
    return Pattern(pattern, devices, runs, drains, dict(gates), gate_nets)


def region_nets(pattern, dummies):
    """Net of every diffusion region between fingers, dummies included, with drains inside."""
    count = len(pattern.letters) + 2 * dummies
    nets = ["b"] * (count + 1)
    owners = [set() for _ in range(count + 1)]
    for index, (letter, first, run) in enumerate(pattern.runs):
        # the first run of a longer row turns its drain outwards when odd
        flip = index == 0 and len(pattern.runs) > 1 and run % 2
        for step in range(run + 1):
            region = dummies + first + step
            source = (run - step) % 2 == 0 if flip else step % 2 == 0
            nets[region] = "s" if source else pattern.drains[letter]
            owners[region].add(letter)
    return nets, owners


# POLY CLEARANCE

def check_poly_clearance(tech, lines, pad, joined):
    """A bar or pad must keep the poly space to every gate line that it does not join."""
    space = tech.RULES["poly_space"]
    for index, line in enumerate(lines):
        if index in joined or line is None:
            continue
        gap_x = max(pad.x0 - line.x1, line.x0 - pad.x1, 0)
        gap_y = max(pad.y0 - line.y1, line.y0 - pad.y1, 0)
        if gap_x < space.nm and gap_y < space.nm and (gap_x ** 2 + gap_y ** 2) < space.nm ** 2:
            raise RuleError(f"poly bar {gap_x} nm from a gate it does not join, under {space.name}")


# HELPERS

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


def metal_space(tech, layer, *widths):
    """Space to keep beside lines of these widths, the wide-line space where one is wide."""
    metal = tech.METALS[layer]
    if "wide_width" in metal and max(widths) > metal["wide_width"].nm:
        return metal["wide_space"].nm
    return metal["space"].nm


class _Row:
    """One row of fingers with shared diffusion, drawn with the first gate net's bar on top."""

    def __init__(self, tech, name, kind, width, length, pattern, dummies, both_ends, currents, strap_currents=None):
        self.tech = tech
        self.rule = {key: value.nm for key, value in tech.RULES.items()}
        self.grid = tech.GRID.nm
        self.kind = kind
        self.width = width
        self.length = length
        self.pattern = pattern
        self.fingers = len(pattern.letters)
        self.dummies = dummies
        self.both_ends = both_ends
        self.currents = currents
        self.strap_currents = strap_currents or {}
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

    def letter(self, index):
        return self.pattern.letters[index - self.dummies] if self.real(index) else None

    def finger_current(self, index):
        letter = self.letter(index)
        if letter is None:
            return 0.0
        return self.currents[letter] / self.pattern.letters.count(letter)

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
        self.nets, self.owners = region_nets(self.pattern, self.dummies)
        self.region_current = self.region_currents()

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

        self.check_column_cuts()

    def region_currents(self):
        """Current of each region into each device's strap."""
        currents = []
        for region in range(self.count + 1):
            flows = {}
            for index in (region - 1, region):
                letter = self.letter(index) if 0 <= index < self.count else None
                if letter is not None and self.nets[region] != "b":
                    flows[letter] = flows.get(letter, 0.0) + self.finger_current(index)
            currents.append(flows)
        return currents

    def check_column_cuts(self):
        """Every cut on the way from diffusion to metal1 shares the column's current."""
        tech = self.tech
        lifted = self.contact_metal != "metal1"
        for index, flows in enumerate(self.region_current):
            amps = sum(flows.values())
            if not amps:
                continue
            levels = [("contact", len(self.rows))]
            if lifted:
                cut = cut_between(tech, self.contact_metal, "metal1")
                levels.append((cut["name"], len([box for box in self.drawing.shapes[cut["name"]]
                                                  if self.metal1[index].x0 <= box.x0 < self.metal1[index].x1])))
            for name, cuts in levels:
                needed = rating.cuts_needed(tech, name, amps)
                if needed > cuts:
                    bound = cuts * rating.cut_rating(tech, name)
                    raise RuleError(f"{amps:.3g} mA in one column needs {needed} {name} cuts and the finger "
                                    f"holds {cuts}, good for {rating.bound_text(bound)} mA at {HOT_CORNER:g} C "
                                    f"({tech.CURRENT['source']}); draw wider or more fingers")

    # STRAP LANDINGS

    def strap_landings(self):
        """Metal1 columns widened for a via1 and checked for the current they carry."""
        grid = self.grid
        via = self.via
        landing = via["size"].nm + 2 * via["below_enclosure"].nm
        self.strapped = [index for index in self.metal1 if self.nets[index] != "b"]
        for index in self.strapped:
            box = self.metal1[index]
            if box.width < landing:
                grow = snap_up((landing - box.width) // 2, grid)
                self.metal1[index] = Box(box.x0 - grow, box.y0, box.x1 + grow, box.y1)

        # a column carrying more than its metal1 may is widened where the pitch leaves room
        for index in self.strapped:
            amps = sum(self.region_current[index].values())
            box = self.metal1[index]
            need = rating.width_needed(self.tech, "metal1", amps, box.width)
            if need > box.width:
                grow = snap_up((need - box.width + 1) // 2, grid)
                self.metal1[index] = Box(box.x0 - grow, box.y0, box.x1 + grow, box.y1)
        tech = self.tech
        for left, right in zip(self.strapped, self.strapped[1:]):
            left_box, right_box = self.metal1[left], self.metal1[right]
            space = metal_space(tech, "metal1", left_box.width, right_box.width)
            if right_box.x0 - left_box.x1 < space:
                # the widest pair of equal columns that keeps the space bounds the current
                metal1 = tech.METALS["metal1"]
                distance = ((right_box.x0 + right_box.x1) - (left_box.x0 + left_box.x1)) // 2
                room = distance - metal1["space"].nm
                if metal_space(tech, "metal1", room) > metal1["space"].nm:
                    room = max(metal1["wide_width"].nm, distance - metal1["wide_space"].nm)
                room = snap_down(room, grid)
                bound = rating.metal_rating(tech, "metal1", room) if room > 0 else 0.0
                amps = max(sum(self.region_current[left].values()), sum(self.region_current[right].values()))
                raise RuleError(f"metal1 columns {right_box.x0 - left_box.x1} nm apart, under the {space} nm "
                                f"metal1 space, for the {amps:.3g} mA they carry; at this pitch a column holds "
                                f"at most {rating.bound_text(bound)} mA at {HOT_CORNER:g} C "
                                f"({tech.CURRENT['source']}); draw more fingers")

    # STRAPS

    def strap_height(self, amps, regions, shares, lowest):
        """Narrowest strap that carries amps and holds a full via1 array on each column, with rows for its share."""
        tech = self.tech
        grid = self.grid
        via = self.via
        size = via["size"].nm
        height = rating.width_needed(tech, "metal2", amps, lowest)
        rows = max(rating.cuts_needed(tech, via["name"], share) for share in shares)
        per_row = min(len(cut_positions(self.metal1[index].x0, self.metal1[index].x1, size, via["space"].nm,
                                        via["below_enclosure"].nm, grid))
                      for index in regions)
        while len(cut_positions(0, height, size, via["space"].nm, self.via_cover, grid)) * per_row < rows:
            height += grid
        return height

    def least_strap(self):
        """Narrowest metal2 strap that holds a via1 row, with the via cover both straps use."""
        via = self.via
        self.via_cover = max(via["above_enclosure"].nm, via["below_enclosure_end"].nm)
        least = max(self.tech.METALS["metal2"]["width"].nm, via["size"].nm + 2 * self.via_cover)
        return snap_up(least, self.grid)

    def plan_straps(self):
        """Drain straps above the source straps, one for each device, sized for its current."""
        tech = self.tech
        grid = self.grid
        lowest = self.least_strap()

        # the drain straps, then the source straps, the first device's outermost
        self.tracks = {"d": [], "s": []}
        for side, net_of in (("d", lambda letter: self.pattern.drains[letter]), ("s", lambda letter: "s")):
            for letter in self.pattern.devices:
                net = net_of(letter)
                regions = [index for index in self.strapped if self.nets[index] == net and letter in self.owners[index]]
                amps = max(self.currents[letter], self.strap_currents.get(net, 0.0))

                # A strap with a current of its own takes the largest device share
                # of each column, because any of its straps may feed the column.
                if net in self.strap_currents:
                    shares = [max(self.region_current[index].values(), default=0.0) for index in regions]
                else:
                    shares = [self.region_current[index].get(letter, 0.0) for index in regions]
                height = self.strap_height(amps, regions, shares, lowest)
                self.tracks[side].append({"net": net, "letter": letter, "regions": regions, "height": height})

        def span(tracks):
            total = sum(track["height"] for track in tracks)
            for inner, outer in zip(tracks, tracks[1:]):
                total += metal_space(tech, "metal2", inner["height"], outer["height"])
            return total

        # Columns too short for all straps are lengthened, the drains upwards and
        # the sources downwards, so the straps lie beside the channel.
        top = min(self.metal1[index].y1 for index in self.strapped)
        bottom = max(self.metal1[index].y0 for index in self.strapped)
        # the last strap of each side is the one that faces the other side
        middle = metal_space(tech, "metal2", self.tracks["d"][-1]["height"], self.tracks["s"][-1]["height"])
        needed = span(self.tracks["d"]) + span(self.tracks["s"]) + middle
        short = max(0, needed - (top - bottom))
        up = snap_up((short + 1) // 2, grid)
        down = snap_up(short - up, grid) if short > up else 0
        top += up
        bottom -= down
        for index in self.strapped:
            box = self.metal1[index]
            if self.nets[index] == "s":
                self.metal1[index] = Box(box.x0, bottom, box.x1, box.y1)
            else:
                self.metal1[index] = Box(box.x0, box.y0, box.x1, top)
        if self.contact_metal == "metal1":
            for index in self.strapped:
                self.strips[index] = self.metal1[index]

        # drain straps down from the top, source straps up from the bottom
        for side, start, sense in (("d", top, -1), ("s", bottom, 1)):
            tracks = self.tracks[side]
            y = start
            for index, track in enumerate(tracks):
                far = y + sense * track["height"]
                track["y"] = (min(y, far), max(y, far))
                if index + 1 < len(tracks):
                    y = far + sense * metal_space(tech, "metal2", track["height"], tracks[index + 1]["height"])
        self.top = top
        self.bottom = bottom
        self.straps_top = top
        self.straps_bottom = bottom

    def draw_straps(self):
        tech = self.tech
        grid = self.grid
        via = self.via
        size = via["size"].nm
        above_end = via["above_enclosure_end"].nm
        metal2 = tech.METALS["metal2"]
        for side in ("d", "s"):
            for track in self.tracks[side]:
                y0, y1 = track["y"]
                rows = cut_positions(y0, y1, size, via["space"].nm, self.via_cover, grid)
                cuts = []
                for index in track["regions"]:
                    column = self.metal1[index]
                    for x in cut_positions(column.x0, column.x1, size, via["space"].nm,
                                           via["below_enclosure"].nm, grid):
                        for y in rows:
                            cuts.append(self.drawing.rect(via["name"], Box(x, y, x + size, y + size)))
                strap = Box(min(box.x0 for box in cuts) - above_end, y0, max(box.x1 for box in cuts) + above_end, y1)
                strap = self.drawing.rect("metal2", grow_to_area(strap, metal2["area"].nm, grid, True))
                self.drawing.port(track["net"], "metal2", strap)
                self.layout.straps.setdefault(track["net"], []).append(strap)
                self.layout.ports[track["net"]] = track["letter"] if side == "d" else None

                # resistance from the strap's one end to its far via
                first = min(box.x0 for box in cuts)
                last = max(box.x1 for box in cuts)
                self.layout.strap_resistance[(track["net"], track["letter"])] = rating.resistance(
                    tech, "metal2", last - first, strap.height)

    # GATE BARS

    def gate_stack(self, drawing, indices, row_y):
        """Contacts on the given gates at row_y, with the poly bar, metal and a metal2 strap over them."""
        tech = self.tech
        rule = self.rule
        grid = self.grid
        contact = self.contact
        along = rule["poly_contact_enclosure"]
        across = rule["poly_contact_enclosure_end"]
        contacts = []
        for index in indices:
            gate = self.gates[index]
            starts = cut_positions(gate, gate + self.length, contact, rule["contact_space"], along, grid)
            if not starts:
                starts = [gate + snap_down((self.length - contact) // 2, grid)]
            contacts += [Box(x, row_y, x + contact, row_y + contact) for x in starts]
        for box in contacts:
            drawing.rect("contact", box)
        first = min(self.gates[index] for index in indices)
        last = max(self.gates[index] for index in indices) + self.length
        bar = drawing.rect("poly", Box(min(first, contacts[0].x0 - along), row_y - across,
                                       max(last, contacts[-1].x1 + along), row_y + contact + across))
        row = Box(contacts[0].x0 - self.metal_end, row_y - self.metal_side,
                  contacts[-1].x1 + self.metal_end, row_y + contact + self.metal_side)
        row = drawing.rect(self.contact_metal, grow_to_area(row, self.metal_area, grid, along_x=True))
        metal1 = lift_to_metal1(drawing, row, along_x=True) if self.contact_metal != "metal1" else row

        # metal1 tall enough for a row of via1, and the metal2 strap over it
        via = self.via
        size = via["size"].nm
        centre = metal1.y0 + metal1.height // 2
        need = size + 2 * via["below_enclosure"].nm
        if metal1.height < need:
            low = snap_down(centre - need // 2, grid)
            metal1 = Box(metal1.x0, low, metal1.x1, max(metal1.y1, low + snap_up(need, grid)))
        if self.contact_metal != "metal1":
            drawing.rect("metal1", metal1)
        else:
            drawing.shapes[self.contact_metal].remove(row)
            drawing.rect("metal1", metal1)
        y = metal1.y0 + snap_down((metal1.height - size) // 2, grid)
        starts = cut_positions(metal1.x0, metal1.x1, size, via["space"].nm, via["below_enclosure_end"].nm, grid)
        for x in starts:
            drawing.rect(via["name"], Box(x, y, x + size, y + size))
        height = max(tech.METALS["metal2"]["width"].nm, size + 2 * via["above_enclosure"].nm)
        low = y + size // 2 - height // 2
        low = snap_down(low, grid)
        strap = Box(min(metal1.x0, starts[0] - via["above_enclosure_end"].nm), low,
                    max(metal1.x1, starts[-1] + size + via["above_enclosure_end"].nm), low + snap_up(height, grid))
        strap = drawing.rect("metal2", grow_to_area(strap, tech.METALS["metal2"]["area"].nm, grid, True))
        npc = None
        if "npc" in tech.LAYERS:
            npc = drawing.rect("npc", contacts[0].union(contacts[-1]).grow(rule["npc_enclosure"]))
        return {"contacts": contacts, "bar": bar, "row": row, "metal1": metal1, "strap": strap, "npc": npc}

    def place_gate(self, indices, above):
        """Row height of a gate stack that keeps every space to the device, above or below it."""
        trial = self.gate_stack(Drawing(self.tech, "trial"), indices, 0)
        tech = self.tech
        rule = self.rule
        top_strips = max(box.y1 for box in self.strips)
        bottom_strips = min(box.y0 for box in self.strips)
        metal1_space = tech.METALS["metal1"]["space"].nm
        strap_space = metal_space(tech, "metal2", trial["strap"].height,
                                  *[track["height"] for side in self.tracks.values() for track in side])
        contact = self.contact
        # a second gate net's fingers pass this bar, so it keeps their endcap and a poly space
        shared = len(self.pattern.gate_nets) > 1
        clear = rule["poly_endcap"] + rule["poly_space"]
        if above:
            lowest = [self.outline.y1 + self.contact_to_diff,
                      top_strips + self.metal_space - trial["row"].y0,
                      self.top + metal1_space - trial["metal1"].y0,
                      self.straps_top + strap_space - trial["strap"].y0]
            if "npc" in tech.LAYERS:
                lowest.append(self.rows[-1] + contact + rule["npc_diff_contact_space"] + rule["npc_enclosure"])
            if shared:
                lowest.append(self.width + clear - trial["bar"].y0)
            return snap_up(max(lowest), self.grid)
        highest = [self.outline.y0 - self.contact_to_diff - contact,
                   bottom_strips - self.metal_space - trial["row"].y1,
                   self.bottom - metal1_space - trial["metal1"].y1,
                   self.straps_bottom - strap_space - trial["strap"].y1]
        if "npc" in tech.LAYERS:
            highest.append(self.rows[0] - rule["npc_diff_contact_space"] - rule["npc_enclosure"] - contact)
        if shared:
            highest.append(-clear - trial["bar"].y1)
        return snap_down(min(highest), self.grid)

    def gate_bars(self):
        nets = self.pattern.gate_nets
        self.bars = {}
        self.stacks = []
        for position, net in enumerate(nets):
            indices = [index for index in range(self.count)
                       if self.real(index) and self.pattern.gates[self.letter(index)] == net]
            ends = ["top", "bottom"] if self.both_ends else ["top" if position == 0 else "bottom"]
            for end in ends:
                row_y = self.place_gate(indices, end == "top")
                stack = self.gate_stack(self.drawing, indices, row_y)
                stack.update(net=net, end=end, indices=indices)
                self.stacks.append(stack)
                self.layout.gate_rows.setdefault(net, []).append(stack["metal1"])
                if end == "top" or net not in [s["net"] for s in self.stacks[:-1]]:
                    self.drawing.port(net, "metal2", stack["strap"])
                    self.layout.straps.setdefault(net, []).append(stack["strap"])
                    self.layout.ports[net] = None

    # DUMMY TIES

    def dummy_ties(self):
        # A dummy's gate and outer diffusion go to the body through a contact row
        # below everything else, never to the source, so LVS keeps the dummy.
        self.pads = []
        if not self.dummies:
            return
        tech = self.tech
        grid = self.grid
        rule = self.rule
        contact = self.contact
        along = rule["poly_contact_enclosure"]
        across = rule["poly_contact_enclosure_end"]
        shift = snap_down((self.length - contact) // 2, grid)
        inner_strips = [box for index, box in enumerate(self.strips) if self.nets[index] != "b"]
        highest = [self.outline.y0 - self.contact_to_diff - contact,
                   min(box.y0 for box in inner_strips) - self.metal_space - self.metal_side - contact]
        if self.contact_metal == "metal1":
            highest.append(self.bottom - self.metal_space - self.metal_side - contact)
        if "npc" in tech.LAYERS:
            highest.append(self.rows[0] - rule["npc_diff_contact_space"] - rule["npc_enclosure"] - contact)
        for stack in self.stacks:
            if stack["end"] != "bottom":
                continue
            highest.append(stack["bar"].y0 - rule["poly_space"] - across - contact)
            highest.append(stack["row"].y0 - self.metal_space - self.metal_side - contact)
            highest.append(stack["metal1"].y0 - tech.METALS["metal1"]["space"].nm - self.metal_side - contact)
            if stack["npc"] is not None:
                highest.append(stack["npc"].y0 - rule["npc_space"] - rule["npc_enclosure"] - contact)
        row_y = snap_down(min(highest), grid)

        sides = [range(0, self.dummies), range(self.dummies + self.fingers, self.count)]
        for side in sides:
            contacts = [Box(self.gates[i] + shift, row_y, self.gates[i] + shift + contact, row_y + contact)
                        for i in side]
            for box in contacts:
                self.drawing.rect("contact", box)
            pad = Box(min(self.gates[side[0]], contacts[0].x0 - along), row_y - across,
                      max(self.gates[side[-1]] + self.length, contacts[-1].x1 + along),
                      row_y + contact + across)
            self.drawing.rect("poly", pad)
            self.pads.append((pad, set(side)))
            if "npc" in tech.LAYERS:
                self.drawing.rect("npc", contacts[0].union(contacts[-1]).grow(rule["npc_enclosure"]))

            left_side = side[0] == 0
            outer = [region for region in range(self.count + 1) if self.nets[region] == "b"
                     and (region <= side[-1] if left_side else region > side[0])]
            left = min([self.strips[region].x0 for region in outer] + [contacts[0].x0 - self.metal_end])
            right = max([self.strips[region].x1 for region in outer] + [contacts[-1].x1 + self.metal_end])
            tie = Box(left, row_y - self.metal_side, right, row_y + contact + self.metal_side)
            tie = grow_to_area(tie, self.metal_area, grid, True)
            self.layout.body_rows.append(self.drawing.rect(self.contact_metal, tie))
            for region in outer:
                box = self.strips[region]
                self.strips[region] = Box(box.x0, tie.y0, box.x1, box.y1)

    # GATE LINES

    def gate_lines(self):
        """Every gate line, dummies too, reaches from the lowest bar it may touch to the highest."""
        rule = self.rule
        space = rule["poly_space"]
        top_stacks = {stack["net"]: stack for stack in self.stacks if stack["end"] == "top"}
        bottom_stacks = {stack["net"]: stack for stack in self.stacks if stack["end"] == "bottom"}
        highest = max(stack["bar"].y1 for stack in top_stacks.values())
        lowest_pad = min((pad.y0 for pad, _ in self.pads), default=None)
        lines = []
        for index, gate in enumerate(self.gates):
            if self.real(index):
                net = self.pattern.gates[self.letter(index)]
                if net in top_stacks:
                    top = top_stacks[net]["bar"].y1
                else:
                    top = min(stack["bar"].y0 for stack in top_stacks.values()) - space
                others = [stack for name, stack in bottom_stacks.items() if name != net]
                if others:
                    bottom = max(stack["bar"].y1 for stack in others) + space
                elif net in bottom_stacks:
                    bottom = bottom_stacks[net]["bar"].y0
                else:
                    bottom = -rule["poly_endcap"]
                if lowest_pad is not None and not others:
                    bottom = min(bottom, lowest_pad)
            else:
                top = highest
                bottom = lowest_pad
            if bottom > -rule["poly_endcap"] or top < self.width + rule["poly_endcap"]:
                raise RuleError(f"gate line {index} stops short of its endcap ({rule['poly_endcap']} nm)")
            lines.append(Box(gate, bottom, gate + self.length, top))
        for box in lines:
            self.drawing.rect("poly", box)

        for stack in self.stacks:
            check_poly_clearance(self.tech, lines, stack["bar"], set(stack["indices"]))
        for pad, joined in self.pads:
            check_poly_clearance(self.tech, lines, pad, joined)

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


def _currents(pattern, current):
    if current is None:
        current = 0.0
    if isinstance(current, dict):
        if set(current) != set(pattern.devices):
            raise RuleError(f"currents given for {sorted(current)}, pattern has devices {pattern.devices}")
        values = dict(current)
    else:
        values = {letter: current for letter in pattern.devices}
    for letter, value in values.items():
        if not isinstance(value, (int, float)) or value < 0:
            raise RuleError(f"current {value!r} of device {letter} is not a number of mA at or above 0")
    return {letter: float(value) for letter, value in values.items()}


def row(tech, name, kind, width, length, pattern, dummies=0, gates=None, gate_ends=None, both_ends=False,
        current=None, strap_current=None):
    """One row of fingers assigned to devices by a pattern such as 'ABBA', on one diffusion.

    current is in mA, one value for every device or a dict by letter. strap_current
    maps a net ('s', 'd', 'da', ...) to the least current in mA that each of its
    straps must carry. gate_ends maps each gate net to 'top' or 'bottom'."""
    parsed = parse_pattern(pattern, gates)
    check_parameters(tech, kind, width, length, len(pattern), dummies)
    nets = parsed.gate_nets
    if both_ends and len(nets) > 1:
        raise RuleError(f"gates contacted at both ends need one gate net, pattern {pattern} has "
                        f"{len(nets)} (R14)")
    if gate_ends is None:
        gate_ends = {net: side for net, side in zip(nets, GATE_SIDES)}
    if set(gate_ends) != set(nets) or any(side not in GATE_SIDES for side in gate_ends.values()):
        raise RuleError(f"gate ends {gate_ends} do not give top or bottom for each of {nets}")
    if len(set(gate_ends.values())) != len(nets):
        raise RuleError(f"gate nets {nets} both have their bar at the {gate_ends[nets[0]]} (R14)")

    # drawn with the first gate net's bar on top, then flipped when it goes below
    flip = gate_ends[nets[0]] == "bottom"
    floors = {}
    for net, value in (strap_current or {}).items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise RuleError(f"strap current {value!r} of net {net} is not a number of mA at or above 0")
        floors[net] = float(value)
    drawn = _Row(tech, name, kind, width, length, parsed, dummies, both_ends, _currents(parsed, current), floors)
    drawn.pitch()
    drawn.diffusion()
    drawn.source_drain()
    drawn.strap_landings()
    drawn.plan_straps()
    drawn.gate_bars()
    drawn.dummy_ties()
    drawn.gate_lines()
    drawn.source_drain_metal()
    drawn.draw_straps()
    drawn.implants()

    layout = drawn.layout
    layout.flipped = flip
    if flip:
        drawn.drawing.mirror_y()
        layout.body_rows = [box.mirror_y() for box in layout.body_rows]
        layout.gate_rows = {net: [box.mirror_y() for box in boxes] for net, boxes in layout.gate_rows.items()}
        layout.channel = layout.channel.mirror_y()
        layout.strips = {net: [box.mirror_y() for box in boxes] for net, boxes in layout.strips.items()}
        layout.straps = {net: [box.mirror_y() for box in boxes] for net, boxes in layout.straps.items()}
    return layout


def mos(tech, name, kind, width, length, fingers=1, dummies=0, gate_side="top", both_ends=False, current=None):
    """One device of several fingers on one diffusion, ports d g s b."""
    if gate_side not in GATE_SIDES:
        raise RuleError(f"gate contact side '{gate_side}' is neither top nor bottom")
    if not isinstance(fingers, int) or fingers < 1:
        raise RuleError(f"finger count {fingers!r} is under 1")
    return row(tech, name, kind, width, length, "A" * fingers, dummies, gate_ends={"g": gate_side},
               both_ends=both_ends, current=current)
