import re
from dataclasses import dataclass, field

from tiles import netlist
from tiles.primitives import current as rating
from tiles.primitives import guard_ring
from tiles.primitives.draw import Box, Drawing, Port, check_grid, cut_positions, snap_up
from tiles.primitives.mos import MosLayout, metal_space, row
from tiles.primitives.via_stack import cut_between
from tiles.tech import RuleError

# implants and wells of stacked rows are drawn as one box over them all
MERGED = ("n_implant", "p_implant", "nwell")

MAX_RATIO = 20
# a riser wider than this many via2 columns means its straps can't hold the cuts
MAX_RISER_COLUMNS = 100


@dataclass
class MatchedLayout:
    drawing: Drawing
    rows: list = field(default_factory=list)       # MosLayout of each row
    offsets: list = field(default_factory=list)    # y shift of each row
    ring: Box = None                               # outer edge of the guard ring


# SPACING

def layer_space(tech, layer):
    """Space between unrelated shapes of one layer, the wide-line space where the layer has one."""
    if layer in tech.METALS:
        metal = tech.METALS[layer]
        return max(metal["space"].nm, metal["wide_space"].nm if "wide_space" in metal else 0)
    for cut in tech.CUTS:
        if cut["name"] == layer:
            return cut["space"].nm
    names = {"diff": "diff_space", "tap": "diff_space", "poly": "poly_space", "contact": "contact_space",
             "npc": "npc_space"}
    if layer not in names:
        raise RuleError(f"no space rule known for layer {layer} in {tech.KIT}")
    return tech.RULES[names[layer]].nm


def stack_shift(tech, lower, upper, extra=None):
    """Least upward shift of upper that keeps every layer's space to lower."""
    extra = extra or {}
    shift = None
    for layer, boxes in upper.shapes.items():
        if layer in MERGED or layer not in lower.shapes:
            continue
        top = max(box.y1 for box in lower.shapes[layer])
        bottom = min(box.y0 for box in boxes)
        need = top + layer_space(tech, layer) + extra.get(layer, 0) - bottom
        shift = need if shift is None else max(shift, need)
    return snap_up(shift, tech.GRID.nm)


def merge_implants(drawing):
    for layer in MERGED:
        boxes = drawing.shapes.get(layer)
        if boxes:
            drawing.shapes[layer] = [drawing.bbox([layer])]


# VIA2 ONTO A STRAP

def via2_need(tech):
    via = cut_between(tech, "metal2", "metal3")
    return via["size"].nm + 2 * via["below_enclosure"].nm


def pad_strap(drawing, strap, x0, x1):
    """Metal2 under a via2 site, grown away from the nearer neighbour where the strap is too thin."""
    tech = drawing.tech
    grid = tech.GRID.nm
    need = snap_up(via2_need(tech), grid)
    if strap.height >= need:
        return strap
    # the pad reaches the end cover past the cuts along the strap as well
    end = cut_between(tech, "metal2", "metal3")["below_enclosure_end"].nm
    x0, x1 = x0 - end, x1 + end
    reach = layer_space(tech, "metal2")
    others = [box for box in drawing.shapes["metal2"] if box != strap and box.x1 > x0 - reach and box.x0 < x1 + reach]
    for pad in (Box(x0, strap.y0, x1, strap.y0 + need), Box(x0, strap.y1 - need, x1, strap.y1)):
        if all(box.y0 >= pad.y1 + metal_space(tech, "metal2", pad.height, box.height)
               or box.y1 <= pad.y0 - metal_space(tech, "metal2", pad.height, box.height)
               or (box.y0 <= strap.y0 and box.y1 >= strap.y1) for box in others):
            return drawing.rect("metal2", pad)
    raise RuleError(f"metal2 strap at y {strap.y0} nm has no room for a via2 pad on either side")


def riser_width(tech, amps):
    via = cut_between(tech, "metal2", "metal3")
    least = via["size"].nm + 2 * via["above_enclosure"].nm
    least = max(least, tech.METALS["metal3"]["width"].nm)
    return snap_up(rating.width_needed(tech, "metal3", amps, least), tech.GRID.nm)


def riser_fit(tech, width, straps, amps_each):
    """Least riser width from width up whose via2 columns, on every strap's rows, hold the cuts for amps_each."""
    grid = tech.GRID.nm
    via = cut_between(tech, "metal2", "metal3")
    size = via["size"].nm
    space = via["space"].nm
    needed = rating.cuts_needed(tech, via["name"], amps_each)
    rows = min(len(cut_positions(pad.y0, pad.y1, size, space, via["below_enclosure"].nm, grid))
               for pad in (pad_strap(Drawing(tech, "trial", {"metal2": [strap]}), strap, 0, width)
                           for strap in straps))
    widest = MAX_RISER_COLUMNS * (size + space)
    while len(cut_positions(0, width, size, space, via["above_enclosure"].nm, grid)) * rows < needed:
        width += grid
        if width > widest:
            raise RuleError(f"riser would pass {widest / 1000:g} um to hold {needed} via2 cuts for "
                            f"{amps_each:.3g} mA at {rating.cut_rating(tech, via['name']):.3g} mA a cut "
                            f"({tech.CURRENT['source']}); the strap it lands on is too short for its current")
    return width


def riser(drawing, net, x0, width, straps, amps_each):
    """A metal3 line over the given metal2 straps of one net, with via2 arrays sized for the current.

    The width must already be the one riser_fit gives, because the neighbours and
    the strap ends are placed from it."""
    tech = drawing.tech
    grid = tech.GRID.nm
    via = cut_between(tech, "metal2", "metal3")
    size = via["size"].nm
    space = via["space"].nm
    if riser_fit(tech, width, straps, amps_each) != width:
        raise RuleError(f"riser of {net} {width / 1000:g} um wide holds too few via2 cuts for "
                        f"{amps_each:.3g} mA; size it with riser_fit first")
    columns = cut_positions(x0, x0 + width, size, space, via["above_enclosure"].nm, grid)
    cuts = []
    for strap in straps:
        pad = pad_strap(drawing, strap, x0, x0 + width)
        metal = pad.union(strap)
        for y in cut_positions(metal.y0, metal.y1, size, space, via["below_enclosure"].nm, grid):
            for x in columns:
                cuts.append(drawing.rect(via["name"], Box(x, y, x + size, y + size)))
    end = via["above_enclosure_end"].nm
    line = Box(x0, min(box.y0 for box in cuts) - end, x0 + width, max(box.y1 for box in cuts) + end)
    area = tech.METALS["metal3"]["area"].nm
    while line.width * line.height < area:
        line = Box(line.x0, line.y0 - grid, line.x1, line.y1 + grid)
    drawing.rect("metal3", line)
    drawing.port(net, "metal3", line)
    return line


def extend_straps(drawing, x0, x1):
    """Every metal2 port strap runs from x0 to x1."""
    metal2 = drawing.shapes["metal2"]
    for index, port in enumerate(drawing.ports):
        if port.layer != "metal2":
            continue
        long = Box(min(x0, port.box.x0), port.box.y0, max(x1, port.box.x1), port.box.y1)
        metal2[metal2.index(port.box)] = long
        drawing.ports[index] = Port(port.name, port.layer, long)


def check_unit(tech, kind, width, length, fingers, dummies):
    if kind not in ("nmos", "pmos"):
        raise RuleError(f"device type '{kind}' is neither nmos nor pmos")
    for value, what in ((width, "finger width"), (length, "gate length")):
        if not isinstance(value, int):
            raise RuleError(f"{what} {value!r} is not a whole number of nanometres")
        check_grid(value, tech.GRID.nm, what)
    if not isinstance(dummies, int) or dummies < 1:
        raise RuleError(f"a matched row needs a dummy at each end, {dummies!r} given")


# DIFFERENTIAL PAIR

def pair_patterns(fingers, rows):
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise RuleError(f"{fingers!r} fingers a device a row; a common-centroid row needs an even count of "
                        f"2 or more (ABBA)")
    if not isinstance(rows, int) or rows < 2 or rows % 2:
        raise RuleError(f"{rows!r} rows; the pair needs an even count of 2 or more (ABBA over BAAB)")
    half = fingers // 2
    first = "A" * half + "B" * fingers + "A" * half
    second = "B" * half + "A" * fingers + "B" * half
    return [first if index % 2 == 0 else second for index in range(rows)]


def diff_pair(tech, name, kind, width, length, fingers=2, rows=2, dummies=1, current=None):
    """Two devices in common centroid, ABBA over BAAB, with a closed guard ring.

    fingers counts each device's fingers in one row, current each device's mA."""
    check_unit(tech, kind, width, length, fingers, dummies)
    patterns = pair_patterns(fingers, rows)
    amps = 0.0 if current is None else current
    if not isinstance(amps, (int, float)) or amps < 0:
        raise RuleError(f"current {current!r} is not a number of mA at or above 0")
    share = amps / rows

    # each row's gate bars swap ends against the row below it (R14)
    drawn = []
    for index, pattern in enumerate(patterns):
        ends = {"ga": "top", "gb": "bottom"} if index % 2 == 0 else {"ga": "bottom", "gb": "top"}
        drawn.append(row(tech, f"{name}_row{index}", kind, width, length, pattern, dummies, gate_ends=ends,
                         current={"A": share, "B": share}))

    # two facing straps that via2 pads may thicken keep that much more metal2 space
    thin = min(box.height for layout in drawn for boxes in layout.straps.values() for box in boxes)
    extra = {"metal2": 2 * max(0, snap_up(via2_need(tech), tech.GRID.nm) - thin)}
    drawing = Drawing(tech, name)
    result = MatchedLayout(drawing)
    below = None
    for layout in drawn:
        y = 0 if below is None else stack_shift(tech, below, layout.drawing, extra)
        drawing.place(layout.drawing, 0, y)
        result.rows.append(layout)
        result.offsets.append(y)
        below = Drawing(tech, "below", {layer: [box.shift(0, y) for box in boxes]
                                        for layer, boxes in layout.drawing.shapes.items()})
    _ring_and_risers(tech, result, kind, amps)
    return result


def _ring_and_risers(tech, result, kind, amps):
    drawing = result.drawing
    merge_implants(drawing)
    tie = "p" if kind == "nmos" else "n"

    shape = MosLayout(drawing)
    channels = [layout.channel.shift(0, dy) for layout, dy in zip(result.rows, result.offsets)]
    shape.channel = channels[0]
    for box in channels[1:]:
        shape.channel = shape.channel.union(box)
    inner = guard_ring.clearance(tech, shape, tie)
    guard_ring.check_tie_reach(tech, tie, drawing.bbox(["diff"]), inner, "ring")
    outer, strips = guard_ring.guard_ring(drawing, tie, inner)
    result.ring = outer

    # dummy ties run sideways to the ring on the contact metal
    contact_metal = tech.CONTACT_METAL["layer"]
    middle = (inner.x0 + inner.x1) // 2
    for layout, dy in zip(result.rows, result.offsets):
        for body in layout.body_rows:
            body = body.shift(0, dy)
            if (body.x0 + body.x1) // 2 < middle:
                drawing.rect(contact_metal, Box(strips[2].x0, body.y0, body.x1, body.y1))
            else:
                drawing.rect(contact_metal, Box(body.x0, body.y0, strips[3].x1, body.y1))

    # metal3 risers over the ring join each net's straps, in mirror order on the two sides
    straps = {}
    for port in drawing.ports:
        if port.layer == "metal2":
            straps.setdefault(port.name, []).append(port.box)
    rows = len(result.rows)
    currents = {"da": amps, "db": amps, "s": amps, "ga": 0.0, "gb": 0.0}
    # each row's strap carries its share, and s is split over two risers
    shares = {net: total / rows / (2 if net == "s" else 1) for net, total in currents.items()}
    # A riser is as wide as its cut count needs before anything is placed beside
    # it, so that the strap ends and the neighbouring risers keep their spaces.
    widths = {net: riser_fit(tech, riser_width(tech, total), straps[net], shares[net])
              for net, total in currents.items()}
    sides = {"left": ["s", "ga", "da"], "right": ["s", "gb", "db"]}
    places = []
    x = outer.x0 + tech.RULES["contact_size"].nm
    for net, after in zip(sides["left"], sides["left"][1:] + [None]):
        places.append((net, x - widths[net]))
        if after:
            x -= widths[net] + metal_space(tech, "metal3", widths[net], widths[after])
    x = outer.x1 - tech.RULES["contact_size"].nm
    for net, after in zip(sides["right"], sides["right"][1:] + [None]):
        places.append((net, x))
        if after:
            x += widths[net] + metal_space(tech, "metal3", widths[net], widths[after])
    low = min(x0 for _, x0 in places)
    high = max(x0 + widths[net] for net, x0 in places)
    end = cut_between(tech, "metal2", "metal3")["below_enclosure_end"].nm
    extend_straps(drawing, low - end, high + end)
    straps = {}
    for port in drawing.ports:
        if port.layer == "metal2":
            straps.setdefault(port.name, []).append(port.box)
    drawing.ports = [port for port in drawing.ports if port.layer != "metal2"]
    for net, x0 in places:
        riser(drawing, net, x0, widths[net], straps[net], shares[net])


def pair_schematic(tech, kind, width, length, fingers=2, rows=2, dummies=1):
    lines = []
    for index, pattern in enumerate(pair_patterns(fingers, rows)):
        lines += netlist.row(tech, kind, width, length, pattern, dummies, prefix=f"R{index + 1}M")
    return lines


PAIR_PORTS = ["da", "db", "ga", "gb", "s", "b"]


# CURRENT MIRROR

def mirror_pattern(ratio):
    if not isinstance(ratio, int) or not 1 <= ratio <= MAX_RATIO:
        raise RuleError(f"mirror ratio {ratio!r} is outside 1 to {MAX_RATIO}")
    # each unit is two half-width fingers, the reference in the middle (R15)
    return "A" * ratio + "BB" + "A" * ratio


MIRROR_NETS = {"da": "out", "db": "ref", "g": "ref"}
MIRROR_PORTS = ["ref", "out", "s", "b"]


def mirror(tech, name, kind, width, length, ratio, dummies=1, current=None):
    """One reference unit and ratio output units, each unit two fingers of width / 2, in a guard ring.

    current is the reference unit's mA."""
    pattern = mirror_pattern(ratio)
    if not isinstance(width, int) or width % (2 * tech.GRID.nm):
        raise RuleError(f"unit width {width!r} nm does not split into two fingers on the {tech.GRID.nm} nm grid")
    check_unit(tech, kind, width // 2, length, 2, dummies)
    amps = 0.0 if current is None else current
    if not isinstance(amps, (int, float)) or amps < 0:
        raise RuleError(f"current {current!r} is not a number of mA at or above 0")
    layout = row(tech, name, kind, width // 2, length, pattern, dummies, gates={"A": "g", "B": "g"},
                 current={"A": ratio * amps, "B": amps})

    drawing = guard_ring.with_tie(tech, layout, kind, "ring")
    result = MatchedLayout(drawing, rows=[layout], offsets=[0])

    # the diode joint: a metal3 line from the gate strap down to the reference drain strap
    straps = {port.name: port.box for port in drawing.ports if port.layer == "metal2"}
    centre = (layout.channel.x0 + layout.channel.x1) // 2
    width3 = riser_fit(tech, riser_width(tech, 0.0), [straps["g"], straps["db"]], 0.0)
    x0 = centre - width3 // 2
    x0 -= x0 % tech.GRID.nm
    riser(drawing, "ref", x0, width3, [straps["g"], straps["db"]], 0.0)
    drawing.ports = [Port(MIRROR_NETS.get(port.name, port.name), port.layer, port.box)
                     for port in drawing.ports if port.name != "g"]
    return result


def rename_nets(lines, names):
    renamed = []
    for line in lines:
        words = line.split()
        words[1:5] = [names.get(word, word) for word in words[1:5]]
        renamed.append(" ".join(words))
    return renamed


def mirror_schematic(tech, kind, width, length, ratio, dummies=1):
    lines = netlist.row(tech, kind, width // 2, length, mirror_pattern(ratio), dummies, gates={"A": "g", "B": "g"})
    return rename_nets(lines, MIRROR_NETS)
