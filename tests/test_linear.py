import cmath
import dataclasses
import math
import os
import re
import subprocess
import tomllib

import pytest

from tiles.ota import linear, netlist, operating, pz_bench
from tiles.ota.command import BenchError
from tiles.ota.netlist import CAPACITORS, CONNECTIONS

from conftest import CASES, ROOT, printed_figures, write_raw

KIT = "sky130"
CANNED = {kit: tomllib.loads((CASES / f"linear_{tag}.toml").read_text())["device"]["M2b"]
          for kit, tag in (("sky130", "sky130"), ("ihp-sg13g2", "sg13g2"))}
M2B_NETS = ("nb", "vbnc", "na", "vss")
UNIT_F = 2.5e-13


figures = printed_figures


def schematic():
    return netlist.subckt(KIT, netlist.load_sizes(KIT))


def found_all():
    return operating.instances(schematic(), KIT, tuple(CONNECTIONS))


def canned_values(found, kit=KIT):
    """Printed values of every MOS instance as the canned M2b, and of every MIM unit."""
    values = {}
    for name in (name for name in found if name in CONNECTIONS):
        for instance in found[name]:
            values.update({operating.vector(instance, quantity): str(value)
                           for quantity, value in CANNED[kit].items()})
    for name in CAPACITORS:
        values.update({operating.vector(instance, "c"): str(UNIT_F) for instance in found[name]})
    return values


# ELEMENTS OF ONE DEVICE, BY HAND
# cgs 200 + 25, cgd 1 + 26, cgb 301.5 - 225 - 27 (49 intrinsic, 0.5 overlap),
# cdb 16 + 3, csb 17 + 6, cds 2 fF; cm -80 + 1, cmb -10 + 3, cmx -40 + 49 fF
# over the 1 nH of the derivative nodes

HAND = {
    "sky130": [
        "Gm_XM2b nb na vbnc na 0.003",
        "Gmb_XM2b nb na vss na 0.0006",
        "Gds_XM2b nb na nb na 3e-05",
        "Cgs_XM2b vbnc na 2.25e-13",
        "Cgd_XM2b vbnc nb 2.7e-14",
        "Cgb_XM2b vbnc vss 4.95e-14",
        "Cdb_XM2b nb vss 1.9e-14",
        "Csb_XM2b na vss 2.3e-14",
        "Cds_XM2b nb na 2e-15",
        "Gcm_XM2b nb na ddt_vbnc ddt_na -7.9e-05",
        "Gcmb_XM2b nb na ddt_vss ddt_na -7e-06",
        "Gcmx_XM2b vss na ddt_vbnc ddt_vss 9e-06",
    ],
}
# PSP has no gate-bulk overlap, so cgb is the intrinsic 49 fF alone
HAND["ihp-sg13g2"] = [line.replace("4.95e-14", "4.9e-14") for line in HAND["sky130"]]


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_device_lines_by_hand(kit):
    assert linear.element_lines("XM2b", M2B_NETS, linear.small_signal(kit, CANNED[kit])) == HAND[kit]


def swapped_gate_and_drain(kit):
    drain, gate, source, body = M2B_NETS
    return linear.element_lines("XM2b", (gate, drain, source, body), linear.small_signal(kit, CANNED[kit]))


def negative_gm(kit):
    device = linear.small_signal(kit, CANNED[kit])
    return linear.element_lines("XM2b", M2B_NETS, dataclasses.replace(device, gm=-device.gm))


def other_kit_signs(kit):
    other = "ihp-sg13g2" if kit == "sky130" else "sky130"
    return linear.element_lines("XM2b", M2B_NETS, linear.small_signal(other, {**CANNED[kit], **{
        name: value for name, value in CANNED[other].items() if name not in CANNED[kit]}}))


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
@pytest.mark.parametrize("mistake", [swapped_gate_and_drain, negative_gm, other_kit_signs])
def test_hand_lines_catch_a_mistake(kit, mistake):
    assert mistake(kit) != HAND[kit]


def test_source_tied_body_writes_no_body_elements():
    lines = linear.element_lines("XM1b", ("na", "inp", "tail", "tail"), linear.small_signal(KIT, CANNED[KIT]))
    assert not [line for line in lines if line.split()[0].startswith(("Gmb_", "Csb_", "Gcmb_", "Gcmx_"))]
    assert "Cgb_XM1b inp tail 4.95e-14" in lines


# A transcapacitance must draw c dv/dt from its net: with 1 pF on the slope of
# v(a) into 1 kohm, v(out) is -j 2 pi f 1 pF 1 kohm for 1 V at a.

def test_transcapacitance_draws_c_dv_dt(tmp_path):
    device = linear.SmallSignal(gm=0, gmbs=0, gds=0, cgs=0, cgd=0, cgb=0, cdb=0, csb=0, cds=0,
                                cm=1e-12, cmb=0, cmx=0)
    lines = [line for line in linear.element_lines("XT", ("out", "a", "s", "b"), device) if line.startswith("Gcm_")]
    deck = ["* transcapacitance", "Vin a 0 dc 0 ac 1", "Vs s 0 dc 0", "R1 out 0 1k", *lines,
            *linear.derivative_lines("a"), *linear.derivative_lines("s"),
            ".control", "set numdgt=12", "ac lin 1 100meg 100meg", "print real(v(out)) imag(v(out))", ".endc", ".end", ""]
    (tmp_path / "transcap.sp").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "transcap.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    printed = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M)}
    assert printed["real(v(out))"] == pytest.approx(0, abs=1e-9)
    assert printed["imag(v(out))"] == pytest.approx(-2 * math.pi * 1e8 * 1e-12 * 1e3, rel=1e-6)


# THE WHOLE EQUIVALENT

def whole_subcircuit():
    found = found_all()
    values = canned_values(found)
    return linear.subcircuit(KIT, linear.device_values(KIT, values, found), linear.mim_units(values, found)), found


def test_every_device_and_unit_is_written_on_its_nets():
    text, found = whole_subcircuit()
    lines = text.splitlines()
    assert lines[0].startswith("* ota_sky130_linear, generated by python -m tiles.ota.linear")
    assert lines[1] == ".subckt ota_sky130_linear inp inn out ibias vdd vss"
    for name, (kind, drain, gate, source, body) in CONNECTIONS.items():
        assert f"Gm_X{name} {drain} {source} {gate} {source} 0.003" in lines
    units = [line for line in lines if line.startswith("C_X")]
    assert len(units) == sum(len(found[name]) for name in CAPACITORS)
    assert "C_XCA1 na out 2.5e-13" in units and "C_XCC1 nc out 2.5e-13" in units
    names = [line.split()[0].lower() for line in lines if line and line[0] not in "*."]
    assert len(names) == len(set(names))


def test_every_watched_node_has_its_derivative():
    text, _ = whole_subcircuit()
    lines = text.splitlines()
    watched = {word for line in lines if line.startswith("Gc") for word in line.split()[3:5]}
    defined = {line.split()[2] for line in lines if line.startswith("Gddt_")}
    assert watched == defined
    assert "Lddt_nb ddt_nb 0 1e-09" in lines


def test_linear_deck_holds_inn_and_drives_inp():
    deck = linear.linear_deck(KIT, "check", "linear.spice", 6e-12, ["pz inp 0 out 0 vol pz"]).splitlines()
    assert deck[0] == "* check"
    for line in ("Vin inp 0 dc 0 ac 1", "Vinn inn 0 dc 0", "Xdut inp inn out ibias vdd 0 ota_sky130_linear",
                 "Cload out 0 6e-12"):
        assert line in deck


# VALUES THAT MUST FAIL

@pytest.mark.parametrize("vector, value, message", [
    ("xm2b_cdg", None, "missing"),
    ("xm7a_gmbs", None, "missing"),
    ("xca3_c", None, "missing"),
    ("xm4_cbs", "-6e-15x", "not a number"),
    ("xm3b_gm", "nan", "not finite"),
])
def test_missing_or_garbled_value_fails(vector, value, message):
    found = found_all()
    values = canned_values(found)
    if value is None:
        del values[vector]
    else:
        values[vector] = value
    with pytest.raises(BenchError, match=message):
        linear.subcircuit(KIT, linear.device_values(KIT, values, found), linear.mim_units(values, found))


@pytest.mark.parametrize("quantity", ["gm", "gds"])
def test_device_without_gain_fails(quantity):
    found = found_all()
    values = canned_values(found)
    values[operating.vector("XM5", quantity)] = "0"
    with pytest.raises(BenchError, match="XM5"):
        linear.device_values(KIT, values, found)


def test_every_mos_is_found_by_its_nets():
    found = found_all()
    assert all(found[name] == [f"X{name}"] for name in CONNECTIONS)


# SWEEPS

def write_sweep(path, sweep):
    rows = [" frequency v(out) v(out)"]
    rows += [f" {frequency!r} {value.real!r} {value.imag!r}" for frequency, value in zip(sweep.frequencies, sweep.values)]
    path.write_text("\n".join(rows) + "\n")


def test_sweep_is_read_back(tmp_path):
    sweep = one_pole()
    write_sweep(tmp_path / "ac.txt", sweep)
    assert linear.read_sweep(tmp_path / "ac.txt") == sweep


@pytest.mark.parametrize("case, message", [
    ("linear_ac_garbled.txt", "unparsed"),
    ("linear_ac_nan.txt", "unparsed"),
    ("missing.txt", "was not written"),
    ("linear_sky130.toml", "no wrdata header"),
])
def test_garbled_or_missing_sweep_fails(case, message):
    with pytest.raises(BenchError, match=message):
        linear.read_sweep(CASES / case)


# VALIDATION
# A one-pole stand-in for the full netlist, 60 dB and 10 kHz, so its gain is
# -20 dB at 100 MHz; the sweep runs 1 Hz to 5 GHz at 100 points a decade.

FREQUENCIES = tuple(10 ** (index / 100) for index in range(0, 970))


def one_pole():
    return linear.Sweep(FREQUENCIES, tuple(1000 / (1 + 1j * frequency / 1e4) for frequency in FREQUENCIES))


def with_errors(sweep, errors):
    """`sweep` with each point at the frequency nearest a key multiplied by its factor."""
    values = list(sweep.values)
    for frequency, factor in errors.items():
        index = min(range(len(FREQUENCIES)), key=lambda item: abs(math.log(FREQUENCIES[item] / frequency)))
        values[index] *= factor
    return linear.Sweep(sweep.frequencies, tuple(values))


def decibels(value):
    return 10 ** (value / 20)


def degrees(value):
    return cmath.exp(1j * math.radians(value))


def test_limit_is_where_the_full_netlist_falls_20_db_under_unity():
    validation = linear.compare(one_pole(), one_pole())
    assert validation.limit_hz == pytest.approx(1e8, rel=0.03)
    assert validation.gain_error_db == pytest.approx(0, abs=1e-12)
    assert validation.phase_error_deg == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("error, passes", [
    (decibels(0.49), True), (decibels(0.51), False), (decibels(-0.49), True), (decibels(-0.51), False),
    (degrees(2.9), True), (degrees(3.1), False), (degrees(-2.9), True), (degrees(-3.1), False),
])
def test_validation_just_inside_and_just_past_each_tolerance(error, passes):
    validation = linear.compare(one_pole(), with_errors(one_pole(), {5e7: error}))
    if passes:
        linear.check(validation)
    else:
        with pytest.raises(BenchError, match="off the full netlist"):
            linear.check(validation)


def test_errors_past_the_limit_are_not_judged():
    validation = linear.compare(one_pole(), with_errors(one_pole(), {1e9: decibels(10) * degrees(45)}))
    linear.check(validation)


@pytest.mark.parametrize("order", [1, -1], ids=["larger first", "larger last"])
def test_worst_error_is_reported_in_either_order(order):
    frequencies = (1e3, 1e6)[::order]
    errors = {frequencies[0]: decibels(0.3) * degrees(2.0), frequencies[1]: decibels(-0.2) * degrees(-2.5)}
    validation = linear.compare(one_pole(), with_errors(one_pole(), errors))
    assert validation.gain_error_db == pytest.approx(0.3)
    assert validation.gain_error_at_hz == pytest.approx(frequencies[0], rel=0.03)
    assert validation.phase_error_deg == pytest.approx(2.5)
    assert validation.phase_error_at_hz == pytest.approx(frequencies[1], rel=0.03)


def test_full_netlist_that_never_falls_20_db_under_unity_fails():
    flat = linear.Sweep(FREQUENCIES, tuple(1000 + 0j for _ in FREQUENCIES))
    with pytest.raises(BenchError, match="never falls"):
        linear.compare(flat, flat)


@pytest.mark.parametrize("side", ["full", "linear"])
def test_point_without_output_fails(side):
    dead = with_errors(one_pole(), {1e3: 0})
    pair = (dead, one_pole()) if side == "full" else (one_pole(), dead)
    with pytest.raises(BenchError, match="no output"):
        linear.compare(*pair)


def test_sweeps_on_other_frequencies_fail():
    shifted = linear.Sweep(tuple(frequency * 1.001 for frequency in FREQUENCIES), one_pole().values)
    with pytest.raises(BenchError, match="do not share"):
        linear.compare(one_pole(), shifted)
    with pytest.raises(BenchError, match="do not share"):
        linear.compare(one_pole(), linear.Sweep(FREQUENCIES[:-1], one_pole().values[:-1]))


# THE COMMAND WITH A STAND-IN FOR NGSPICE

def full_raw(path, found):
    """The canned values of every MOS, the layout's dummies included, and of every MIM unit, as the deck saves them."""
    others = operating.other_devices(schematic(), KIT, found)
    wanted = operating.readings(KIT, found, linear.read_quantities(KIT), others)
    values = {"v(inn)": 0.25007732855, "v(out)": 0.37507732855, "@cload[capacitance]": 6e-12}
    values.update({name: float(value) for name, value in canned_values(found).items()})

    # the layout's dummies read the canned values too
    values.update({operating.vector(instance, quantity): value for instance in others
                   for quantity, value in CANNED[KIT].items()})
    write_raw(path, {vector: values[key] for key, vector in wanted.items()})


@pytest.fixture
def prepare(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(schematic())

    def run(linear_sweep):
        ran = []

        def fake(folder, name, deck, log_file=False):
            ran.append(name)
            (folder / f"{name}.sp").write_text(deck)
            if name == "full":
                write_sweep(folder / "full_ac.txt", one_pole())
                full_raw(folder / "full.raw", found_all())
                return ""
            if name == "linear_ac":
                write_sweep(folder / "linear_ac.txt", linear_sweep)
                return ""
            raise AssertionError(f"the check ran {name}")
        monkeypatch.setattr(pz_bench, "run_ngspice", fake)
        monkeypatch.setattr(operating, "run_ngspice", fake)
        return pz_bench.prepared(KIT, tmp_path / "header.spice", path, tmp_path, 0.25), ran
    return run


def test_pz_bench_prints_the_check(prepare, capsys, tmp_path):
    _, ran = prepare(one_pole())
    assert ran == ["full", "linear_ac"]
    printed = figures(capsys.readouterr().out)
    assert printed["linear_gain_error_db"] == 0 and printed["linear_phase_error_deg"] == 0
    assert (tmp_path / "linear.spice").read_text().startswith("* ota_sky130_linear, generated by")


def test_pz_bench_fails_on_a_failed_check(prepare, capsys):
    with pytest.raises(BenchError, match="off the full netlist"):
        prepare(with_errors(one_pole(), {5e7: degrees(3.1)}))
    assert "linear_phase_error_deg = 3.1" in capsys.readouterr().out


# REAL RUN THROUGH SIGNOFF

@pytest.fixture(scope="module")
def real_run():
    run = subprocess.run(["signoff", "sim", "signoff/ota_sky130.toml", "pz_eigen", "--schematic", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / "ota_sky130.sim.pz_eigen" / "spec" / "pz_eigen" / "tt"
    return run, (folder / "command.log").read_text(), folder


def test_real_run_checks_the_equivalent_against_the_schematic(real_run):
    run, log, folder = real_run
    assert run.returncode == 0, run.stdout + run.stderr
    printed = figures(log)
    assert 0 <= printed["linear_gain_error_db"] < linear.GAIN_TOLERANCE_DB
    assert 0 <= printed["linear_phase_error_deg"] < linear.PHASE_TOLERANCE_DEG
    assert 500 < printed["linear_limit_mhz"] < 2000


# EXTRACTED WIRING

def test_wiring_capacitors_are_kept_as_they_are():
    text = schematic().replace(".ends", "Cw0 na out 8.4e-15\nCw1 nb vss 2f\n.ends")
    assert linear.wiring(text, KIT) == ["C_wire_Cw0 na out 8.4e-15", "C_wire_Cw1 nb vss 2f"]
    assert linear.wiring(schematic(), KIT) == []


def test_short_capacitor_line_fails():
    with pytest.raises(BenchError, match="unparsed capacitor line"):
        linear.wiring(schematic().replace(".ends", "Cw0 na out\n.ends"), KIT)
