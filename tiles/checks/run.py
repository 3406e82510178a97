import argparse
import sys
from pathlib import Path

from tiles import specimens, tech as technology
from tiles.checks import layout as checks


def check_cell(tech, specimen, build):
    name = specimens.cell_name(tech, specimen)
    gds = build / "gds" / f"{name}.gds"
    spice = build / "spice" / f"{name}.spice"
    failures = []

    layout = checks.read(gds)
    if not spice.is_file():
        raise checks.CheckError(f"{spice}: no such schematic")
    text = spice.read_text()
    header = next((line.split() for line in text.splitlines() if line.lower().startswith(".subckt")), None)
    if not header:
        raise checks.CheckError(f"{spice}: no .subckt line")

    misses = checks.off_grid(layout, tech.GRID.nm)
    if misses:
        failures.append(f"{len(misses)} vertices off the {tech.GRID.nm} nm grid, first {misses[0]}")

    missing = checks.missing_ports(layout, tech, header[2:])
    if missing:
        failures.append(f"ports not labelled on metal in the top cell: {' '.join(missing)}")

    kind = "p" if specimen["kind"] == "nmos" else "n"
    taps = checks.tap_count(layout, tech, kind)
    if taps != 1:
        failures.append(f"{taps} pieces of {kind}-tap, expected 1")
    rings = checks.closed_rings(layout, tech, kind)
    expected = 1 if specimen["tie"] == "ring" else 0
    if rings != expected:
        failures.append(f"{rings} closed {kind}-tap rings around the device, expected {expected}")

    drawn = checks.devices(layout, tech)
    wanted = checks.schematic_devices(text, tech)
    if drawn != wanted:
        failures.append(f"drawn devices {drawn} differ from the schematic's {wanted}")
    return name, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own layout checks on every built specimen of both kits")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--kit", action="append")
    args = parser.parse_args(argv)
    failed = 0
    total = 0
    for kit in args.kit or sorted(technology.KITS):
        tech = technology.load(kit)
        for specimen in specimens.ALL:
            total += 1
            try:
                name, failures = check_cell(tech, specimen, args.build)
            except checks.CheckError as error:
                name, failures = specimens.cell_name(tech, specimen), [f"could not run: {error}"]
            status = "FAIL" if failures else "pass"
            print(f"{status} {name}" + "".join(f"\n     {line}" for line in failures))
            failed += bool(failures)
    print(f"own layout checks: {total - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
