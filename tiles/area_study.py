import argparse
import itertools
import json
import os
import re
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

GENCELL = Path(__file__).parent / "checks" / "magic_gencell.tcl"
KIT_MAGIC_RC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
MAGIC_VARIANTS = ("bare", "ring")
MAGIC_KEPT = ("w", "l", "nf", "guard", "topc", "botc")

# known placement: Magic nfet_01v8 w=1 l=0.5 nf=2 without ring is 1.87 x 1.57 um
# in Magic and 2.12 x 1.59 um in the GDS it writes
MAGIC_CHECK = {"name": "placement_check", "device": "sky130_fd_pr__nfet_01v8", "w": 1000, "l": 500, "nf": 2}
MAGIC_CHECK_SIZE = {"magic": (1870, 1570), "mask": (2120, 1590)}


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

def kit_path(tool, relative, purpose):
    """A path under PDK_ROOT that a kit tool reads, after checking the tool is on PATH."""
    if shutil.which(tool) is None:
        raise StudyError(f"{tool} binary not on PATH; {purpose}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.exists():
        raise StudyError(f"{path}: not found; {purpose}")
    return path


def kit_folder():
    return kit_path("klayout", KIT_KLAYOUT, "the SG13_dev PCells are placed by klayout from that folder")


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


# MAGIC DEVICE GENERATOR

def magic_rc():
    return kit_path("magic", KIT_MAGIC_RC, "Magic loads the sky130A device generator with that file")


def magic_version():
    try:
        run = subprocess.run(["magic", "--version"], stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise StudyError("magic --version did not answer in 60 s") from None
    found = re.search(r"\b\d+\.\d+\.\d+\b", run.stdout)
    if run.returncode != 0 or not found:
        raise StudyError(f"magic --version gave no version (exit {run.returncode}): {run.stdout.strip()!r}")
    return found.group()


def parse_magic_result(text):
    kit = None
    end = None
    cells = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if end is not None:
            raise StudyError(f"Magic result line {number}: text after the end line: {line!r}")
        try:
            if fields[0] == "tech" and len(fields) == 3:
                kit = f"{fields[1]} {fields[2]}"
            elif fields[0] == "end" and len(fields) == 2:
                end = int(fields[1])
            elif fields[0] == "cell" and len(fields) == 8 + 2 * len(MAGIC_KEPT):
                name, variant, cell = fields[1:4]
                x0, y0, x1, y1 = (technology.to_nm(float(value)) for value in fields[4:8])
                keys = tuple(fields[8::2])
                if variant not in MAGIC_VARIANTS or keys != MAGIC_KEPT:
                    raise ValueError(line)
                kept = dict(zip(keys, (float(value) for value in fields[9::2])))
                if (name, variant) in cells:
                    raise StudyError(f"Magic result line {number}: {name} {variant} given twice")
                if x1 <= x0 or y1 <= y0:
                    raise StudyError(f"Magic result line {number}: {name} {variant} has an empty bounding box")
                cells[name, variant] = {"cell": cell, "width": x1 - x0, "height": y1 - y0, "kept": kept}
            else:
                raise ValueError(line)
        except (ValueError, OverflowError):
            raise StudyError(f"Magic result line {number} not understood: {line!r}") from None

    if kit is None:
        raise StudyError("Magic result names no technology")
    if end is None:
        raise StudyError("Magic result has no end line; the run stopped before it finished")
    if end != len(cells):
        raise StudyError(f"Magic result ends at {end} cells but holds {len(cells)}")
    return kit, cells


def read_magic_result(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: Magic wrote no result")
    return parse_magic_result(path.read_text())


def place_magic(rc, devices):
    with tempfile.TemporaryDirectory() as scratch:
        request = Path(scratch) / "request.txt"
        result = Path(scratch) / "result.txt"
        request.write_text("".join(f"{device['name']} {device['device']} {device['w'] / 1000:g} "
                                   f"{device['l'] / 1000:g} {device['nf']}\n" for device in devices))
        environment = dict(os.environ, MAGIC_GENCELL_REQUEST=str(request), MAGIC_GENCELL_RESULT=str(result))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(GENCELL)]
        try:
            run = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                                 text=True, timeout=600, cwd=scratch)
        except subprocess.TimeoutExpired:
            raise StudyError("magic did not finish placing the devices in 600 s") from None
        complaint = run.stderr.strip().splitlines()
        if run.returncode != 0:
            message = complaint or run.stdout.strip().splitlines() or ["no message"]
            raise StudyError(f"magic exited with {run.returncode}: {' / '.join(message[-5:])}")

        # The generator reports a device it changed or could not draw on stderr
        # and carries on, so any stderr output stops the study.
        if complaint:
            raise StudyError(f"magic's device generator complained: {' / '.join(complaint[-5:])}")
        kit, cells = read_magic_result(result)

        for device in devices:
            for variant, guard in zip(MAGIC_VARIANTS, (0, 1)):
                entry = cells.get((device["name"], variant))
                if entry is None:
                    raise StudyError(f"{device['name']}: no {variant} device in the Magic result")
                asked = {"w": device["w"] / 1000, "l": device["l"] / 1000, "nf": device["nf"], "guard": guard}
                for key, value in asked.items():
                    if abs(entry["kept"][key] - value) > 1e-6:
                        raise StudyError(f"{device['name']} {variant}: asked {key}={value:g}, "
                                         f"Magic kept {entry['kept'][key]:g}")
                try:
                    layout = checks.read(Path(scratch) / f"{device['name']}_{variant}.gds")
                except checks.CheckError as error:
                    raise StudyError(f"{device['name']} {variant}: {error}") from None
                box = layout.top_cell().bbox()
                if box.empty() or box.width() == 0 or box.height() == 0:
                    raise StudyError(f"{device['name']} {variant}: Magic's GDS has an empty bounding box")
                entry["mask"] = (box.width(), box.height())
    return kit, cells


def check_magic_placement(cells):
    """The known nfet must come out at exactly the size held for it, in Magic and in its GDS."""
    check = cells.get((MAGIC_CHECK["name"], "bare"))
    if check is None:
        raise StudyError("placement check: no check device in the Magic result")
    measured = {"magic": (check["width"], check["height"]), "mask": check["mask"]}
    if measured != MAGIC_CHECK_SIZE:
        raise StudyError(f"placement check: Magic nfet_01v8 w=1 l=0.5 nf=2 came out "
                         f"{um(measured['magic'][0])} × {um(measured['magic'][1])} um in Magic and "
                         f"{um(measured['mask'][0])} × {um(measured['mask'][1])} um in its GDS, expected "
                         f"{um(MAGIC_CHECK_SIZE['magic'][0])} × {um(MAGIC_CHECK_SIZE['magic'][1])} um and "
                         f"{um(MAGIC_CHECK_SIZE['mask'][0])} × {um(MAGIC_CHECK_SIZE['mask'][1])} um")
    return measured


def magic_request(tech, specimen):
    width, length = specimens.sizes(tech, specimen)
    device = tech.NMOS if specimen["kind"] == "nmos" else tech.PMOS
    return {"name": specimens.cell_name(tech, specimen), "device": device, "w": width, "l": length,
            "nf": specimen["fingers"]}


# TABLES

COLUMNS = ("| Specimen | W per finger × fingers / L (um) | Dummies | Tie | Specimen cell, um2 (W × H um) "
           "| Bare device, um2 (W × H um) |")


def specimen_row(tech, specimen, build):
    """The specimen's name, its bare-device box and the columns that both kits' tables share."""
    name = specimens.cell_name(tech, specimen)
    cell = specimen_box(tech, specimen, build)
    bare = bare_box(tech, specimen)
    row = (f"| {name} | {device_text(tech, specimen)} | {specimen['dummies']} | {specimen['tie']} "
           f"| {size(*cell)} | {size(*bare)} |")
    return name, bare, row

def device_text(tech, specimen):
    width, length = specimens.sizes(tech, specimen)
    if "pattern" in specimen:
        pattern = specimen["pattern"]
        if len(pattern) > 8:
            pattern = " ".join(f"{len(list(run))}{letter}" for letter, run in itertools.groupby(pattern))
        return f"{width / 1000:g} / {length / 1000:g}, {pattern}"
    return f"{width / 1000:g} × {specimen['fingers']} / {length / 1000:g}"


# COST OF CURRENT AND BOTH-END CONTACTS

COST_COLUMNS = ("| Specimen | Device (um) | Current (mA) | Gate contacts | Bare device, um2 (W × H um) "
                "| Minimum straps, one end, um2 (W × H um) | Ratio | Drain strap width (um) | Drain strap (ohm) |")


def cost_rows(tech):
    """Bare-device area of each specimen drawn for a current or with both-end gate contacts, beside the same
    device with minimum straps and one gate contact row."""
    lines = [COST_COLUMNS, "|---" * 9 + "|"]
    for specimen in specimens.ALL:
        if not specimen.get("current") and not specimen.get("both_ends"):
            continue
        sized = specimens.device(tech, specimen)
        plain = specimens.device(tech, dict(specimen, current=None, both_ends=False))
        boxes = [sized.drawing.bbox(), plain.drawing.bbox()]
        if any(box is None or box.width == 0 or box.height == 0 for box in boxes):
            raise StudyError(f"{specimens.cell_name(tech, specimen)}: bare device has an empty bounding box")
        drain = sorted(net for net in sized.straps if net.startswith("d"))[0]
        strap = sized.straps[drain][0]
        resistance = max(value for (net, _), value in sized.strap_resistance.items() if net == drain)
        current = specimen.get("current")
        if isinstance(current, dict):
            current = " + ".join(f"{value:g}" for value in current.values())
        elif current is None:
            current = "0"
        ends = "both" if specimen.get("both_ends") else "one"
        ratio = (boxes[0].width * boxes[0].height) / (boxes[1].width * boxes[1].height)
        lines.append(f"| {specimens.cell_name(tech, specimen)} | {device_text(tech, specimen)} | {current} "
                     f"| {ends} | {size(boxes[0].width, boxes[0].height)} | {size(boxes[1].width, boxes[1].height)} "
                     f"| {ratio:.2f} | {um(strap.height)} | {resistance:.2f} |")
    return lines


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

    lines = [COLUMNS + " SG13_dev PCell, um2 (W × H um) | Bare / PCell |", "|---" * 8 + "|"]
    notes = []
    for specimen in specimens.SPECIMENS:
        name, bare, row = specimen_row(tech, specimen, build)
        pcell = pcells[name]
        ratio = (bare[0] * bare[1]) / (pcell["width"] * pcell["height"])
        lines.append(f"{row} {size(pcell['width'], pcell['height'])} | {ratio:.2f} |")
        parameters = pcell["parameters"]
        notes.append(f"{name}: SG13_dev {specimen['kind']} w={parameters['w']} l={parameters['l']} "
                     f"ng={parameters['ng']}, {pcell['diffusion_contacts']} diffusion contacts, "
                     f"{pcell['poly_contacts']} poly contacts")

    header = [f"{version}, check: SG13_dev nmos w=4u l=0.5u ng=4 is "
              f"{um(check['width'])} × {um(check['height'])} um, as expected"]
    return header, lines, notes


def sky130_table(build):
    rc = magic_rc()
    version = magic_version()
    tech = technology.load("sky130")
    requests = [MAGIC_CHECK] + [magic_request(tech, specimen) for specimen in specimens.SPECIMENS]
    kit, cells = place_magic(rc, requests)

    measured = check_magic_placement(cells)

    lines = [COLUMNS + " Magic device, um2 (W × H um) | Magic device with ring, um2 (W × H um) | Bare / Magic |",
             "|---" * 9 + "|"]
    notes = []
    for specimen in specimens.SPECIMENS:
        name, bare, row = specimen_row(tech, specimen, build)
        plain = cells[name, "bare"]
        ring = cells[name, "ring"]
        ratio = (bare[0] * bare[1]) / (plain["mask"][0] * plain["mask"][1])
        lines.append(f"{row} {size(*plain['mask'])} | {size(*ring['mask'])} | {ratio:.2f} |")
        kept = plain["kept"]
        notes.append(f"{name}: Magic {magic_request(tech, specimen)['device']} w={kept['w']:g} l={kept['l']:g} "
                     f"nf={kept['nf']:g} topc={kept['topc']:g} botc={kept['botc']:g}, Magic box "
                     f"{um(plain['width'])} × {um(plain['height'])} um without ring, "
                     f"{um(ring['width'])} × {um(ring['height'])} um with it")

    header = [f"Magic {version}, {kit}, check: nfet_01v8 w=1 l=0.5 nf=2 is "
              f"{um(measured['magic'][0])} × {um(measured['magic'][1])} um in Magic and "
              f"{um(measured['mask'][0])} × {um(measured['mask'][1])} um in its GDS, as expected"]
    return header, lines, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area of each specimen beside the kit generator's cell of the same device")
    parser.add_argument("--build", default="build", type=Path)
    args = parser.parse_args(argv)
    try:
        header, sg13g2, notes = sg13g2_table(args.build)
        sky130_header, sky130, sky130_notes = sky130_table(args.build)
    except (StudyError, technology.KitError) as error:
        print(f"area study failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(header + notes))
    print()
    print("\n".join(sky130_header + sky130_notes))
    print()
    print("## SG13G2")
    print()
    print("\n".join(sg13g2))
    print()
    print("## sky130")
    print()
    print("\n".join(sky130))
    for kit in ("ihp-sg13g2", "sky130"):
        print()
        print(f"## Straps and gate contacts, {kit}")
        print()
        print("\n".join(cost_rows(technology.load(kit))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
