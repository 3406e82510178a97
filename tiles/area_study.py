import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from tiles import specimens, tech as technology
from tiles.checks import layout as checks
from tiles.primitives.mos import mos

MACRO = Path(__file__).parent / "checks" / "pcell_place.py"
KIT_KLAYOUT = Path("ihp-sg13g2") / "libs.tech" / "klayout"

# known placement: SG13_dev nmos w=4u l=0.5u ng=4 measures 3.82 x 1.36 um
CHECK = {"name": "placement check", "kind": "nmos", "w": 4000, "l": 500, "ng": 4}
CHECK_SIZE = (3820, 1360)


class StudyError(Exception):
    pass


def um(nm):
    return f"{nm / 1000:.3f}"


def um2(width, height):
    return f"{width * height / 1e6:.3f}"


def size(width, height):
    return f"{um2(width, height)} ({um(width)} × {um(height)})"


# OUR CELLS

def specimen_box(tech, specimen, build):
    name = specimens.cell_name(tech, specimen)
    try:
        layout = checks.read(build / "gds" / f"{name}.gds")
    except checks.CheckError as error:
        raise StudyError(f"{error}; run python -m tiles.build first") from None
    box = layout.top_cell().bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise StudyError(f"{name}: empty bounding box in its GDS")
    return box.width(), box.height()


def bare_box(tech, specimen):
    width, length = specimens.sizes(tech, specimen)
    device = mos(tech, specimens.cell_name(tech, specimen), specimen["kind"], width, length,
                 specimen["fingers"], specimen["dummies"])
    box = device.drawing.bbox()
    if box is None or box.width == 0 or box.height == 0:
        raise StudyError(f"{device.drawing.name}: bare device has an empty bounding box")
    return box.width, box.height


# SG13_DEV PCELLS

def kit_folder():
    if shutil.which("klayout") is None:
        raise StudyError("klayout binary not on PATH; the SG13_dev PCells need it")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    folder = Path(root) / KIT_KLAYOUT
    if not folder.is_dir():
        raise StudyError(f"{folder}: no such folder; the SG13_dev PCell library lives there")
    return folder


def place_pcells(folder, devices):
    environment = dict(os.environ, KLAYOUT_PATH=str(folder))
    with tempfile.TemporaryDirectory() as scratch:
        request = Path(scratch) / "request.json"
        result = Path(scratch) / "result.json"
        request.write_text(json.dumps(devices))
        command = ["klayout", "-zz", "-rd", f"request={request}", "-rd", f"result={result}", "-r", str(MACRO)]
        try:
            run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise StudyError("klayout did not finish placing the PCells in 600 s") from None
        if run.returncode != 0:
            message = (run.stderr.strip() or run.stdout.strip() or "no message").splitlines()
            raise StudyError(f"klayout exited with {run.returncode}: {' / '.join(message[-5:])}")
        if not result.is_file():
            raise StudyError("klayout exited cleanly but wrote no PCell result")
        placed = json.loads(result.read_text())

    by_name = {entry["name"]: entry for entry in placed["devices"]}
    for device in devices:
        entry = by_name.get(device["name"])
        if entry is None:
            raise StudyError(f"{device['name']}: no PCell in the klayout result")
        if entry["width"] <= 0 or entry["height"] <= 0:
            raise StudyError(f"{device['name']}: PCell bounding box {entry['width']} x {entry['height']} nm")
    return placed["klayout"], by_name


def pcell_request(tech, specimen):
    width, length = specimens.sizes(tech, specimen)
    return {"name": specimens.cell_name(tech, specimen), "kind": specimen["kind"],
            "w": width * specimen["fingers"], "l": length, "ng": specimen["fingers"]}


# TABLES

def device_text(tech, specimen):
    width, length = specimens.sizes(tech, specimen)
    return f"{width / 1000:g} × {specimen['fingers']} / {length / 1000:g}"


def sg13g2_table(build):
    folder = kit_folder()
    tech = technology.load("ihp-sg13g2")
    requests = [CHECK] + [pcell_request(tech, specimen) for specimen in specimens.SPECIMENS]
    version, pcells = place_pcells(folder, requests)

    check = pcells[CHECK["name"]]
    if (check["width"], check["height"]) != CHECK_SIZE:
        raise StudyError(f"placement check: SG13_dev nmos w=4u l=0.5u ng=4 came out "
                         f"{um(check['width'])} × {um(check['height'])} um, expected "
                         f"{um(CHECK_SIZE[0])} × {um(CHECK_SIZE[1])} um")

    lines = ["| Specimen | W per finger × fingers / L (um) | Dummies | Tie | Specimen cell, um2 (W × H um) "
             "| Bare device, um2 (W × H um) | SG13_dev PCell, um2 (W × H um) | Bare / PCell |",
             "|---|---|---|---|---|---|---|---|"]
    notes = []
    for specimen in specimens.SPECIMENS:
        name = specimens.cell_name(tech, specimen)
        cell = specimen_box(tech, specimen, build)
        bare = bare_box(tech, specimen)
        pcell = pcells[name]
        ratio = (bare[0] * bare[1]) / (pcell["width"] * pcell["height"])
        lines.append(f"| {name} | {device_text(tech, specimen)} | {specimen['dummies']} | {specimen['tie']} "
                     f"| {size(*cell)} | {size(*bare)} | {size(pcell['width'], pcell['height'])} | {ratio:.2f} |")
        parameters = pcell["parameters"]
        notes.append(f"{name}: SG13_dev {specimen['kind']} w={parameters['w']} l={parameters['l']} "
                     f"ng={parameters['ng']}, {pcell['diffusion_contacts']} diffusion contacts, "
                     f"{pcell['poly_contacts']} poly contacts")

    header = [f"{version}, check: SG13_dev nmos w=4u l=0.5u ng=4 is "
              f"{um(check['width'])} × {um(check['height'])} um, as expected"]
    return header, lines, notes


def sky130_table(build):
    tech = technology.load("sky130")
    lines = ["| Specimen | W per finger × fingers / L (um) | Dummies | Tie | Specimen cell, um2 (W × H um) "
             "| Bare device, um2 (W × H um) |",
             "|---|---|---|---|---|---|"]
    for specimen in specimens.SPECIMENS:
        name = specimens.cell_name(tech, specimen)
        cell = specimen_box(tech, specimen, build)
        bare = bare_box(tech, specimen)
        lines.append(f"| {name} | {device_text(tech, specimen)} | {specimen['dummies']} | {specimen['tie']} "
                     f"| {size(*cell)} | {size(*bare)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area of each specimen beside the SG13_dev PCell of the same device")
    parser.add_argument("--build", default="build", type=Path)
    args = parser.parse_args(argv)
    try:
        header, sg13g2, notes = sg13g2_table(args.build)
        sky130 = sky130_table(args.build)
    except (StudyError, technology.KitError) as error:
        print(f"area study failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(header + notes))
    print()
    print("## SG13G2")
    print()
    print("\n".join(sg13g2))
    print()
    print("## sky130")
    print()
    print("\n".join(sky130))
    return 0


if __name__ == "__main__":
    sys.exit(main())
