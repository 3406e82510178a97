import copy
import json
from functools import cache

import klayout.db as kdb
import pytest

from tiles import tech as technology
from tiles.checks import counts, layout as checks
from tiles.primitives import mim_array
from tiles.primitives.draw import Box, Drawing
from tiles.primitives.guard_ring import with_tie
from tiles.primitives.mos import mos

TECH = technology.load("sky130")
CELL = "block_sky130"
GAP = 2000   # nm between the placed parts

CAPACITOR = {"primitive": "mim_array", "name": "ca", "kind": "mim", "tie": None, "rows": 1, "columns": 2,
             "ring": 1, "counts": {"A": 2}, "side": 0, "spacing": 0, "unit_ff": None}


def ringed(name, kind, dummies):
    return with_tie(TECH, mos(TECH, name, kind, 1000, 150, 2, dummies), kind, "ring")


def gate_boxes(part):
    """Gates of a placed row as diff x poly, in x order."""
    found = set()
    for diff in part.shapes["diff"]:
        for poly in part.shapes["poly"]:
            box = Box(max(diff.x0, poly.x0), max(diff.y0, poly.y0), min(diff.x1, poly.x1), min(diff.y1, poly.y1))
            if box.x0 < box.x1 and box.y0 < box.y1:
                found.add(box)
    return sorted(found, key=lambda box: box.x0)


def as_list(box):
    return [box.x0, box.y0, box.x1, box.y1]


@cache
def block():
    """Two NMOS rows and a PMOS row, each in its own ring, with a MIM array above, and their manifest."""
    drawing = Drawing(TECH, CELL)
    manifest = {"cell": CELL, "kit": "sky130", "rings": [], "dummies": [], "mim_units": []}

    # MOS ROWS
    x = 0
    for name, kind, dummies in (("M1", "nmos", 1), ("M2", "nmos", 0), ("M3", "pmos", 1)):
        part = ringed(name, kind, dummies)
        placed = Drawing(TECH, name)
        placed.place(part, x - part.bbox().x0, 0, ports=False)
        drawing.place(placed, ports=False)
        tap = "p" if kind == "nmos" else "n"
        manifest["rings"].append({"block": name, "tap": tap, "box": as_list(placed.bbox([TECH.TAP_LAYER]))})
        if dummies:
            gates = gate_boxes(placed)
            for gate in (gates[0], gates[-1]):
                manifest["dummies"].append({"block": name, "kind": kind, "box": as_list(gate)})
        x = placed.bbox().x1 + GAP

    # MIM ARRAY
    array = mim_array.layout(TECH, "ca", CAPACITOR)
    dy = drawing.bbox().y1 + GAP - array.bbox().y0
    drawing.place(array, 0, dy, ports=False)
    for letter, box in array.units:
        role = "dummy" if letter == mim_array.DUMMY else "capacitor"
        manifest["mim_units"].append({"block": "CA", "role": role, "box": as_list(box.shift(0, dy))})
    return drawing, manifest


@pytest.fixture
def intact(write_gds):
    drawing, manifest = block()
    return write_gds(drawing, CELL), copy.deepcopy(manifest)


def edited(path, tmp_path, shapes_to_delete):
    """A copy of the GDS without the top-cell shapes that the selector picks, layer by layer."""
    layout = checks.read(path)
    for layer, chosen in shapes_to_delete.items():
        index = layout.find_layer(kdb.LayerInfo(*TECH.LAYERS[layer]))
        for shape in list(layout.top_cell().shapes(index).each()):
            if chosen(shape.bbox()):
                shape.delete()
    copied = tmp_path / "edited" / path.name
    copied.parent.mkdir(exist_ok=True)
    layout.write(str(copied))
    return copied


def failures(path, manifest):
    return counts.block_failures(checks.read(path), TECH, manifest)


def entry(manifest, key, block, **fields):
    return next(item for item in manifest[key] if item["block"] == block
                and all(item[name] == value for name, value in fields.items()))


def within(box):
    outer = kdb.Box(*box)
    return lambda shape: outer.contains(shape.p1) and outer.contains(shape.p2)


# INTACT BLOCK

def test_intact_block_passes(intact):
    path, manifest = intact
    assert failures(path, manifest) == []
    assert (len(manifest["rings"]), len(manifest["dummies"]), len(manifest["mim_units"])) == (3, 4, 12)


def test_cli_passes(intact, tmp_path, capsys):
    path, manifest = intact
    written = tmp_path / f"{CELL}.counts.json"
    written.write_text(json.dumps(manifest))
    assert counts.main(["--gds", str(path), "--manifest", str(written)]) == 0
    assert capsys.readouterr().out == f"pass {CELL}: 3 rings, 4 dummies, 12 MIM units (10 dummy units) where meant\n"


# REMOVED OR MOVED

def test_removed_nmos_ring_found(intact, tmp_path):
    path, manifest = intact
    ring = entry(manifest, "rings", "M1")["box"]
    result = failures(edited(path, tmp_path, {TECH.TAP_LAYER: within(ring)}), manifest)
    assert result == ["1 closed p-tap rings, expected 2", f"p-tap ring of M1 missing at {ring}"]


@pytest.mark.parametrize("side", [0, -1], ids=["left", "right"])
def test_removed_dummy_found(intact, tmp_path, side):
    path, manifest = intact
    gate = [item for item in manifest["dummies"] if item["block"] == "M3"][side]["box"]
    centre = kdb.Box(*gate).center()

    def poly_line(box):
        return box.contains(centre) and box.height() > gate[3] - gate[1]

    result = failures(edited(path, tmp_path, {"poly": poly_line}), manifest)
    assert result == [f"pmos dummy of M3 missing at {gate}"]


def test_dummy_of_wrong_kind_found(intact):
    path, manifest = intact
    entry(manifest, "dummies", "M1")["kind"] = "pmos"
    assert failures(path, manifest)[0].startswith("pmos dummy of M1 missing")


def test_removed_mim_dummy_found(intact, tmp_path):
    path, manifest = intact
    unit = entry(manifest, "mim_units", "CA", role="dummy")["box"]
    result = failures(edited(path, tmp_path, {"mim": lambda box: list(counts.corners(box)) == unit}), manifest)
    assert result == ["11 MIM pieces, expected 12", f"dummy MIM unit of CA missing at {unit}"]


def test_ring_moved_one_step_found(intact):
    path, manifest = intact
    ring = entry(manifest, "rings", "M2")
    drawn = list(ring["box"])
    step = TECH.GRID.nm
    ring["box"] = [drawn[0] + step, drawn[1], drawn[2] + step, drawn[3]]
    assert failures(path, manifest) == [f"p-tap ring of M2 missing at {ring['box']}",
                                        f"p-tap ring at {drawn} is not in the manifest"]


def test_extra_ring_found(intact):
    path, manifest = intact
    ring = entry(manifest, "rings", "M3")
    manifest["rings"].remove(ring)
    assert failures(path, manifest) == ["1 closed n-tap rings, expected 0",
                                        f"n-tap ring at {ring['box']} is not in the manifest"]


# CHECKS THAT CANNOT RUN

def run(tmp_path, gds, text, capsys):
    written = tmp_path / "manifest.json"
    if text is not None:
        written.write_text(text)
    status = counts.main(["--gds", str(gds), "--manifest", str(written)])
    return status, capsys.readouterr().out


def test_missing_gds_fails(intact, tmp_path, capsys):
    status, out = run(tmp_path, tmp_path / "absent.gds", json.dumps(intact[1]), capsys)
    assert status == 1
    assert out.startswith("FAIL absent\n     could not run: ") and "no such GDS" in out


def test_missing_manifest_fails(intact, tmp_path, capsys):
    status, out = run(tmp_path, intact[0], None, capsys)
    assert status == 1 and "no such manifest" in out


def test_garbled_manifest_fails(intact, tmp_path, capsys):
    status, out = run(tmp_path, intact[0], json.dumps(intact[1])[:-7], capsys)
    assert status == 1 and "not JSON" in out


def without_rings(manifest):
    del manifest["rings"]


def unknown_kit(manifest):
    manifest["kit"] = "nokit"


def other_cell(manifest):
    manifest["cell"] = "ota_sky130"


def short_box(manifest):
    manifest["mim_units"][0]["box"] = manifest["mim_units"][0]["box"][:3]


def unknown_tap(manifest):
    manifest["rings"][0]["tap"] = "x"


@pytest.mark.parametrize("change, message", [
    (without_rings, "lacks rings"),
    (unknown_kit, "unknown kit 'nokit'"),
    (other_cell, "for cell ota_sky130, the GDS top cell is block_sky130"),
    (short_box, "mim_units entry 1 (CA) has box"),
    (unknown_tap, "has tap 'x', expected p or n"),
], ids=lambda value: getattr(value, "__name__", None))
def test_bad_manifest_fails(intact, tmp_path, capsys, change, message):
    path, manifest = intact
    change(manifest)
    status, out = run(tmp_path, path, json.dumps(manifest), capsys)
    assert status == 1
    assert out.startswith(f"FAIL {CELL}\n     could not run: ") and message in out
