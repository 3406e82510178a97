import math
import shutil
import subprocess
import time
import tomllib

import numpy as np
import pytest

from tiles.ota import eigen, linear, operating, poles, pz_bench
from tiles.ota.command import BenchError, run_ngspice

from conftest import CASES, ROOT, printed_figures

PAPER = tomllib.loads((ROOT / "tests" / "fixtures" / "hybrid_cascode_tables.toml").read_text())["parameters"]
TWO_PI = 2 * math.pi


def case(name):
    return eigen.read_deck(CASES / name)


figures = printed_figures


# RC LADDER
# Two equal sections, x = sRC with RC = 1 us: v(out)/v(in) = 1 / (1 + 3x + x^2),
# so the poles are x = -(3 -+ sqrt 5) / 2, 60.79 kHz and 416.67 kHz, with no
# finite zero and a dc gain of 1.

def test_rc_ladder_by_hand():
    solution = eigen.solve(case("eigen_rc_ladder.sp"))
    time_constant = 1e3 * 1e-9
    low, high = ((3 - math.sqrt(5)) / 2, (3 + math.sqrt(5)) / 2)
    assert solution.roots.poles == pytest.approx([-low / (TWO_PI * time_constant), -high / (TWO_PI * time_constant)],
                                                 rel=1e-9)
    assert all(pole.imag == 0 for pole in solution.roots.poles)
    assert solution.roots.zeros == ()
    assert solution.gain == pytest.approx(1, rel=1e-12)


# TWO-STAGE AMPLIFIER
# gm1 1 mS into R1 100 kohm and C1 1 pF at a, gm2 10 mS into R2 10 kohm and
# C2 5 pF at out, Cc 1 pF from a to out. The node equations give
#   v(out)/v(in) = gm1 (gm2 - s Cc) / (a2 s^2 + a1 s + a0)
#   a0 = 1 / (R1 R2)                               = 1e-9
#   a1 = (C2 + Cc) / R1 + (C1 + Cc) / R2 + gm2 Cc  = 1.026e-14
#   a2 = C1 C2 + C1 Cc + C2 Cc                     = 1.1e-23
# so the dc gain is gm1 R1 gm2 R2 = +10000 (two inversions), the zero is at
# +gm2 / Cc = 1.5915 GHz in the right half plane, and the poles are the roots
# of the quadratic, -15.514 kHz and -148.43 MHz (the split-pole estimates
# a0 / (gm2 Cc) and gm2 Cc / a2 give 15.9 kHz and 144.7 MHz).

def test_two_stage_amplifier_by_hand():
    solution = eigen.solve(case("eigen_two_stage.sp"))
    a0 = 1 / (100e3 * 10e3)
    a1 = (5e-12 + 1e-12) / 100e3 + (1e-12 + 1e-12) / 10e3 + 10e-3 * 1e-12
    a2 = 1e-12 * 5e-12 + 1e-12 * 1e-12 + 5e-12 * 1e-12
    high = (-a1 - math.sqrt(a1 * a1 - 4 * a0 * a2)) / (2 * a2)
    low = a0 / (a2 * high)
    assert solution.roots.poles == pytest.approx([low / TWO_PI, high / TWO_PI], rel=1e-9)
    assert solution.roots.zeros == pytest.approx([10e-3 / 1e-12 / TWO_PI], rel=1e-9)
    assert solution.roots.zeros[0].real > 0
    assert solution.gain == pytest.approx(1e4, rel=1e-12)


def test_two_stage_roots_pass_the_pz_checks():
    found = eigen.roots(case("eigen_two_stage.sp"))
    operating.converged(found)
    assert found.warnings == ()
    assert [entry.kind for entry in pz_bench.entries(found)] == ["pole", "pole", "zero"]


# BEHAVIOURAL NETLIST OF THE POLE MODEL

def behavioural_deck(params):
    return "\n".join(["* behavioural OTA, inn held", poles.behavioural_netlist(params, "dut"),
                      "Vin inp 0 dc 0 ac 1", "Vinn inn 0 dc 0", "Vdd vdd 0 dc 0",
                      "Xdut inp inn out ibias vdd 0 dut", ".end", ""])


def test_behavioural_netlist_gives_the_pole_model_roots():
    found = eigen.roots(eigen.parse_deck(behavioural_deck(PAPER)))
    model = poles.roots(PAPER)
    for mine, theirs in ((found.poles, model["poles"]), (found.zeros, model["zeros"])):
        assert len(mine) == len(theirs)
        for root in mine:
            nearest = min(theirs, key=lambda other: abs(other - root))
            assert abs(root - nearest) <= 1e-6 * abs(nearest)
    operating.converged(found)
    assert [entry.kind for entry in pz_bench.entries(found)] == ["pole", "pole", "pole", "zero", "zero"]


def test_behavioural_dc_gain_is_the_model_gain():
    solution = eigen.solve(eigen.parse_deck(behavioural_deck(PAPER)))
    numerator, denominator = poles.polynomials(PAPER)
    assert solution.gain == pytest.approx(numerator[-1] / denominator[-1], rel=1e-9)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("name, message", [
    ("eigen_unknown_kind.sp", "e2 is of a kind that is not understood"),
    ("eigen_garbled_value.sp", "'10kk' is not a value"),
    ("eigen_no_output.sp", "no node out"),
    ("eigen_missing.sp", "cannot read"),
])
def test_unknown_kind_garbled_value_or_missing_output_fails(name, message):
    with pytest.raises(BenchError, match=message):
        eigen.roots(case(name))


TWO_STAGE = (CASES / "eigen_two_stage.sp").read_text()


@pytest.mark.parametrize("line, replacement, message", [
    ("Cc a out 1p", "Cc a out 1p\n.param k=1", r"\.param is not understood"),
    ("Cc a out 1p", "Cc a out 1p\nIb a vss 1u", "ib is of a kind"),
    ("Cc a out 1p", "Cc a out 1p ; Miller", "two nodes and a value"),
    ("Cc a out 1p", "Cc a out 1pF", "'1pf' is not a value"),
    ("G1 a vss in vss 1m", "G1 a vss in 1m", "four nodes and a value"),
    ("R2 out vss 10k", "R2 out vss 0", "r2 is zero"),
    ("Vin inp 0 dc 0 ac 1", "Vin inp 0 dc 0 ac 1\nVx inp2 0 ac 1", "one ac source, not 2"),
    ("Vin inp 0 dc 0 ac 1", "Vin inp 0 dc 0", "one ac source, not 0"),
    ("Vin inp 0 dc 0 ac 1", "Vin inp 0 sin 0 1 1k ac 1", "'sin' is not a value"),
    ("Vin inp 0 dc 0 ac 1", "Vin inp 0 dc 0 ac 1 0 1", "ac a magnitude and at most a phase"),
    ("Vin inp 0 dc 0 ac 1", "Vin inp 0 dc 0 0 ac 1", "not a source that is understood"),
    ("Xamp inp out 0 amp", "Xamp inp out amp", "2 nodes to the 3 ports"),
    ("Xamp inp out 0 amp", "Xamp inp out 0 opamp", "opamp is not defined"),
    (".endc\n", "", "no .endc"),
    (".ends amp", "", r"\.end inside amp"),
    ("Cc a out 1p", "Cc a out 1p\nCc a out 1p", "xamp.cc is defined more than once"),
])
def test_edited_two_stage_fails(line, replacement, message):
    assert line in TWO_STAGE
    with pytest.raises(BenchError, match=message):
        eigen.roots(eigen.parse_deck(TWO_STAGE.replace(line, replacement, 1)))


def test_floating_node_fails():
    text = TWO_STAGE.replace("C2 out vss 5p", "C2 out vss 5p\nCf out float 1p")
    with pytest.raises(BenchError, match="singular at dc"):
        eigen.roots(eigen.parse_deck(text))


def test_zero_at_dc_fails():
    text = "* highpass\nVin in 0 ac 1\nC1 in out 1n\nR1 out 0 1k\n.end\n"
    with pytest.raises(BenchError, match="zeros is singular at dc"):
        eigen.roots(eigen.parse_deck(text))


def test_circuit_without_capacitance_fails():
    text = "* divider\nVin in 0 ac 1\nR1 in out 1k\nR2 out 0 1k\n.end\n"
    with pytest.raises(BenchError, match="no finite pole"):
        eigen.roots(eigen.parse_deck(text))


def test_scale_suffixes_and_source_forms():
    text = "\n".join(["* values", "Vin in 0 ac 0.5 180", "Vdd dd 0 1.8", "Vb b 0 dc 1", "R1 in out 1meg",
                      "C1 out 0 2.5f", "R2 dd b 1.5k", "L1 b 0 3n", "R3 out 0 .1t", ".end"])
    values = {item.name: item.value for item in eigen.parse_deck(text).elements}
    assert values["r1"] == 1e6 and values["c1"] == pytest.approx(2.5e-15) and values["r2"] == 1.5e3
    assert values["l1"] == pytest.approx(3e-9) and values["r3"] == pytest.approx(1e11)
    assert values["vin"] == pytest.approx(-0.5) and values["vdd"] == 0 and values["vb"] == 0


def test_include_and_nested_instance_are_flattened(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt inner p q\nR1 p q 1k\n.ends\n"
                                          ".subckt outer a b\nXi a m inner\nC1 m b 1n\n.ends outer\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* nested\n.include cells.spice\nVin in 0 ac 1\nXo in 0 outer\nRout in out 1\n.end\n")
    circuit = eigen.read_deck(deck)
    nodes = {item.name: item.nodes for item in circuit.elements}
    assert nodes == {"xo.xi.r1": ("in", "xo.m"), "xo.c1": ("xo.m", "0"), "vin": ("in", "0"), "rout": ("in", "out")}


# INFINITE ROOTS
# A buffered pair of RC sections, 1 ohm and 1 F, then 1 ohm and C2. Column a
# of G^-1 C holds v(a), v(out) and the source's current, each 1 s, so the
# norm is sqrt 3 s while C2 stays small, and C2 / sqrt 3 is the second
# pole's ratio.

def buffered(capacitance):
    return eigen.parse_deck(f"* buffered RC pair\nVin in 0 ac 1\nR1 in a 1\nC1 a 0 1\nG1 out 0 a 0 -1\n"
                            f"R2 out 0 1\nC2 out 0 {capacitance!r}\n.end\n")


@pytest.mark.parametrize("ratio, poles_kept", [
    (eigen.FINITE_ABOVE * 1.05, 2),
    (eigen.FINITE_ABOVE * 0.95, None),
    (eigen.INFINITE_BELOW * 1.05, None),
    (eigen.INFINITE_BELOW * 0.95, 1),
])
def test_root_just_past_each_threshold(ratio, poles_kept):
    circuit = buffered(ratio * math.sqrt(3))
    if poles_kept is None:
        with pytest.raises(BenchError, match="cannot be told finite or infinite"):
            eigen.roots(circuit)
    else:
        found = eigen.roots(circuit)
        assert len(found.poles) == poles_kept
        assert found.poles[0] == pytest.approx(-1 / TWO_PI, rel=1e-9)


@pytest.mark.parametrize("ratio, kept", [
    (1.01e-9, True), (0.99e-9, None), (1.01e-12, None), (0.99e-12, False), (0.0, False),
])
def test_finite_at_each_threshold(ratio, kept):
    values = np.array([1.0, ratio])
    if kept is None:
        with pytest.raises(BenchError, match="cannot be told"):
            eigen.finite(values, 1.0, "poles")
    else:
        assert len(eigen.finite(values, 1.0, "poles")) == (2 if kept else 1)


# RESPONSE CHECK
# Moving a pole by a factor 1 + d moves the rebuilt response by d well above
# that pole, where the check runs to ten times the highest root.

def two_stage_system():
    circuit = case("eigen_two_stage.sp")
    return eigen.mna(circuit), eigen.solve(circuit)


@pytest.mark.parametrize("shift, passes", [(0.95e-6, True), (1.05e-6, False), (-0.95e-6, True), (-1.05e-6, False)])
def test_check_just_inside_and_just_past_its_tolerance(shift, passes):
    system, solution = two_stage_system()
    moved = solution.roots.poles[0] * (1 + shift)
    found = operating.Roots((moved, solution.roots.poles[1]), solution.roots.zeros, ())
    if passes:
        assert eigen.check(system, found, solution.gain).error < eigen.CHECK_TOLERANCE
    else:
        with pytest.raises(BenchError, match="off the direct solve"):
            eigen.check(system, found, solution.gain)


@pytest.mark.parametrize("wrong", ["sign of the zero", "doubled pole", "gain"])
def test_check_catches_a_wrong_root_or_gain(wrong):
    system, solution = two_stage_system()
    found, dc_gain = solution.roots, solution.gain
    if wrong == "sign of the zero":
        found = operating.Roots(found.poles, (-found.zeros[0],), ())
    elif wrong == "doubled pole":
        found = operating.Roots((found.poles[0], 2 * found.poles[1]), found.zeros, ())
    else:
        dc_gain = -dc_gain
    with pytest.raises(BenchError, match="off the direct solve"):
        eigen.check(system, found, dc_gain)


@pytest.mark.parametrize("order", [1, -1], ids=["larger first", "larger last"])
def test_worst_error_is_found_in_either_order(order):
    frequencies = np.array([1e3, 1e6, 1e9])
    direct = np.array([1.0, 2.0j, -3.0])
    rebuilt = direct * np.array([1 + 3e-7, 1 - 1e-7, 1 + 2e-7])[::order]
    worst = eigen.worst(frequencies, rebuilt, direct)
    assert worst.error == pytest.approx(3e-7, rel=1e-6)
    assert worst.at_hz == (1e3 if order == 1 else 1e9)


# COMMAND

def test_command_prints_gain_and_roots(capsys):
    assert eigen.main([str(CASES / "eigen_two_stage.sp")]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["dc_gain"] == pytest.approx(1e4)
    assert printed["pole_1_hz"] == pytest.approx(15514, rel=1e-4)
    assert printed["zero_1_hz"] == pytest.approx(1.5915e9, rel=1e-4)


def test_command_fails_on_a_bad_deck(capsys):
    assert eigen.main([str(CASES / "eigen_unknown_kind.sp")]) == 1
    assert "not understood" in capsys.readouterr().err


# REAL RUN
# The sky130 tt equivalent that the pz_eigen bench writes, swept by ngspice in
# its own ac deck and rebuilt from the roots.

GAIN_MATCH_DB = 0.01
PHASE_MATCH_DEG = 0.1


@pytest.fixture(scope="module")
def linear_run():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    started = time.time()
    subprocess.run(["signoff", "sim", "signoff/ota_sky130.toml", "pz_eigen", "--schematic", "--corner", "tt"],
                   cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / "ota_sky130.sim.pz_eigen" / "spec" / "pz_eigen" / "tt"
    assert (folder / "linear.spice").stat().st_mtime >= started - 1
    assert "linear_gain_error_db" in (folder / "command.log").read_text()
    return folder


def test_real_roots_match_ngspice_ac_sweep(linear_run, tmp_path):
    deck = (linear_run / "linear_ac.sp").read_text()
    assert deck.startswith("* ota_sky130_linear ac sweep")
    run_ngspice(tmp_path, "linear_ac", deck)
    sweep = linear.read_sweep(tmp_path / "linear_ac.txt")
    assert sweep.frequencies[0] == pytest.approx(1) and sweep.frequencies[-1] == pytest.approx(5e9)

    solution = eigen.solve(eigen.read_deck(tmp_path / "linear_ac.sp"))
    ratio = eigen.rebuilt(solution.roots, solution.gain, sweep.frequencies) / np.array(sweep.values)
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < GAIN_MATCH_DB
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < PHASE_MATCH_DEG

    operating.converged(solution.roots)
