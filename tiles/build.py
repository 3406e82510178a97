import argparse
import fnmatch
import sys
from pathlib import Path

from tiles import specimens, tech as technology
from tiles.primitives.draw import new_library


def chosen(pattern):
    return [specimen for specimen in specimens.ALL if fnmatch.fnmatchcase(specimen["name"], pattern)]


def build(kit, out, pattern="*"):
    tech = technology.load(kit)
    # every cell is drawn before anything is written, so bad input leaves no files
    cells = []
    for specimen in specimens.for_kit(tech, chosen(pattern)):
        library = new_library()
        specimens.layout(tech, specimen).to_cell(library)
        cells.append((specimens.cell_name(tech, specimen), library, specimens.schematic(tech, specimen)))

    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    for name, library, schematic in cells:
        library.write_gds(str(out / "gds" / f"{name}.gds"))
        (out / "spice" / f"{name}.spice").write_text(schematic)
        print(f"built {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build every specimen's GDS and schematic")
    parser.add_argument("--kit", action="append", help="sky130 or ihp-sg13g2 (default both)")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--only", default="*", help="specimen names matching this pattern (default all)")
    args = parser.parse_args(argv)
    if not chosen(args.only):
        print(f"error: no specimen matches '{args.only}'", file=sys.stderr)
        return 1
    try:
        kits = args.kit or sorted(technology.KITS)
        for kit in kits:
            technology.load(kit)
        for kit in kits:
            build(kit, args.out, args.only)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
