import argparse
import contextlib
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
from tiles.primitives import cascode, mim_array
from tiles.primitives.mos import mos

MACRO = Path(__file__).parent / "checks" / "pcell_place.py"
KIT_KLAYOUT = Path("ihp-sg13g2") / "libs.tech" / "klayout"

# known placement: SG13_dev nmos w=4u l=0.5u ng=4 measures 3.82 x 1.36 um
CHECK = {"name": "placement check", "kind": "nmos", "w": 4000, "l": 500, "ng": 4}
CHECK_SIZE = (3820, 1360)

# known placement: SG13_dev cmim w=l=10u measures 11.2 x 11.2 um
CMIM = "cmim"
CMIM_CHECK = {"name": "cmim placement check", "kind": CMIM, "w": 10000, "l": 10000}
CMIM_CHECK_SIZE = (11200, 11200)

GENCELL = Path(__file__).parent / "checks" / "magic_gencell.tcl"
KIT_MAGIC_RC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
MAGIC_VARIANTS = ("bare", "ring")
MAGIC_KEPT = ("w", "l", "nf", "guard", "topc", "botc")

# known placement: Magic nfet_01v8 w=1 l=0.5 nf=2 without ring is 1.87 x 1.57 um
# in Magic and 2.12 x 1.59 um in the GDS it writes
MAGIC_CHECK = {"name": "placement_check", "device": "sky130_fd_pr__nfet_01v8", "w": 1000, "l": 500, "nf": 2}
MAGIC_CHECK_SIZE = {"magic": (1870, 1570), "mask": (2120, 1590)}

MAGIC_MIM = "sky130_fd_pr__cap_mim_m3_1"
MAGIC_MIM_KEPT = ("w", "l", "nx", "ny", "dummy")
MAGIC_MIM_UNIT = {"nx": 1, "ny": 1, "dummy": 0}
MAGIC_LIMITS = ("wmin", "wmax", "lmin", "lmax")
KEPT = {"bare": MAGIC_KEPT, "ring": MAGIC_KEPT, "mim": MAGIC_MIM_KEPT}

# Measured on this machine with Magic 8.3.629 and the sky130A Magic technology
# 1.0.493. The generator puts a via3 column to the bottom plate beside the
# capacitor, so the cell is wider than it is high.
MAGIC_MIM_CHECK = {"name": "mim_placement_check", "device": MAGIC_MIM, "w": 10000, "l": 10000}
MAGIC_MIM_CHECK_SIZE = {"magic": (11860, 10400), "mask": (11860, 10400)}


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
        run = subprocess.run(command, env=environment, capture_output=True, text=True)
        if run.returncode != 0:
            message = (run.stderr.strip() or run.stdout.strip() or "no message").splitlines()
            raise StudyError(f"klayout exited with {run.returncode}: {' / '.join(message[-5:])}")
        if not result.is_file():
            raise StudyError("klayout exited cleanly but wrote no PCell result")
        return parse_pcell_result(result.read_text(), devices)


def parse_pcell_result(text, devices):
    """KLayout's version and the placed PCells by name, after checking that every requested device is there."""
    try:
        placed = json.loads(text)
        version = placed["klayout"]
        by_name = {entry["name"]: entry for entry in placed["devices"]}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"klayout PCell result not understood: {error!r}") from None

    for device in devices:
        entry = by_name.get(device["name"])
        if entry is None:
            raise StudyError(f"{device['name']}: no PCell in the klayout result")

        # Only a cmim may come back refused, with the reason the macro gives.
        if "refused" in entry:
            if device["kind"] != CMIM or not isinstance(entry["refused"], str) or not entry["refused"]:
                raise StudyError(f"{device['name']}: {device['kind']} refused in the klayout result "
                                 f"({entry['refused']!r})")
            continue
        width, height = entry.get("width"), entry.get("height")
        if not all(isinstance(value, int) and not isinstance(value, bool) for value in (width, height)):
            raise StudyError(f"{device['name']}: PCell bounding box {width!r} x {height!r} is not in nm")
        if width <= 0 or height <= 0:
            raise StudyError(f"{device['name']}: PCell bounding box {width} x {height} nm")
    return version, by_name


def pcell_request(tech, specimen):
    width, length = specimens.sizes(tech, specimen)
    return {"name": specimens.cell_name(tech, specimen), "kind": specimen["kind"],
            "w": width * specimen["fingers"], "l": length, "ng": specimen["fingers"]}


# MAGIC DEVICE GENERATOR

def magic_rc():
    return kit_path("magic", KIT_MAGIC_RC, "Magic loads the sky130A device generator with that file")


def magic_version():
    run = subprocess.run(["magic", "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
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
            elif fields[0] == "refused" and len(fields) == 8 + 2 * len(MAGIC_LIMITS):
                name, variant, device = fields[1:4]
                keys = tuple(fields[4::2])
                if variant != "mim" or keys != ("w", "l") + MAGIC_LIMITS:
                    raise ValueError(line)
                if (name, variant) in cells:
                    raise StudyError(f"Magic result line {number}: {name} {variant} given twice")
                cells[name, variant] = {"cell": device, "refused": dict(zip(keys, map(float, fields[5::2])))}
            elif fields[0] == "cell" and len(fields) > 8 and len(fields) == 8 + 2 * len(KEPT.get(fields[2], ())):
                name, variant, cell = fields[1:4]
                x0, y0, x1, y1 = (technology.to_nm(float(value)) for value in fields[4:8])
                keys = tuple(fields[8::2])
                if keys != KEPT[variant]:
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


@contextlib.contextmanager
def gencell_run(rc, lines):
    """Magic's scratch folder and its parsed result for the request lines, until the block ends."""
    with tempfile.TemporaryDirectory() as scratch:
        request = Path(scratch) / "request.txt"
        result = Path(scratch) / "result.txt"
        request.write_text("".join(f"{line}\n" for line in lines))
        environment = dict(os.environ, MAGIC_GENCELL_REQUEST=str(request), MAGIC_GENCELL_RESULT=str(result))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(GENCELL)]
        run = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, cwd=scratch)
        complaint = run.stderr.strip().splitlines()
        if run.returncode != 0:
            message = complaint or run.stdout.strip().splitlines() or ["no message"]
            raise StudyError(f"magic exited with {run.returncode}: {' / '.join(message[-5:])}")

        # The generator reports a device it changed or could not draw on stderr
        # and carries on, so any stderr output stops the study.
        if complaint:
            raise StudyError(f"magic's device generator complained: {' / '.join(complaint[-5:])}")
        yield Path(scratch), read_magic_result(result)


def mask_box(scratch, name, variant):
    """Width and height of the GDS that Magic wrote for one placement."""
    try:
        layout = checks.read(scratch / f"{name}_{variant}.gds")
    except checks.CheckError as error:
        raise StudyError(f"{name} {variant}: {error}") from None
    box = layout.top_cell().bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise StudyError(f"{name} {variant}: Magic's GDS has an empty bounding box")
    return box.width(), box.height()


def place_magic(rc, devices):
    lines = [f"{device['name']} {device['device']} {device['w'] / 1000:g} {device['l'] / 1000:g} {device['nf']}"
             for device in devices]
    with gencell_run(rc, lines) as (scratch, (kit, cells)):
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
                entry["mask"] = mask_box(scratch, device["name"], variant)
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
    for specimen in specimens.for_kit(tech, specimens.ROWS):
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


# MATCHED GROUPS

GROUP_COLUMNS = ("| Specimen | Devices (um) | Gates with dummies | Specimen cell, um2 (W × H um) "
                 "| Rule-limited bound, um2 | Cell / bound |")


def gate_pitch(tech, length):
    """Least distance between the gates of a row with a contact between them."""
    rule = tech.RULES
    return length + rule["contact_size"].nm + 2 * rule["contact_gate_space"].nm


def active_height(tech, width):
    """Diffusion height of a finger, at least what one contact with its end enclosure needs."""
    rule = tech.RULES
    return max(width, rule["contact_size"].nm + 2 * rule["diff_contact_enclosure_end"].nm)


def group_bound(tech, specimen):
    """Device text, gate count with dummies and rule-limited bound in nm2 of a pair, mirror or cascode."""
    width, length = specimens.sizes(tech, specimen)
    kind = specimen["primitive"]
    dummies = 2 * specimen["dummies"]
    if kind == "diff_pair":
        gates = specimen["rows"] * (2 * specimen["fingers"] + dummies)
        text = f"2 × {width / 1000:g} × {specimen['fingers'] * specimen['rows']} / {length / 1000:g}"
        return text, gates, gates * gate_pitch(tech, length) * active_height(tech, width)
    if kind == "mirror":
        finger = width // 2
        gates = 2 * specimen["ratio"] + 2 + dummies
        text = f"1 + {specimen['ratio']} units of 2 × {finger / 1000:g} / {length / 1000:g}"
        return text, gates, gates * gate_pitch(tech, length) * active_height(tech, finger)
    if kind != "cascode":
        raise StudyError(f"no rule-limited bound for primitive '{kind}'")
    _, form, widths, lengths, fingers, _, _ = cascode.parameters(tech, specimen)
    text = " over ".join(dict.fromkeys(f"{each_width / 1000:g} × {fingers} / {each_length / 1000:g}"
                                       for each_width, each_length in zip(widths, lengths)))
    if form != "two_row":
        gates = 2 * fingers + dummies
        return f"{text}, {form}", gates, gates * gate_pitch(tech, length) * active_height(tech, width)
    bound = sum((fingers + dummies) * gate_pitch(tech, each_length) * active_height(tech, each_width)
                for each_width, each_length in zip(widths, lengths))
    return f"{text}, two rows", 2 * (fingers + dummies), bound


def group_rows(tech, build, chosen=None):
    """Each pair, mirror and cascode beside the product of gate pitch, gate count and active height."""
    lines = [GROUP_COLUMNS, "|---" * 6 + "|"]
    for specimen in specimens.for_kit(tech, chosen or specimens.MATCHED + cascode.SPECIMENS):
        devices, gates, bound = group_bound(tech, specimen)
        cell = specimen_box(tech, specimen, build)
        lines.append(f"| {specimens.cell_name(tech, specimen)} | {devices} | {gates} | {size(*cell)} "
                     f"| {bound / 1e6:.3f} | {cell[0] * cell[1] / bound:.2f} |")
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


# MIM ARRAYS

MIM_COLUMNS = ("| Specimen | Columns × rows | Rings | Unit side (um) | Capacitors (units) | Units with dummies "
               "| Specimen cell, um2 (W × H um) | Capacitor bound, um2 | Cell / bound | {kit}, one unit, um2 "
               "(W × H um) | Kit cells edge to edge, um2 | Cell / kit cells |")


def cmim_request(tech, specimen):
    side, _ = mim_array.sizes(tech, specimen)
    return {"name": specimens.cell_name(tech, specimen), "kind": CMIM, "w": side, "l": side}


def magic_mim_request(tech, specimen):
    side, _ = mim_array.sizes(tech, specimen)
    return {"name": specimens.cell_name(tech, specimen), "device": tech.MIM, "w": side, "l": side}


def check_cmim_placement(pcells):
    """The known cmim must come out at exactly the size held for it."""
    check = pcells.get(CMIM_CHECK["name"])
    if check is None or "refused" in check:
        raise StudyError("placement check: no cmim check cell in the klayout result")
    measured = (check["width"], check["height"])
    if measured != CMIM_CHECK_SIZE:
        raise StudyError(f"placement check: SG13_dev cmim w=10u l=10u came out {um(measured[0])} × "
                         f"{um(measured[1])} um, expected {um(CMIM_CHECK_SIZE[0])} × {um(CMIM_CHECK_SIZE[1])} um")
    return measured


def outside(limits, key, value):
    """Whether Magic's range for w or l excludes value; a maximum of 0 sets no upper limit."""
    return value < limits[f"{key}min"] or 0 < limits[f"{key}max"] < value


def place_magic_mims(rc, devices):
    """Magic's capacitor of each request, one unit of w by l, or the generator's range where it refuses the size."""
    lines = [f"{device['name']} {device['device']} {device['w'] / 1000:g} {device['l'] / 1000:g}"
             for device in devices]
    with gencell_run(rc, lines) as (scratch, (kit, cells)):
        for device in devices:
            entry = cells.get((device["name"], "mim"))
            if entry is None:
                raise StudyError(f"{device['name']}: no capacitor in the Magic result")
            asked = dict(w=device["w"] / 1000, l=device["l"] / 1000, **MAGIC_MIM_UNIT)
            held = entry["refused"] if "refused" in entry else entry["kept"]
            for key in ("w", "l") if "refused" in entry else asked:
                if abs(held[key] - asked[key]) > 1e-6:
                    raise StudyError(f"{device['name']}: asked {key}={asked[key]:g}, Magic kept {held[key]:g}")
            if "refused" not in entry:
                entry["mask"] = mask_box(scratch, device["name"], "mim")
            elif not any(outside(held, key, asked[key]) for key in ("w", "l")):
                raise StudyError(f"{device['name']}: Magic refused w={asked['w']:g} l={asked['l']:g}, "
                                 f"which is inside its own range")
    return kit, cells


def check_magic_mim_placement(cells):
    """The known capacitor must come out at exactly the size held for it, in Magic and in its GDS."""
    check = cells.get((MAGIC_MIM_CHECK["name"], "mim"))
    if check is None or "refused" in check:
        raise StudyError("placement check: no check capacitor in the Magic result")
    measured = {"magic": (check["width"], check["height"]), "mask": check["mask"]}
    expected = MAGIC_MIM_CHECK_SIZE
    if measured != expected:
        raise StudyError(f"placement check: Magic cap_mim_m3_1 w=10 l=10 came out "
                         f"{um(measured['magic'][0])} × {um(measured['magic'][1])} um in Magic and "
                         f"{um(measured['mask'][0])} × {um(measured['mask'][1])} um in its GDS, expected "
                         f"{um(expected['magic'][0])} × {um(expected['magic'][1])} um and "
                         f"{um(expected['mask'][0])} × {um(expected['mask'][1])} um")
    return measured


def mim_figures(tech, specimen, cell, unit):
    """Areas in nm2 and ratios of a MIM array beside its capacitor bound and the kit's cells.

    cell is the specimen's width and height. unit is the width and height of
    the kit's cell for one unit of the same side, or the kit's refusal as text.
    """
    side, _ = mim_array.sizes(tech, specimen)
    cells = mim_array.unit_map(specimen)
    units = len(cells) * len(cells[0])
    area = cell[0] * cell[1]
    bound = units * side * side
    figures = {"side": side, "units": units, "dummies": units - sum(specimen["counts"].values()),
               "cell": area, "bound": bound, "cell_per_bound": area / bound}
    if isinstance(unit, str):
        return dict(figures, refused=unit)
    tiled = units * unit[0] * unit[1]
    return dict(figures, kit_unit=unit[0] * unit[1], kit=tiled, cell_per_kit=area / tiled)


def mim_row(tech, specimen, cell, unit):
    figures = mim_figures(tech, specimen, cell, unit)
    capacitors = ", ".join(f"{letter} {count}" for letter, count in sorted(specimen["counts"].items()))
    row = (f"| {specimens.cell_name(tech, specimen)} | {specimen['columns']} × {specimen['rows']} "
           f"| {specimen['ring']} | {figures['side'] / 1000:g} | {capacitors} | {figures['units']} "
           f"| {size(*cell)} | {figures['bound'] / 1e6:.3f} | {figures['cell_per_bound']:.2f} |")
    if "refused" in figures:
        return f"{row} {figures['refused']} | n/a | n/a |"
    return f"{row} {size(*unit)} | {figures['kit'] / 1e6:.3f} | {figures['cell_per_kit']:.2f} |"


def sg13g2_mim_table(build):
    folder = kit_folder()
    tech = technology.load("ihp-sg13g2")
    requests = [CMIM_CHECK] + [cmim_request(tech, specimen) for specimen in mim_array.SPECIMENS]
    version, pcells = place_pcells(folder, requests)
    check = check_cmim_placement(pcells)

    lines = [MIM_COLUMNS.format(kit="SG13_dev cmim"), "|---" * 12 + "|"]
    notes = []
    for specimen in mim_array.SPECIMENS:
        name = specimens.cell_name(tech, specimen)
        cell = specimen_box(tech, specimen, build)
        pcell = pcells[name]
        if "refused" in pcell:
            lines.append(mim_row(tech, specimen, cell, f"refused by the PCell, {pcell['refused']}"))
            notes.append(f"{name}: SG13_dev cmim refused, {pcell['refused']}")
            continue
        lines.append(mim_row(tech, specimen, cell, (pcell["width"], pcell["height"])))
        parameters = pcell["parameters"]
        notes.append(f"{name}: SG13_dev cmim w={parameters['w']} l={parameters['l']}, "
                     f"Vmim cuts {pcell['mim_contacts']}")

    header = [f"{version}, check: SG13_dev cmim w=10u l=10u is {um(check[0])} × {um(check[1])} um, as expected"]
    return header, lines, notes


def sky130_mim_table(build):
    rc = magic_rc()
    version = magic_version()
    tech = technology.load("sky130")
    requests = [MAGIC_MIM_CHECK] + [magic_mim_request(tech, specimen) for specimen in mim_array.SPECIMENS]
    kit, cells = place_magic_mims(rc, requests)
    measured = check_magic_mim_placement(cells)

    lines = [MIM_COLUMNS.format(kit="Magic cap_mim_m3_1"), "|---" * 12 + "|"]
    notes = []
    for specimen in mim_array.SPECIMENS:
        name = specimens.cell_name(tech, specimen)
        cell = specimen_box(tech, specimen, build)
        entry = cells[name, "mim"]
        if "refused" in entry:
            limits = entry["refused"]
            reason = (f"w {limits['wmin']:g} to {limits['wmax']:g} um and l {limits['lmin']:g} to "
                      f"{limits['lmax']:g} um")
            lines.append(mim_row(tech, specimen, cell, f"refused by Magic, which takes {reason}"))
            notes.append(f"{name}: Magic {tech.MIM} w={limits['w']:g} l={limits['l']:g} is outside "
                         f"the generator's range ({reason})")
            continue
        lines.append(mim_row(tech, specimen, cell, entry["mask"]))
        kept = entry["kept"]
        notes.append(f"{name}: Magic {tech.MIM} w={kept['w']:g} l={kept['l']:g} nx={kept['nx']:g} "
                     f"ny={kept['ny']:g} dummy={kept['dummy']:g}, Magic box "
                     f"{um(entry['width'])} × {um(entry['height'])} um")

    header = [f"Magic {version}, {kit}, check: cap_mim_m3_1 w=10 l=10 is "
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
        mim_tables = {"ihp-sg13g2": sg13g2_mim_table(args.build), "sky130": sky130_mim_table(args.build)}
        groups = {kit: group_rows(technology.load(kit), args.build) for kit in ("ihp-sg13g2", "sky130")}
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
        print(f"## Matched groups and cascodes, {kit}")
        print()
        print("\n".join(groups[kit]))
    for kit in ("ihp-sg13g2", "sky130"):
        print()
        print(f"## Straps and gate contacts, {kit}")
        print()
        print("\n".join(cost_rows(technology.load(kit))))
    for kit, (mim_header, mim_lines, mim_notes) in mim_tables.items():
        print()
        print(f"## MIM arrays, {kit}")
        print()
        print("\n".join(mim_lines))
        print()
        print("\n".join(mim_header + mim_notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
