import random
import shutil

import pytest

from tiles import build
from tiles.checks import kit_deck, kit_lvs
from tiles.checks.layout import CheckError

from conftest import CASES

KIT_CASES = CASES / "kit_lvs"
CELL = "nmos_min_sg13g2"


# NETLIST FOR THE DECK

def test_kit_netlist_letters_and_dropped_devices():
    converted = kit_deck.kit_netlist((KIT_CASES / "simulation.spice").read_text())
    assert converted == (KIT_CASES / "deck.cdl").read_text()


def test_kit_netlist_keeps_a_dummy_tied_on_three_terminals():
    line = "XMD1 s b b b sg13_lv_pmos w=1u l=0.5u ng=1"
    assert kit_deck.kit_netlist(line) == "M" + line[1:] + "\n"


# ONE CELL THROUGH THE DECK

@pytest.fixture(scope="module")
def cell_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_lvs")
    build.build("ihp-sg13g2", folder, "nmos_min")
    return folder


@pytest.fixture
def copied(cell_build, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(cell_build, folder)
    return folder


def run_with(cell_build, tmp_path, schematic):
    folder = tmp_path / "build"
    shutil.copytree(cell_build, folder)
    (folder / "spice" / f"{CELL}.spice").write_text(schematic)
    return kit_lvs.check_cell(CELL, folder, tmp_path / "runs")


def test_built_cell_passes(cell_build, tmp_path):
    schematic = (cell_build / "spice" / f"{CELL}.spice").read_text()
    assert run_with(cell_build, tmp_path, schematic) == []


def test_swapped_gate_and_source_fail(cell_build, tmp_path):
    schematic = (cell_build / "spice" / f"{CELL}.spice").read_text()
    line = next(line for line in schematic.splitlines() if line.startswith("XM1 "))
    drain, gate, source, body = line.split()[1:5]
    swapped = schematic.replace(line, line.replace(f" {gate} {source} ", f" {source} {gate} ", 1))
    assert swapped != schematic
    failures = run_with(cell_build, tmp_path, swapped)
    assert failures[0] == f"circuit {CELL}: matched with renamed ports"
    assert f"  port {gate} in the layout is paired with {source.upper()} in the schematic" in failures


def test_diode_connected_schematic_fails(cell_build, tmp_path):
    schematic = (cell_build / "spice" / f"{CELL}.spice").read_text()
    diode = schematic.replace("XM1 d g s b", "XM1 d d s b")
    assert diode != schematic
    failures = run_with(cell_build, tmp_path, diode)
    assert failures[0] == f"circuit {CELL}: NoMatch"


def test_schematic_of_subcircuit_calls_fails(copied, tmp_path):
    runs = tmp_path / "runs"
    (runs / CELL).mkdir(parents=True)
    kit_deck.run(copied / "gds" / f"{CELL}.gds", runs / CELL, netlist=copied / "spice" / f"{CELL}.spice")
    lvsdb = kit_deck.only_file(runs / CELL, "*.lvsdb", "LVS database")
    assert kit_deck.comparison_failures(lvsdb) == ["the schematic read by the deck holds no device"]


# BROKEN INPUTS

def test_missing_gds_fails(copied, tmp_path):
    (copied / "gds" / f"{CELL}.gds").unlink()
    with pytest.raises(CheckError, match="no such GDS"):
        kit_lvs.check_cell(CELL, copied, tmp_path / "runs")


def test_missing_schematic_fails(copied, tmp_path):
    (copied / "spice" / f"{CELL}.spice").unlink()
    with pytest.raises(CheckError, match="no such schematic"):
        kit_lvs.check_cell(CELL, copied, tmp_path / "runs")


def test_garbled_gds_fails(copied, tmp_path):
    (copied / "gds" / f"{CELL}.gds").write_bytes(random.Random(7).randbytes(2048))
    with pytest.raises(CheckError):
        kit_lvs.check_cell(CELL, copied, tmp_path / "runs")


def test_missing_and_garbled_database_fail(tmp_path):
    with pytest.raises(CheckError, match="no LVS database"):
        kit_deck.comparison_failures(tmp_path / "absent.lvsdb")
    with pytest.raises(CheckError, match="not a readable LVS database"):
        kit_deck.comparison_failures(KIT_CASES / "garbled.lvsdb")


def test_missing_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match="deck is missing"):
        kit_deck.deck_path()


def test_main_fails_on_a_missing_build(tmp_path, capsys):
    assert kit_lvs.main(["--build", str(tmp_path / "absent"), "--only", "nmos_min"]) == 1
    out = capsys.readouterr().out
    assert "FAIL nmos_min_sg13g2" in out and "0 passed, 1 failed" in out


def test_main_takes_the_ota_cells_and_fails_on_a_missing_build(tmp_path, capsys):
    assert kit_lvs.main(["--build", str(tmp_path / "absent"), "--only", "ota*"]) == 1
    out = capsys.readouterr().out
    for name in ("ota_sg13g2", "ota_contacted_sg13g2", "ota_smallest_sg13g2", "ota_u9_sg13g2"):
        assert f"FAIL {name}" in out
    assert "0 passed, 4 failed" in out


def test_main_fails_when_no_cell_matches(tmp_path, capsys):
    assert kit_lvs.main(["--build", str(tmp_path), "--only", "no_such_cell"]) == 1
    assert "no SG13G2 specimen or OTA cell matches 'no_such_cell'" in capsys.readouterr().out
