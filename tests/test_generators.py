import subprocess
import sys

import pytest

from tiles import build, tech as technology
from tiles.checks import layout as checks
from tiles.checks.layout import Device
from tiles.primitives.draw import GridError
from tiles.primitives.mos import mos
from tiles.tech import KitError, RuleError

from conftest import ROOT


def minimum(tech):
    return tech.RULES["gate_width"].nm, tech.RULES["gate_length"].nm


# SIZE LIMITS

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_minimum_size_draws(tech, kind, write_gds):
    width, length = minimum(tech)
    layout = checks.read(write_gds(mos(tech, "m", kind, width, length).drawing, "m"))
    assert checks.devices(layout, tech) == [Device(kind, width, length)]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_one_step_under_minimum(tech, kind):
    width, length = minimum(tech)
    with pytest.raises(RuleError, match=tech.RULES["gate_width"].name):
        mos(tech, "m", kind, width - tech.GRID.nm, length)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_one_step_under_minimum(tech, kind):
    width, length = minimum(tech)
    with pytest.raises(RuleError, match=tech.RULES["gate_length"].name):
        mos(tech, "m", kind, width, length - tech.GRID.nm)


# NARROW FINGERS

@pytest.mark.parametrize("fingers", [2, 4, 8])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_minimum_width_fingers_strapped(tech, kind, fingers, write_gds):
    width, length = minimum(tech)
    layout = mos(tech, "m", kind, width, length, fingers)
    assert layout.straps["s"][0].y1 + tech.METALS["metal2"]["space"].nm <= layout.straps["d"][0].y0

    # one via1 on every source and drain column
    via = next(cut["name"] for cut in tech.CUTS if cut["below"] == "metal1")
    for column in layout.strips["d"] + layout.strips["s"]:
        inside = [cut for cut in layout.drawing.shapes[via] if column.x0 <= cut.x0 and cut.x1 <= column.x1
                  and column.y0 <= cut.y0 and cut.y1 <= column.y1]
        assert len(inside) == 1
    assert len(layout.strips["d"]) + len(layout.strips["s"]) == fingers + 1

    drawn = checks.devices(checks.read(write_gds(layout.drawing, "m")), tech)
    assert drawn == [Device(kind, width, length)] * fingers


def test_wide_fingers_keep_straps_over_the_channel(tech):
    # 1 um fingers hold both straps, so the columns are not lengthened
    layout = mos(tech, "m", "nmos", 1000, minimum(tech)[1], 4)
    straps = layout.straps["d"] + layout.straps["s"]
    columns = layout.strips["d"] + layout.strips["s"]
    assert len({(column.y0, column.y1) for column in columns}) == 1
    assert all(columns[0].y0 <= strap.y0 and strap.y1 <= columns[0].y1 for strap in straps)


# GRID AND COUNTS

def test_width_off_grid(tech):
    width, length = minimum(tech)
    with pytest.raises(GridError):
        mos(tech, "m", "nmos", width + 1, length)


def test_length_off_grid(tech):
    width, length = minimum(tech)
    with pytest.raises(GridError):
        mos(tech, "m", "nmos", width, length + 1)


def test_fractional_width(tech):
    width, length = minimum(tech)
    with pytest.raises(GridError):
        mos(tech, "m", "nmos", float(width), length)


def test_no_fingers(tech):
    width, length = minimum(tech)
    with pytest.raises(RuleError):
        mos(tech, "m", "nmos", width, length, fingers=0)


def test_unknown_device_type(tech):
    width, length = minimum(tech)
    with pytest.raises(RuleError):
        mos(tech, "m", "nfet", width, length)


def test_unknown_gate_side(tech):
    width, length = minimum(tech)
    with pytest.raises(RuleError):
        mos(tech, "m", "nmos", width, length, gate_side="left")


# UNKNOWN KIT

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        technology.load("nokit")


def test_build_unknown_kit_writes_nothing(tmp_path):
    with pytest.raises(KitError):
        build.build("nokit", tmp_path / "out")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kits", [["nokit"], ["sky130", "nokit"]], ids=["alone", "after_a_good_kit"])
def test_build_command_unknown_kit(tmp_path, kits):
    command = [sys.executable, "-m", "tiles.build", "--out", str(tmp_path / "out")]
    for kit in kits:
        command += ["--kit", kit]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert list(tmp_path.iterdir()) == []
