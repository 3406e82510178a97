import argparse
import fnmatch
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tiles import specimens, tech as technology
from tiles.checks import kit_deck
from tiles.checks.layout import CheckError
from tiles.ota import layout

KIT = "ihp-sg13g2"


def check_cell(name, build, runs):
    """Run the kit's LVS on one built cell against its schematic; the failures as lines."""
    gds = build / "gds" / f"{name}.gds"
    spice = build / "spice" / f"{name}.spice"
    if not spice.is_file():
        raise CheckError(f"{spice}: no such schematic")
    run_dir = runs / name
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    netlist = run_dir / f"{name}.cdl"
    netlist.write_text(kit_deck.kit_netlist(spice.read_text()))
    kit_deck.run(gds, run_dir, netlist=netlist, topcell=name)
    lvsdb = kit_deck.only_file(run_dir, "*.lvsdb", "LVS database")
    return kit_deck.comparison_failures(lvsdb)


def judged(name, build, runs):
    try:
        return name, check_cell(name, build, runs)
    except CheckError as error:
        return name, [f"could not run: {error}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The kit's KLayout LVS deck on every SG13G2 specimen and OTA cell")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--only", default="*", help="specimen and OTA names, without the kit, matching this pattern (default all)")
    parser.add_argument("--jobs", default=2, type=int, help="deck runs at a time, one run folder each")
    args = parser.parse_args(argv)

    tech = technology.load(KIT)
    chosen = [specimen for specimen in specimens.for_kit(tech, specimens.ALL)
              if fnmatch.fnmatchcase(specimen["name"], args.only)]
    names = [specimens.cell_name(tech, specimen) for specimen in chosen]
    names += [name for name in layout.block_names(KIT)
              if fnmatch.fnmatchcase(name.removesuffix("_" + tech.SUFFIX), args.only)]
    if not names:
        print(f"no SG13G2 specimen or OTA cell matches '{args.only}'")
        return 1
    runs = args.build / "kit_lvs"

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda name: judged(name, args.build, runs), names))

    failed = 0
    for name, failures in results:
        status = "FAIL" if failures else "pass"
        print(f"{status} {name}" + "".join(f"\n     {line}" for line in failures))
        failed += bool(failures)
    print(f"kit LVS (run_lvs.py --run_mode=deep): {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
