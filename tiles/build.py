"""Writes every specimen's GDS and schematic into build/."""

import argparse
import sys
from pathlib import Path

from tiles import specimens, tech as technology
from tiles.primitives.draw import new_library


def build(kit, out):
    tech = technology.load(kit)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    for specimen in specimens.SPECIMENS:
        name = specimens.cell_name(tech, specimen)
        library = new_library()
        specimens.layout(tech, specimen).to_cell(library)
        library.write_gds(str(out / "gds" / f"{name}.gds"))
        (out / "spice" / f"{name}.spice").write_text(specimens.schematic(tech, specimen))
        print(f"built {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", action="append", help="sky130 or ihp-sg13g2 (default both)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    for kit in args.kit or sorted(technology.KITS):
        build(kit, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
