import argparse
import fnmatch
import sys
from collections import Counter
from dataclasses import astuple
from pathlib import Path

from tiles import specimens, tech as technology
from tiles.checks import layout as checks, matched


def device_counts(devices):
    counts = Counter(devices)
    return ", ".join(f"{count} {device.kind} {device.width}/{device.length}"
                     for device, count in sorted(counts.items(), key=lambda item: astuple(item[0])))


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

    if specimen["kind"] == "mim":
        failures += matched.missing_dummy_units(layout, tech, specimen["rows"], specimen["columns"], specimen["ring"])
    else:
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
        failures.append(f"drawn devices differ from the schematic's: {device_counts(drawn)} drawn, "
                        f"{device_counts(wanted)} in the schematic")

    if specimen["kind"] == "mim":
        return name, failures
    gates = matched.gate_nets(layout, tech)
    failures += matched.misplaced_dummies(gates, specimen["dummies"])
    if specimens.primitive(specimen) in matched.SIDES:
        failures += matched.centroid_failures(gates, specimens.primitive(specimen), tech.GRID.nm)
    return name, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own layout checks on every built specimen of both kits")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--kit", action="append")
    parser.add_argument("--only", default="*", help="specimen names matching this pattern (default all)")
    args = parser.parse_args(argv)
    chosen = [specimen for specimen in specimens.ALL if fnmatch.fnmatchcase(specimen["name"], args.only)]
    if not chosen:
        print(f"no specimen matches '{args.only}'")
        return 1
    failed = 0
    total = 0
    for kit in args.kit or sorted(technology.KITS):
        tech = technology.load(kit)
        for specimen in specimens.for_kit(tech, chosen):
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
