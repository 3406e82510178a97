import random

import pytest

from tiles import build, specimens, tech as technology
from tiles.checks import run
from tiles.tech import KitError

from conftest import KITS

CELLS = sum(len(specimens.for_kit(technology.load(kit))) for kit in KITS)


@pytest.mark.slow
def test_both_kits_build_and_pass(tmp_path, capsys):
    for kit in KITS:
        build.build(kit, tmp_path)
    assert run.main(["--build", str(tmp_path)]) == 0
    assert f"{CELLS} passed, 0 failed" in capsys.readouterr().out


# BROKEN BUILDS

@pytest.fixture
def sky130_build(tmp_path):
    build.build("sky130", tmp_path)
    return tmp_path


def check_sky130(build_dir):
    return run.main(["--build", str(build_dir), "--kit", "sky130"])


def test_missing_build_fails(tmp_path, capsys):
    assert run.main(["--build", str(tmp_path / "absent")]) == 1
    assert f"0 passed, {CELLS} failed" in capsys.readouterr().out


def test_garbled_gds_fails(sky130_build, capsys):
    (sky130_build / "gds" / "nmos_ring_sky130.gds").write_bytes(random.Random(7).randbytes(2048))
    assert check_sky130(sky130_build) == 1
    assert "FAIL nmos_ring_sky130\n     could not run" in capsys.readouterr().out


def test_missing_schematic_fails(sky130_build, capsys):
    (sky130_build / "spice" / "nmos_min_sky130.spice").unlink()
    assert check_sky130(sky130_build) == 1
    assert "FAIL nmos_min_sky130\n     could not run" in capsys.readouterr().out


def test_dropped_dummy_fails(sky130_build, capsys):
    spice = sky130_build / "spice" / "nmos_dummy_sky130.spice"
    spice.write_text("".join(line for line in spice.read_text().splitlines(True) if not line.startswith("XMD1")))
    assert check_sky130(sky130_build) == 1
    assert "FAIL nmos_dummy_sky130" in capsys.readouterr().out


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError):
        run.main(["--build", str(tmp_path), "--kit", "nokit"])
