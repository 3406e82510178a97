import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from tiles.checks.layout import CheckError, read

# the report rounds its figures, so a small difference is allowed
RELATIVE_TOLERANCE = 1e-3
ABSOLUTE_TOLERANCE = 0.01   # um2


@dataclass(frozen=True)
class Comparison:
    cell: str
    gds: float        # um2
    reported: float   # um2

    @property
    def difference(self):
        return self.gds - self.reported

    @property
    def tolerance(self):
        return max(RELATIVE_TOLERANCE * abs(self.reported), ABSOLUTE_TOLERANCE)

    @property
    def passed(self):
        return abs(self.difference) <= self.tolerance

    def describe(self):
        line = f"{self.cell}: GDS box {self.gds:.2f} um2, signoff {self.reported:.2f} um2"
        if self.passed:
            return f"pass {line}"
        return f"FAIL {line}, difference {self.difference:+.4f} um2 (tolerance {self.tolerance:.4f} um2)"


def gds_area(path):
    """Area of the top cell's bounding box in um2."""
    layout = read(path)
    top = layout.top_cell()

    # Cell.bbox() counts the origin of every label, so the box is taken from the shapes alone.
    # A port label placed off the cell would otherwise widen it.
    box = kdb.Box()
    for index in layout.layer_indexes():
        box += kdb.Region(top.begin_shapes_rec(index)).bbox()
    if box.empty():
        raise CheckError(f"{path}: top cell {top.name} holds no shapes")
    return box.width() * box.height() * layout.dbu ** 2


def reported_area(path, cell):
    """The `<cell>.area_um2` figure of a signoff report.json in um2."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such report")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: not JSON ({error})") from None

    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise CheckError(f"{path}: no figures table")
    key = f"{cell}.area_um2"
    if key not in figures:
        raise CheckError(f"{path}: no figure {key}")

    # refuse true and false, which Python reads as integers, and the NaN and Infinity that json accepts
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{path}: figure {key} = {value!r} is not a number")
    return float(value)


def compare(gds, report, cell):
    return Comparison(cell, gds_area(gds), reported_area(report, cell))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bounding box of a GDS against the area in its signoff report")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--report", required=True, type=Path, help="build/signoff/NAME/report.json")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)

    try:
        result = compare(args.gds, args.report, args.cell)
    except CheckError as error:
        print(f"FAIL {args.cell}: could not run: {error}")
        return 1
    print(result.describe())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
