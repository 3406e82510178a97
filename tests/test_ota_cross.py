import re
import subprocess
import tomllib

import pytest

from tiles.ota import operating, poles
from tiles.ota.command import model_device, read_raw

from conftest import ROOT

PAPER = tomllib.loads((ROOT / "tests" / "fixtures" / "hybrid_cascode_tables.toml").read_text())["parameters"]
STEP_V = 1e-3


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def printed(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", text, re.M)
    assert match, f"{name} not printed"
    return float(match[1])


# DOMINANT POLE: .pz AGAINST AN AC SWEEP

def test_dominant_pole_of_pz_is_the_minus_3_db_frequency(tmp_path):
    circuit = "\n".join([poles.behavioural_netlist(PAPER, "dut"), "Vin inp 0 dc 0 ac 1", "Vinn inn 0 0",
                         "Vdd vdd 0 0", "Iref 0 ibias 0", "Xdut inp inn out ibias vdd 0 dut"])
    roots = operating.read_roots(ngspice(tmp_path, "pz", "\n".join([
        "* poles and zeros", circuit, ".control", "set numdgt=12", "pz inp 0 out 0 vol pz", "print all",
        ".endc", ".end", ""])))
    dominant = min(abs(pole) for pole in roots.poles)
    swept = ngspice(tmp_path, "ac", "\n".join([
        "* open loop gain", circuit, ".control", "ac dec 200 10 100meg", "let gain = vdb(out)",
        "let corner = gain[0] - 3", "meas ac f3db when vdb(out)=$&corner fall=1", "print f3db", ".endc", ".end",
        ""]))
    # the next pole sits 4000 times higher, so the -3 dB point is the dominant pole within 1 %
    assert printed(swept, "f3db") == pytest.approx(dominant, rel=0.01)


# GM4: OPERATING POINT AGAINST A FINITE DIFFERENCE

@pytest.fixture(scope="module")
def estimates_run():
    run = subprocess.run(["signoff", "sim", "signoff/ota_sky130.toml", "estimates", "--schematic", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build" / "signoff" / "ota_sky130.sim.estimates" / "spec" / "estimates" / "tt"


def test_gm4_of_the_operating_point_against_a_dc_sweep(estimates_run, tmp_path):
    folder = estimates_run
    gm4 = read_raw(folder / "operating.raw")[f"@{model_device('sky130', 'XM4', 'nmos')}[gm]"]
    bench = (folder / "operating.sp").read_text()
    setup = bench[:bench.index(".control")]
    levels = ngspice(tmp_path, "levels", setup + ".control\nop\nprint v(xdut.nb) v(out)\n.endc\n.end\n")
    gate = float(re.search(r"^v\(xdut\.nb\) = (\S+)", levels, re.M)[1])
    drain = float(re.search(r"^v\(out\) = (\S+)", levels, re.M)[1])

    # M4 alone at the OTA's gate and drain voltages, its gate stepped by +-1 mV
    line = next(line for line in (folder / "cells.spice").read_text().splitlines() if line.startswith("XM4 "))
    words = line.split()
    alone = " ".join(["XM4", "d", "g", "0", "0", *words[5:]])
    header = setup[:setup.index(".include", setup.index(".include") + 1)]
    swept = ngspice(tmp_path, "sweep", "\n".join([
        "* M4 alone", header, alone, f"Vd d 0 {drain}", f"Vg g 0 {gate}",
        ".control", f"dc Vg {gate - STEP_V} {gate + STEP_V} {STEP_V}",
        "let current = -i(Vd)", "let slope = (current[2] - current[0]) / (2 * 1e-3)", "print slope",
        ".endc", ".end", ""]))
    # BSIM4's reported gm comes out 7 % above the device's terminal slope here
    # (6.22 mS against 5.79 mS at tt), so 10 % is allowed; a factor of 2 or a
    # sign still fails
    assert printed(swept, "slope") == pytest.approx(gm4, rel=0.1)
