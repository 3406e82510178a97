import subprocess
import sys

import pytest

from tiles import build, tech as technology
from tiles.primitives.draw import GridError
from tiles.primitives.mos import mos
from tiles.tech import KitError, RuleError

from conftest import ROOT


def minimum(tech):
    return tech.RULES["gate_width"].nm, tech.RULES["gate_length"].nm


# SIZE LIMITS

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_minimum_size_draws(tech, kind):
    width, length = minimum(tech)
    layout = mos(tech, "m", kind, width, length)
    assert layout.drawing.shapes["poly"]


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
