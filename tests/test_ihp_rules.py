import math
import random
import tomllib

import klayout.db as kdb
import pytest

from tiles import build, specimens, tech as technology
from tiles.checks import ihp_rules
from tiles.checks.layout import CheckError, read
from tiles.ota import layout

from conftest import CASES

TECH = technology.load("ihp-sg13g2")
TABLE = tomllib.loads((CASES / "ihp_rules.toml").read_text())
CASE = {case["name"]: case for case in TABLE["case"]}


def draw(case, path, reverse=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["name"])
    shapes = case["shapes"][::-1] if reverse else case["shapes"]
    for name, *corners in shapes:
        index = layout.layer(*TABLE["layers"][name])
        top.shapes(index).insert(kdb.Box(*(round(value * 1000) for value in corners)))
    layout.write(str(path))
    return path


def results(case, tmp_path, reverse=False):
    path = draw(case, tmp_path / f"{case['name']}{'_reversed' if reverse else ''}.gds", reverse)
    return {result.rule: result for result in ihp_rules.check_file(path, TECH)}


# CASES

@pytest.mark.parametrize("name", CASE)
def test_case(name, tmp_path):
    found = results(CASE[name], tmp_path)
    for expected in CASE[name]["expect"]:
        result = found[expected["rule"]]
        assert result.status == expected["status"], result
        if "value" in expected:
            assert result.value / 1000 == pytest.approx(expected["value"], abs=1e-5)
        if "margin" in expected:
            assert result.margin / 1000 == pytest.approx(expected["margin"], abs=1e-5)
        if "where" in expected:
            assert result.where == pytest.approx(tuple(expected["where"]), abs=1e-5)
        assert expected.get("note", "") in result.note
        if result.status == "none":
            assert result.value is None and result.margin is None


@pytest.mark.parametrize("name", CASE)
def test_order_of_shapes_does_not_matter(name, tmp_path):
    assert results(CASE[name], tmp_path) == results(CASE[name], tmp_path, reverse=True)


def test_far_corner_against_hand_calculation(tmp_path):
    result = results(CASE["lu_corner_at_limit"], tmp_path)["LU.b"]
    assert result.value == math.hypot(13000 - 1000, 17000 - 1000) == 20000
    result = results(CASE["lu_corner_past"], tmp_path)["LU.b"]
    assert result.value == math.hypot(13005 - 1000, 17000 - 1000)


def test_worst_point_inside_the_area(tmp_path):
    result = results(CASE["lu_worst_inside_area"], tmp_path)["LU.b"]
    assert result.value == pytest.approx(math.hypot(15000, 15000), abs=ihp_rules.TOLERANCE)
    assert result.margin < 0


def disc(radius, outside, sides=720):
    # vertices on the circle give a polygon inside the disc, edges on it one that covers it
    reach = radius / math.cos(math.pi / sides) if outside else radius
    snap = math.ceil if outside else math.floor
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        x, y = reach * math.cos(angle), reach * math.sin(angle)
        points.append(kdb.Point(math.copysign(snap(abs(x)), x), math.copysign(snap(abs(y)), y)))
    return kdb.Polygon(points)


MEASURED = [name for name, case in CASE.items() if case["expect"][0]["rule"] == "LU.b" and "note" not in case["expect"][0]]


@pytest.mark.parametrize("name", MEASURED)
def test_grown_ties_agree(name, tmp_path):
    layout = read(draw(CASE[name], tmp_path / f"{name}.gds"))
    n_plus, ties = ihp_rules.latchup_layers(layout, TECH)
    distance, _ = ihp_rules.farthest_point(n_plus, ties)
    assert (n_plus - ties.minkowski_sum(disc(distance + 2, outside=True))).is_empty()
    assert not (n_plus - ties.minkowski_sum(disc(distance - 2, outside=False))).is_empty()


def test_search_that_does_not_settle_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ihp_rules, "SEARCH_LIMIT", 0)
    with pytest.raises(CheckError, match="did not settle"):
        results(CASE["lu_worst_inside_area"], tmp_path)


# BROKEN INPUT

def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(CheckError):
        ihp_rules.check_file(tmp_path / "absent.gds", TECH)
    assert ihp_rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "could not run" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(2048))
    with pytest.raises(CheckError):
        ihp_rules.check_file(path, TECH)
    assert ihp_rules.main([str(path)]) == 1
    assert "could not run" in capsys.readouterr().out


def test_missing_build_fails(tmp_path, capsys):
    assert ihp_rules.main(["--build", str(tmp_path / "absent")]) == 1
    cells = len(specimens.for_kit(TECH, specimens.ALL)) + len(layout.block_names(TECH.KIT))
    assert f"{cells} cells, 0 passed, 0 failed, 0 with nothing to judge, {cells} could not run" in capsys.readouterr().out


# COMMAND LINE

def test_violation_fails_the_run(tmp_path, capsys):
    inside = draw(CASE["lu_inside"], tmp_path / "inside.gds")
    past = draw(CASE["m2e_past"], tmp_path / "past.gds")
    assert ihp_rules.main([str(inside)]) == 0
    assert ihp_rules.main([str(inside), str(past)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("past") and "Mn.e" in line and "FAIL" in line for line in lines)
    assert lines[-1] == "ihp rules: 2 cells, 1 passed, 1 failed, 10 with nothing to judge, 0 could not run"


@pytest.mark.slow
def test_specimens_and_ota_cells_pass(tmp_path, capsys):
    build.build("ihp-sg13g2", tmp_path)
    assert layout.main(["--kit", "ihp-sg13g2", "--out", str(tmp_path)]) == 0
    assert ihp_rules.main(["--build", str(tmp_path)]) == 0
    assert " 0 failed" in capsys.readouterr().out
