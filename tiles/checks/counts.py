import argparse
import json
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from tiles import tech as technology
from tiles.checks import layout as checks
from tiles.checks.layout import CheckError

KEYS = ("cell", "kit", "rings", "dummies", "mim_units")

# list -> the field that sorts its entries, and that field's values
SORTS = {
    "rings": ("tap", ("p", "n")),
    "dummies": ("kind", ("nmos", "pmos")),
    "mim_units": ("role", ("capacitor", "dummy")),
}


# MANIFEST

def read_manifest(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such manifest")
    try:
        manifest = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not JSON ({error})") from None
    check_manifest(manifest)
    return manifest


def is_box(value):
    return (isinstance(value, list) and len(value) == 4
            and all(isinstance(number, int) and not isinstance(number, bool) for number in value)
            and value[0] < value[2] and value[1] < value[3])


def check_manifest(manifest):
    if not isinstance(manifest, dict):
        raise CheckError("the manifest is not a JSON object")
    missing = [key for key in KEYS if key not in manifest]
    if missing:
        raise CheckError(f"the manifest lacks {', '.join(missing)}")
    for key in ("cell", "kit"):
        if not isinstance(manifest[key], str) or not manifest[key]:
            raise CheckError(f"manifest {key} {manifest[key]!r} is not a name")

    for key, (field, allowed) in SORTS.items():
        if not isinstance(manifest[key], list):
            raise CheckError(f"manifest {key} is not a list")
        for number, entry in enumerate(manifest[key], 1):
            where = f"{key} entry {number}"
            if not isinstance(entry, dict):
                raise CheckError(f"{where} is not an object")
            if not isinstance(entry.get("block"), str) or not entry["block"]:
                raise CheckError(f"{where} names no block")
            if entry.get(field) not in allowed:
                raise CheckError(f"{where} ({entry['block']}) has {field} {entry.get(field)!r}, "
                                 f"expected {' or '.join(allowed)}")
            if not is_box(entry.get("box")):
                raise CheckError(f"{where} ({entry['block']}) has box {entry.get('box')!r}, expected "
                                 f"[x0, y0, x1, y1] in whole nm with x0 < x1 and y0 < y1")


def corners(box):
    return box.left, box.bottom, box.right, box.top


def shown(box):
    return f"[{', '.join(str(number) for number in box)}]"


# RINGS

def ring_failures(layout, tech, meant):
    failures = []
    for tap in ("p", "n"):
        found = Counter(corners(box) for box in checks.ring_boxes(layout, tech, tap))
        wanted = [entry for entry in meant if entry["tap"] == tap]
        total = sum(found.values())
        if total != len(wanted):
            failures.append(f"{total} closed {tap}-tap rings, expected {len(wanted)}")
        failures += one_for_one(found, wanted, f"{tap}-tap ring of {{block}}", f"{tap}-tap ring")
    return failures


def one_for_one(found, wanted, meant, drawn):
    """Takes each wanted box from the Counter found; names what is missing, then what is left over."""
    failures = []
    for entry in wanted:
        box = tuple(entry["box"])
        if found[box]:
            found[box] -= 1
        else:
            failures.append(f"{meant.format(**entry)} missing at {shown(box)}")
    for box, count in sorted(found.items()):
        failures += [f"{drawn} at {shown(box)} is not in the manifest"] * count
    return failures


# MOS DUMMIES

def gate_boxes(layout, tech):
    """Kind and box of every rectangular gate, pmos where the gate touches the n-well."""
    well = checks.region(layout, tech.LAYERS["nwell"])
    found = Counter()
    for gate in checks.gates(layout, tech).each():
        if not gate.is_box():
            continue
        kind = "pmos" if not well.interacting(kdb.Region(gate)).is_empty() else "nmos"
        found[kind, corners(gate.bbox())] += 1
    return found


def dummy_failures(layout, tech, meant):
    found = gate_boxes(layout, tech)
    failures = []
    for entry in meant:
        key = entry["kind"], tuple(entry["box"])
        if found[key]:
            found[key] -= 1
        else:
            failures.append(f"{entry['kind']} dummy of {entry['block']} missing at {shown(entry['box'])}")
    return failures


# MIM UNITS

def mim_failures(layout, tech, meant):
    found = Counter()
    failures = []
    pieces = checks.region(layout, tech.LAYERS["mim"]).merged()
    for piece in pieces.each():
        if piece.is_box():
            found[corners(piece.bbox())] += 1
        else:
            failures.append(f"MIM piece within {shown(corners(piece.bbox()))} is not a rectangle")
    if pieces.count() != len(meant):
        failures.insert(0, f"{pieces.count()} MIM pieces, expected {len(meant)}")
    return failures + one_for_one(found, meant, "{role} MIM unit of {block}", "MIM piece")


# BLOCK

def block_failures(layout, tech, manifest):
    """Rings, MOS dummies and MIM units of the layout that differ from the manifest, by kind and position."""
    check_manifest(manifest)
    if manifest["kit"] != tech.KIT:
        raise CheckError(f"the manifest is for kit {manifest['kit']}, the check runs on {tech.KIT}")
    top = layout.top_cell().name
    if manifest["cell"] != top:
        raise CheckError(f"the manifest is for cell {manifest['cell']}, the GDS top cell is {top}")
    return (ring_failures(layout, tech, manifest["rings"])
            + dummy_failures(layout, tech, manifest["dummies"])
            + mim_failures(layout, tech, manifest["mim_units"]))


def summary(manifest):
    units = manifest["mim_units"]
    spare = sum(unit["role"] == "dummy" for unit in units)
    return (f"{len(manifest['rings'])} rings, {len(manifest['dummies'])} dummies, {len(units)} MIM units "
            f"({spare} dummy units) where meant")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard rings, MOS dummies and MIM units of a block against the "
                                                 "manifest its generator wrote")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--manifest", required=True, type=Path)
    args = parser.parse_args(argv)
    name = args.gds.stem
    try:
        layout = checks.read(args.gds)
        manifest = read_manifest(args.manifest)
        try:
            tech = technology.load(manifest["kit"])
        except technology.KitError as error:
            raise CheckError(str(error)) from None
        failures = block_failures(layout, tech, manifest)
    except CheckError as error:
        failures = [f"could not run: {error}"]
    if failures:
        print(f"FAIL {name}" + "".join(f"\n     {line}" for line in failures))
        return 1
    print(f"pass {name}: {summary(manifest)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
