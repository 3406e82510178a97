import json
import math
import re
import sys
import subprocess
import tomllib

import pytest

import numpy as np

from tiles.ota import eigen, linear, operating, poles, pz_bench, pz_scan
from tiles.ota.command import BenchError
from tiles.ota.pz_bench import Entry

from conftest import ROOT

PAPER = tomllib.loads((ROOT / "tests" / "fixtures" / "hybrid_cascode_tables.toml").read_text())["parameters"]
CELL = "dut"


def pz_run(folder, netlist, name):
    """The roots in Hz of a behavioural stand-in from inp to out, by the bench's .pz scan."""
    path = folder / f"{name}.spice"
    path.write_text(netlist)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name} from inp to out", f".include {path}",
                               "Vin inp 0 dc 0 ac 1", "Vinn inn 0 dc 0", "Vdd vdd 0 dc 0",
                               f"Xdut inp inn out ibias vdd 0 {CELL}", ".end", ""]))
    system = eigen.mna(eigen.read_deck(deck))
    frequencies = tuple(np.logspace(0, math.log10(5e9), 981))
    sweep = linear.Sweep(frequencies, tuple(eigen.response(system, frequencies)))
    return pz_scan.scan(folder, name, netlist, CELL, None, system, sweep).roots


def identified(folder, netlist, params):
    base = pz_bench.checked_roots(pz_run(folder, netlist, "base"))
    moved = {name: pz_bench.checked_roots(pz_run(folder, pz_bench.perturbed_netlist(netlist, CELL, name, params),
                                                 name))
             for name in pz_bench.PERTURBATIONS}
    return pz_bench.identify(pz_bench.model_shifts(params), pz_bench.tracked(base, moved))


# IDENTIFICATION ON THE MODEL'S OWN CIRCUIT

def test_each_root_of_table1_is_found_by_its_shifts(tmp_path):
    found = identified(tmp_path, poles.behavioural_netlist(PAPER, CELL), PAPER)
    for name, magnitude in poles.magnitudes(PAPER).items():
        assert found[name].magnitude == pytest.approx(magnitude, rel=1e-3)


def with_decoy(netlist, frequency_hz):
    """The stand-in with an RC pole on its input, which no perturbation moves."""
    capacitance = 1 / (2 * math.pi * 1e3 * frequency_hz)
    changed = netlist.replace("G1 na vss inp inn", "G1 na vss decoy inn")
    assert changed != netlist
    return changed.replace(f".ends {CELL}", f"Rdecoy inp decoy 1k\nCdecoy decoy vss {capacitance:.9g}\n.ends {CELL}")


@pytest.mark.parametrize("estimate, factor", [("p1", 0.92), ("p1", 1.08), ("p34", 1.05), ("p34", 1.08)])
def test_decoy_pole_within_10_percent_is_not_taken(tmp_path, estimate, factor):
    near = factor * poles.estimates(PAPER)[estimate]
    netlist = with_decoy(poles.behavioural_netlist(PAPER, CELL), near)
    decoys = [entry for entry in pz_bench.entries(pz_run(tmp_path, netlist, "decoy"))
              if entry.kind == "pole" and abs(entry.magnitude / near - 1) < 1e-3]
    assert len(decoys) == 1
    found = identified(tmp_path, netlist, PAPER)
    for name, magnitude in poles.magnitudes(PAPER).items():
        assert found[name].magnitude == pytest.approx(magnitude, rel=1e-3)


@pytest.mark.parametrize("estimate, factor", [("p2", 1.08), ("p34", 0.92)])
def test_decoy_too_close_to_tell_apart_fails_the_run(tmp_path, estimate, factor):
    # 8 % over p2 the decoy sits between z1 and p2, and 8 % under the pair it
    # follows the pair's root when c_b is raised
    netlist = with_decoy(poles.behavioural_netlist(PAPER, CELL), factor * poles.estimates(PAPER)[estimate])
    with pytest.raises(BenchError, match="follow one root|ambiguous"):
        identified(tmp_path, netlist, PAPER)


def test_decoy_under_p2_is_told_apart_by_its_shifts(tmp_path):
    # unscaled .pz gave up here, and the scan finds every root
    netlist = with_decoy(poles.behavioural_netlist(PAPER, CELL), 0.92 * poles.estimates(PAPER)["p2"])
    found = identified(tmp_path, netlist, PAPER)
    for name, magnitude in poles.magnitudes(PAPER).items():
        assert found[name].magnitude == pytest.approx(magnitude, rel=1e-3)


# CANNED ENTRIES

P2_SHIFTS = (-0.5, -0.5, 0.0, 0.0, 0.0)
ROOTS = {"true": Entry(complex(-190e6, 0), "pole", P2_SHIFTS),
         "decoy": Entry(complex(-200e6, 0), "pole", (0.0, 0.0, 0.0, 0.0, 0.0)),
         "twin": Entry(complex(-210e6, 0), "pole", (-0.45, -0.55, 0.0, 0.05, 0.0))}


@pytest.mark.parametrize("order", [("true", "decoy"), ("decoy", "true")])
def test_two_close_roots_in_either_order(order):
    found = pz_bench.identify({"p2": P2_SHIFTS}, [ROOTS[name] for name in order])
    assert found["p2"] is ROOTS["true"]


@pytest.mark.parametrize("order", [("true", "twin"), ("twin", "true")])
def test_two_roots_that_shift_alike_are_ambiguous(order):
    with pytest.raises(BenchError, match="ambiguous"):
        pz_bench.identify({"p2": P2_SHIFTS}, [ROOTS[name] for name in order])


def test_a_root_just_inside_and_just_past_the_acceptance():
    inside = Entry(complex(-1e8, 0), "pole", (-0.5 + pz_bench.ACCEPT - 0.01, -0.5, 0, 0, 0))
    past = Entry(complex(-1e8, 0), "pole", (-0.5 + pz_bench.ACCEPT + 0.01, -0.5, 0, 0, 0))
    assert pz_bench.identify({"p2": P2_SHIFTS}, [inside])["p2"] is inside
    with pytest.raises(BenchError, match="no pole shifts"):
        pz_bench.identify({"p2": P2_SHIFTS}, [past])


def test_no_root_of_the_kind_fails():
    with pytest.raises(BenchError, match="no zero"):
        pz_bench.identify({"z1": (0, -1, 0, 0, 0)}, [ROOTS["true"]])


def test_one_root_for_two_estimates_fails():
    shifts = {"p1": P2_SHIFTS, "p2": P2_SHIFTS}
    with pytest.raises(BenchError, match="both identified"):
        pz_bench.identify(shifts, [ROOTS["true"], ROOTS["decoy"]])


def test_pz_log_without_roots_fails():
    with pytest.raises(BenchError, match="no poles"):
        pz_bench.checked_roots(operating.read_roots("v(out) = 0.37\n"))


def test_mirrored_real_zeros_form_one_pair():
    found = pz_bench.grouped([complex(1.0e9, 0), complex(-1.05e9, 0), complex(-3e8, 0)], "zero")
    assert [entry.magnitude for entry in found] == pytest.approx([3e8, math.sqrt(1.05e18)])


# PLANTED FAULT

def test_doubled_p2_estimate_lands_outside_the_row(tmp_path):
    found = identified(tmp_path, poles.behavioural_netlist(PAPER, CELL), PAPER)
    right = pz_bench.ratios(poles.estimates(PAPER), found)
    assert pz_bench.failing(right) == []

    copy = tmp_path / "copy"
    subprocess.run(["cp", "-r", str(ROOT / "tiles"), str(copy / "tiles")], check=True, capture_output=True) \
        if copy.mkdir() is None else None
    patch = ROOT / "tests" / "faults" / "poles_p2_doubled.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    script = ("import json, sys, tomllib; from tiles.ota import poles; "
              "p = tomllib.load(open(sys.argv[1], 'rb'))['parameters']; print(json.dumps(poles.estimates(p)))")
    run = subprocess.run([sys.executable, "-c", script, str(ROOT / "tests" / "fixtures" / "hybrid_cascode_tables.toml")],
                         cwd=copy, capture_output=True, text=True, check=True)
    doubled = pz_bench.ratios(json.loads(run.stdout), found)
    assert doubled["p2"] == pytest.approx(2 * right["p2"], rel=1e-6)
    assert pz_bench.failing(doubled) == ["p2"]


# THE BENCH ON THE OTA

def test_netlist_without_m4_fails(tmp_path, monkeypatch, capsys):
    from tiles.ota import netlist as ota_netlist
    text = ota_netlist.subckt("sky130", ota_netlist.load_sizes("sky130"))
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("XM4 "))
    (tmp_path / "cells.spice").write_text(cut)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pz_bench.main(["--kit", "sky130"]) == 1
    assert "M4" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert pz_bench.main(["--kit", "sky130"]) == 2
    assert pz_bench.main(["--kit", "nokit"]) == 2


@pytest.fixture(scope="module")
def schematic_run():
    run = subprocess.run(["signoff", "sim", "signoff/ota_sky130.toml", "pz", "--schematic", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True)
    log = (ROOT / "build" / "signoff" / "ota_sky130.sim.pz" / "spec" / "pz" / "tt" / "command.log").read_text()
    return run, log


def test_bench_finds_accepted_runs_on_the_schematic(schematic_run):
    run, log = schematic_run
    assert "pz_pole_scale = " in log and "pz_zero_scale = " in log
    for name in ("p1", "p34"):
        match = re.search(rf"^{name}_ratio = (\S+)", log, re.M)
        assert match and pz_bench.LOWER <= float(match[1]) <= pz_bench.UPPER


@pytest.mark.xfail(strict=True, reason="no root shifts as the model's p2 and z23 do on the OTA at this sizing, so "
                                       "their rows print no ratio (miss:ota_sky130:pz_identification)")
def test_bench_prints_five_ratios_on_the_schematic(schematic_run):
    run, _ = schematic_run
    for name in poles.ESTIMATES:
        assert f"{name}_ratio=" in run.stdout


def test_each_estimate_is_judged_on_its_own():
    found = [ROOTS["true"], ROOTS["twin"], Entry(complex(-5e3, 0), "pole", (-0.5, -0.5, 0, 0, 1.0))]
    identified, problems = pz_bench.identify_each({"p1": (-0.5, -0.5, 0, 0, 1.0), "p2": P2_SHIFTS}, found)
    assert list(identified) == ["p1"] and identified["p1"] is found[2]
    assert list(problems) == ["p2"] and "ambiguous" in problems["p2"]


def test_eigen_study_on_the_schematic():
    run = subprocess.run(["signoff", "sim", "signoff/ota_sky130.toml", "pz_eigen", "--schematic", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True)
    log = (ROOT / "build" / "signoff" / "ota_sky130.sim.pz_eigen" / "spec" / "pz_eigen" / "tt" /
           "command.log").read_text()
    assert "linear_gain_error_db" in log
    for name in ("p1", "p34"):
        match = re.search(rf"^{name}_eigen_ratio = (\S+)", log, re.M)
        assert match and pz_bench.LOWER <= float(match[1]) <= pz_bench.UPPER
    # no root shifts as the paper's second pole does at this sizing, and its zero pair is not found
    assert "no pole shifts as the model's p2 does" in log
    assert "no zero shifts as the model's z23 does" in log


# CHOICE OF EQUIVALENT

LINEAR_TEXT = ".subckt ota_sky130_linear inp inn out ibias vdd vss\nCa vbp out 1p\nRb vbp vss 1k\n.ends ota_sky130_linear\n"


def fake_accepted(scale):
    run = pz_scan.Run(scale, (complex(-1e4, 0),), ())
    return pz_scan.Accepted(run, pz_scan.Run(scale, (complex(-1e9, 0),), ()), pz_scan.Fit(0, 0, 1e9), 1, 1, 1)


@pytest.fixture
def choose(monkeypatch, tmp_path):
    def run(failing, check_fails=False):
        scanned, checked = [], []

        def copy(kit, folder, name, text, load, first=None):
            scanned.append((name, first))
            if any(name.startswith(prefix) for prefix in failing):
                raise BenchError(f"{name}: no accepted .pz pair")
            return fake_accepted(0.01)

        def check(kit, folder, name, text, load, full):
            checked.append((name, "vss" in text.split("Ca ")[1].split()[0]))
            if check_fails:
                raise BenchError("the linear equivalent's phase is 3.2 degrees off")

        monkeypatch.setattr(pz_bench, "scanned_copy", copy)
        monkeypatch.setattr(pz_bench, "checked_equivalent", check)
        equivalent = pz_bench.Equivalent({name: 1e-12 for name in pz_bench.PERTURBATIONS}, LINEAR_TEXT, 6e-12, None)
        return pz_bench.scanned("sky130", tmp_path, equivalent), scanned, checked
    return run


def test_full_equivalent_is_taken_when_every_copy_has_a_pair(choose):
    (node, runs), scanned, checked = choose(failing=())
    assert node is None and checked == [] and len(runs) == 6
    assert scanned[0] == ("full_base", None)
    assert all(first == (0.01, 0.01) for _, first in scanned[1:])


def test_tied_equivalent_is_taken_where_a_full_copy_has_none(choose):
    (node, runs), scanned, checked = choose(failing=("full_r_b",))
    assert node == "vbp" and checked == [("vbp_tied", True)]
    assert [name for name, _ in scanned][-6:] == ["vbp_tied_base", *(f"vbp_tied_{name}" for name in pz_bench.PERTURBATIONS)]


def test_tied_equivalent_that_fails_its_check_is_never_scanned(choose):
    with pytest.raises(BenchError, match="full equivalent: full_c_b: no accepted .pz pair; vbp_tied equivalent: "
                                         "the linear equivalent's phase is 3.2 degrees off"):
        choose(failing=("full_c_b",), check_fails=True)


def test_no_pair_on_either_equivalent_fails(choose):
    with pytest.raises(BenchError, match="vbp_tied equivalent: vbp_tied_base: no accepted"):
        choose(failing=("full_base", "vbp_tied_base"))
