from tiles.primitives.draw import Box, cut_positions, snap_up
from tiles.tech import RuleError


def metal_levels(tech):
    return [tech.CUTS[0]["below"]] + [cut["above"] for cut in tech.CUTS]


def cut_between(tech, below, above):
    for cut in tech.CUTS:
        if cut["below"] == below and cut["above"] == above:
            return cut
    raise KeyError(f"no cut from {below} to {above} in {tech.KIT}")


def fill_cuts(drawing, cut, box, enclosure):
    """The largest legal array of one cut level inside box, enclosure all round."""
    grid = drawing.tech.GRID.nm
    size = cut["size"].nm
    space = cut["space"].nm
    columns = cut_positions(box.x0, box.x1, size, space, enclosure, grid)
    rows = cut_positions(box.y0, box.y1, size, space, enclosure, grid)
    limit = cut.get("array_count")
    if limit and len(columns) > limit and len(rows) > limit:
        space = cut["array_space"].nm
        columns = cut_positions(box.x0, box.x1, size, space, enclosure, grid)
        rows = cut_positions(box.y0, box.y1, size, space, enclosure, grid)
    for x in columns:
        for y in rows:
            drawing.rect(cut["name"], Box(x, y, x + size, y + size))
    return len(columns), len(rows)


# A stack holds at least this many cuts each way on every level, so one open cut
# never parts the node it carries.
LEAST_CUTS = 2


def stack_minimum(tech, bottom, top, least=LEAST_CUTS):
    """Smallest square box that holds least x least cuts of every level and meets each metal's area."""
    levels = metal_levels(tech)
    side = 0
    for below, above in zip(levels[levels.index(bottom):levels.index(top)],
                            levels[levels.index(bottom) + 1:levels.index(top) + 1]):
        cut = cut_between(tech, below, above)
        enclosure = max(cut["below_enclosure_end"].nm, cut["above_enclosure_end"].nm)
        space = cut["space"].nm
        if cut.get("array_count") and least > cut["array_count"]:
            space = cut["array_space"].nm
        side = max(side, least * cut["size"].nm + (least - 1) * space + 2 * enclosure)
    for level in levels[levels.index(bottom):levels.index(top) + 1]:
        metal = tech.METALS[level]
        side = max(side, metal["width"].nm)
        while side * side < metal["area"].nm:
            side += tech.GRID.nm
    return snap_up(side, tech.GRID.nm)


def via_stack(drawing, bottom, top, box, port=None, least=LEAST_CUTS):
    """Metal on every level from bottom to top over box, joined by full cut arrays."""
    tech = drawing.tech
    if top == tech.MIM_BOTTOM_METAL:
        least = max(least, LEAST_CUTS)
    if not isinstance(least, int) or least < 1:
        raise RuleError(f"least cut count {least!r} is under 1")
    levels = metal_levels(tech)
    for level in (bottom, top):
        if level not in levels:
            raise RuleError(f"{level} is no metal level of {tech.KIT}")
    if levels.index(top) <= levels.index(bottom):
        raise RuleError(f"via stack from {bottom} to {top} goes nowhere")
    if levels.index(top) > levels.index(tech.MIM_BOTTOM_METAL):
        raise RuleError(f"via stack above {tech.MIM_BOTTOM_METAL}, the MIM bottom-plate metal, is not built")
    span = levels[levels.index(bottom):levels.index(top) + 1]

    for level in span:
        metal = tech.METALS[level]
        if min(box.width, box.height) < metal["width"].nm:
            raise RuleError(f"via stack box narrower than {metal['width'].name} "
                            f"({metal['width'].nm / 1000:g} um) on {level}")
        if box.width * box.height < metal["area"].nm:
            raise RuleError(f"via stack box under {metal['area'].name} area on {level}")
        drawing.rect(level, box)

    for below, above in zip(span, span[1:]):
        cut = cut_between(tech, below, above)
        enclosure = max(cut["below_enclosure_end"].nm, cut["above_enclosure_end"].nm)
        columns, rows = fill_cuts(drawing, cut, box, enclosure)
        if min(columns, rows) < least:
            raise RuleError(f"via stack box holds {columns} x {rows} {cut['name']} cuts, under {least} x {least} "
                            f"({cut['size'].name}, {cut['space'].name} plus {cut['below_enclosure_end'].name})")

    if port:
        drawing.port(port, top, box)
    return box
