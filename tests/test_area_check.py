import json

import gdstk
import pytest

from tiles.checks.area import compare, main
from tiles.checks.layout import CheckError
from tiles.primitives.draw import new_library

CELL = "block_sky130"
AREA = 50.0   # um2, the 10 um x 5 um box of the two rectangles


@pytest.fixture
def gds(tmp_path):
    library = new_library()
    cell = library.new_cell(CELL)
    cell.add(gdstk.rectangle((0, 0), (6, 5), layer=68, datatype=20))
    cell.add(gdstk.rectangle((4, 1), (10, 3), layer=69, datatype=20))
    # a label beyond the shapes, which the box leaves out
    cell.add(gdstk.Label("b", (12, 7), layer=68, texttype=5))
    path = tmp_path / f"{CELL}.gds"
    library.write_gds(str(path))
    return path


def write_report(path, figures):
    path.write_text(json.dumps({"name": CELL, "verdict": "PASS", "figures": figures}))
    return path


# COMPARISON

@pytest.mark.parametrize("reported, passed", [
    (AREA, True),
    (AREA * (1 + 0.9e-3), True),
    (AREA * (1 + 1.1e-3), False),
    (AREA * (1 - 1.1e-3), False),
], ids=["exact", "rounded", "above", "below"])
def test_box_against_report(gds, tmp_path, reported, passed):
    report = write_report(tmp_path / "report.json", {f"{CELL}.area_um2": reported})
    result = compare(gds, report, CELL)
    assert result.gds == pytest.approx(AREA)
    assert result.passed is passed


def test_command_line(gds, tmp_path, capsys):
    report = write_report(tmp_path / "report.json", {f"{CELL}.area_um2": AREA + 1})
    assert main(["--gds", str(gds), "--report", str(report), "--cell", CELL]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL {CELL}: GDS box 50.00 um2, signoff 51.00 um2, difference -1.0000")

    write_report(report, {f"{CELL}.area_um2": AREA})
    assert main(["--gds", str(gds), "--report", str(report), "--cell", CELL]) == 0
    assert capsys.readouterr().out == f"pass {CELL}: GDS box 50.00 um2, signoff 50.00 um2\n"


# UNREADABLE INPUT

@pytest.mark.parametrize("text, message", [
    (None, "no such report"),
    ("{figures: ", "not JSON"),
    (json.dumps({"verdict": "PASS"}), "no figures"),
    (json.dumps({"figures": {"other_sky130.area_um2": AREA}}), f"no figure {CELL}.area_um2"),
    (json.dumps({"figures": {f"{CELL}.area_um2": "50.0"}}), "not a number"),
], ids=["missing", "garbled", "no_figures", "no_entry", "text_value"])
def test_bad_report(gds, tmp_path, capsys, text, message):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(CheckError, match=message):
        compare(gds, report, CELL)
    assert main(["--gds", str(gds), "--report", str(report), "--cell", CELL]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL {CELL}: could not run: {report}")


@pytest.mark.parametrize("content, message", [
    (None, "no such GDS"),
    (b"not a stream file", "not a readable GDS"),
], ids=["missing", "garbled"])
def test_bad_gds(tmp_path, content, message):
    path = tmp_path / f"{CELL}.gds"
    if content is not None:
        path.write_bytes(content)
    report = write_report(tmp_path / "report.json", {f"{CELL}.area_um2": AREA})
    with pytest.raises(CheckError, match=message):
        compare(path, report, CELL)
