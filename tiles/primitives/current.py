import math

from tiles.tech import RuleError, derating

# a current this close over a limit still counts as within it, so that float
# round-off on a value typed at a limit never adds a cut
SLACK = 1e-9


def metal_rating(tech, layer, width):
    """DC current in mA that a line of width nm may carry at the hot corner."""
    table = tech.CURRENT["metal"].get(layer)
    if table is None:
        raise RuleError(f"no current limit for {layer} in {tech.KIT}")
    if width <= 0:
        raise RuleError(f"{layer} line of width {width} nm carries no current")
    start, unit, value = [row for row in table if row[0] <= width][-1]
    rating = value * width / 1000 if unit == "mA/um" else value
    return rating * derating(tech.CURRENT["celsius"])


def cut_rating(tech, name):
    """DC current in mA that one cut may carry at the hot corner."""
    value = tech.CURRENT["cut"].get(name)
    if value is None:
        raise RuleError(f"no current limit for {name} in {tech.KIT}")
    return value * derating(tech.CURRENT["celsius"])


def cuts_needed(tech, name, current):
    if current < 0:
        raise RuleError(f"current {current} mA is negative")
    if name not in tech.CURRENT["cut"]:
        return 1
    return max(1, math.ceil(current / cut_rating(tech, name) - SLACK))


def width_needed(tech, layer, current, minimum):
    """Narrowest line on the grid from minimum up that carries current."""
    if current < 0:
        raise RuleError(f"current {current} mA is negative")
    grid = tech.GRID.nm
    width = minimum
    if current <= 0:
        return width
    while metal_rating(tech, layer, width) < current - SLACK:
        width += grid
        if width > 1_000_000:
            raise RuleError(f"{current} mA needs a {layer} line over 1 mm wide")
    return width


def bound_text(value):
    """A current bound in mA rounded down to three significant digits, so that it still holds as printed."""
    if value <= 0:
        return "0"
    factor = 10 ** (2 - math.floor(math.log10(value)))
    return f"{math.floor(value * factor * (1 + 1e-12)) / factor:g}"


def resistance(tech, layer, length, width):
    """Resistance in ohm of a straight line, sheet resistance x squares."""
    return tech.SHEET[layer] * length / width
