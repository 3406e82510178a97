import math
import subprocess
import tomllib

import pytest

from tiles.ota import netlist, operating, poles
from tiles.ota.command import BenchError

from conftest import CASES, ROOT, printed_figures, write_raw

KIT = "sky130"
CANNED = tomllib.loads((CASES / "operating_sky130.toml").read_text())["device"]
MHZ = 1e6


def schematic():
    return netlist.subckt(KIT, netlist.load_sizes(KIT))


def canned_values(devices=CANNED):
    return {operating.vector(f"X{name}", quantity): str(value)
            for name, read in devices.items() for quantity, value in read.items()}


def canned_parameters(devices=CANNED):
    found = operating.instances(schematic(), KIT)
    # each MIM unit of the canned log is 0.25 pF
    cm_a, cm_c = (2.5e-13 * len(found[name]) for name in ("CA", "CC"))
    return operating.parameters(operating.devices(KIT, canned_values(devices), found), 6e-12, cm_a, cm_c)


figures = printed_figures


# NODE VALUES

def test_node_b_by_hand():
    params = canned_parameters()
    # below: 3 mS x 33.3k x (100k || 50k) = 3.333M, above: 2 mS x 25k x 20k = 1M
    assert params["r_b"] == pytest.approx(769.23e3, rel=1e-3)
    # Cdb2 16 + Cgd2 (1 + 26) + Cdb3 30 + Cgd3 (3 + 36) + Cgg4 (60 + 9 + 10 + 1) fF
    assert params["c_b"] == pytest.approx(192e-15, rel=1e-3, abs=0)


def test_node_a_and_output_by_hand():
    params = canned_parameters()
    # 100k || 50k || (1M + 33.3k) / (3 mS x 33.3k)
    assert params["r_a"] == pytest.approx(7.8883e3, rel=1e-3)
    # 6 pF + Cdb4 12 + Cgd4 (4 + 10) + Cdb5 45 + Cgd5 (5 + 44) fF
    assert params["c_load"] == pytest.approx(6120e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("first, second", [("M2b", "M3b"), ("M6b", "M7b"), ("M4", "M5"), ("M1b", "M6b")])
def test_swapped_devices_move_a_parameter(first, second):
    hand = canned_parameters()
    swapped = canned_parameters(dict(CANNED, **{first: CANNED[second], second: CANNED[first]}))
    assert any(swapped[name] != pytest.approx(hand[name], rel=0.05, abs=0) for name in hand)


def test_parallel_instances_add_up():
    text = schematic()
    line = next(line for line in text.splitlines() if line.startswith("XM4 "))
    found = operating.instances(text.replace(line, f"{line}\n{line.replace('XM4 ', 'XM4x ', 1)}"), KIT)
    assert found["M4"] == ["XM4", "XM4x"]
    values = canned_values()
    values.update({operating.vector("XM4x", quantity): str(value) for quantity, value in CANNED["M4"].items()})
    device = operating.devices(KIT, values, found)
    assert device["M4"].gm == pytest.approx(12e-3)
    assert device["M4"].cgg == pytest.approx(160e-15, rel=1e-6, abs=0)


def test_finger_with_drain_and_source_named_the_other_way_is_found():
    text = schematic()
    line = next(line for line in text.splitlines() if line.startswith("XM1b "))
    turned = line.replace("XM1b na inp tail tail", "XM1bx tail inp na tail", 1)
    found = operating.instances(text.replace(line, f"{line}\n{turned}"), KIT)
    assert found["M1b"] == ["XM1b", "XM1bx"]


# NETLIST AND VALUES THAT MUST FAIL

@pytest.mark.parametrize("change, missing", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XM4 ")), "M4"),
    (lambda text: text.replace("XM4 out nb vss vss", "XM4 out nc vss vss"), "M4"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XCC")), "CC"),
    (lambda text: text.replace("XM3b nb vbpc nc vdd", "XM3b nb vbpc nc"), "M3b"),
    (lambda text: text.replace(".ends", ""), "no complete subcircuit"),
])
def test_missing_device_fails(change, missing):
    with pytest.raises(BenchError, match=missing):
        operating.instances(change(schematic()), KIT)


@pytest.mark.parametrize("name, value, message", [
    ("xm2b_gds", "3e-5x", "not a number"),
    ("xm3b_gm", "nan", "not finite"),
    ("xm4_cgg", None, "missing"),
])
def test_garbled_or_missing_value_fails(name, value, message):
    values = canned_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(BenchError, match=message):
        operating.devices(KIT, values, operating.instances(schematic(), KIT))


def test_each_value_is_read_under_its_bench_name(tmp_path, monkeypatch):
    found = operating.instances(schematic(), KIT)
    wanted = operating.readings(KIT, found)
    assert wanted["xm4_gm"] == "@m.xdut.xm4.msky130_fd_pr__nfet_01v8[gm]"
    assert wanted[operating.vector(found["CA"][0], "c")] == f"@c.xdut.{found['CA'][0].lower()}.c1[capacitance]"
    raw = {vector: float(index) for index, vector in enumerate(wanted.values())}
    deck = operating.operating_deck(KIT, "header.spice", "cells.spice", 0.25, "6p", wanted, "operating.raw")
    assert deck.count("@m.xdut.xm4.m") == len(operating.quantities(KIT)) and "write operating.raw" in deck

    monkeypatch.setattr(operating, "run_ngspice",
                        lambda folder, name, deck, log_file=False: write_raw(folder / f"{name}.raw", raw))
    values = operating.measured(tmp_path, "operating", deck, wanted)
    assert values["xm4_gm"] == raw[wanted["xm4_gm"]] and values["v(inn)"] == 0.0


def test_a_vector_missing_from_the_raw_file_fails(tmp_path, monkeypatch):
    wanted = operating.readings(KIT, operating.instances(schematic(), KIT))
    kept = {vector: 1.0 for vector in wanted.values() if "xm4" not in vector}
    monkeypatch.setattr(operating, "run_ngspice",
                        lambda folder, name, deck, log_file=False: write_raw(folder / f"{name}.raw", kept))
    with pytest.raises(BenchError, match=r"operating.raw holds no @m.xdut.xm4.*\[.*\] nor \d+ other vectors"):
        operating.measured(tmp_path, "operating", "* deck", wanted)


def test_a_raw_file_left_by_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    write_raw(tmp_path / "operating.raw", {"v(out)": 0.375})
    monkeypatch.setattr(operating, "run_ngspice", lambda folder, name, deck, log_file=False: "")
    with pytest.raises(BenchError, match="operating.raw was not written"):
        operating.measured(tmp_path, "operating", "* deck", {"v(out)": "v(out)"})


# POLE-ZERO OUTPUT

def test_pz_that_gave_up_fails():
    roots = operating.read_roots((CASES / "pz_gave_up.txt").read_text())
    assert len(roots.poles) == 3
    with pytest.raises(BenchError, match="did not converge"):
        operating.converged(roots)


def test_pz_without_roots_fails():
    roots = operating.read_roots((CASES / "pz_no_roots.txt").read_text())
    with pytest.raises(BenchError, match="no poles"):
        operating.converged(roots)


def test_pz_without_zeros_fails():
    text = (CASES / "pz_gave_up.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("Warning", "zero")))
    with pytest.raises(BenchError, match="no zeros"):
        operating.converged(operating.read_roots(text))


POLES = (complex(-1e3, 0), complex(-100 * MHZ, 0))


@pytest.mark.parametrize("count, passes", [(2, True), (3, False)])
def test_more_zeros_than_poles_fails(count, passes):
    roots = operating.Roots(POLES, tuple(complex(-50 * MHZ * (index + 1), 0) for index in range(count)), ())
    if passes:
        operating.converged(roots)
    else:
        with pytest.raises(BenchError, match="3 zeros and only 2 poles"):
            operating.converged(roots)


@pytest.mark.parametrize("real, passes", [(-1e-3, True), (0.0, False), (1e3, False)])
def test_pole_on_or_right_of_the_axis_fails(real, passes):
    roots = operating.Roots((*POLES, complex(real, 50 * MHZ), complex(real, -50 * MHZ)), (complex(-50 * MHZ, 0),), ())
    if passes:
        operating.converged(roots)
    else:
        with pytest.raises(BenchError, match="right of the imaginary axis"):
            operating.converged(roots)


@pytest.mark.parametrize("second, passes", [(complex(-100 * MHZ * (1 + 1e-9), 0), True), (complex(-100 * MHZ, 0), False)])
def test_same_root_twice_fails(second, passes):
    roots = operating.Roots((*POLES, second), (complex(-50 * MHZ, 0),), ())
    if passes:
        operating.converged(roots)
    else:
        with pytest.raises(BenchError, match="more than once"):
            operating.converged(roots)


def test_garbled_pz_line_fails():
    with pytest.raises(BenchError, match="unparsed"):
        operating.read_roots((CASES / "pz_garbled.txt").read_text())


def test_roots_are_read_in_hz():
    roots = operating.read_roots("pole(1) = -6.283185307e+06,1.2566370614e+07\n")
    assert roots.poles[0] == pytest.approx(complex(-1 * MHZ, 2 * MHZ))


# THE COMMAND WITH A STAND-IN FOR NGSPICE

def operating_raw(path, wanted):
    """The canned values of every device and 0.25 pF for every MIM unit, under the vectors that the deck saves."""
    values = {"v(inn)": 0.25007732855, "v(out)": 0.37507732855, "@cload[capacitance]": 6e-12}
    values.update({key: float(value) for key, value in canned_values().items()})
    write_raw(path, {vector: 2.5e-13 if key.endswith("_c") else values[key] for key, vector in wanted.items()})


@pytest.fixture
def command(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(schematic())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CLOAD", raising=False)

    def run(failure=None):
        def fake(folder, name, deck, log_file=False):
            (folder / f"{name}.sp").write_text(deck)
            if failure is not None:
                raise failure
            operating_raw(folder / f"{name}.raw", operating.readings(KIT, operating.instances(schematic(), KIT)))
            return ""
        monkeypatch.setattr(operating, "run_ngspice", fake)
        return operating.main(["--kit", KIT])
    return run


def test_command_prints_each_estimate_and_the_margins(command, capsys):
    assert command() == 0
    printed = figures(capsys.readouterr().out)
    for name in poles.ESTIMATES:
        assert printed[f"{name}_est_hz"] == pytest.approx(poles.estimates(canned_parameters())[name], rel=1e-4)
    assert {"pm_model_deg", "gm_model_db", "ugbw_model_mhz", "gain_model_db"} <= set(printed)


def test_command_fails_when_ngspice_fails(command, capsys):
    assert command(BenchError("ngspice failed (exit 1)")) == 1
    output = capsys.readouterr()
    assert "ngspice failed" in output.err
    assert "_est_hz" not in output.out


def test_command_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert operating.main(["--kit", KIT]) == 2


# REAL RUNS THROUGH SIGNOFF

def signoff_sim(bench):
    run = subprocess.run(["signoff", "sim", "signoff/ota_sky130.toml", bench, "--schematic", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"ota_sky130.sim.{bench}" / "spec" / bench / "tt"
    return run, (folder / "command.log").read_text(), folder


@pytest.fixture(scope="module")
def real_run():
    return signoff_sim("estimates")


def test_real_run_prints_the_estimates_and_margins(real_run):
    run, log, _ = real_run
    assert run.returncode == 0, run.stdout + run.stderr
    printed = figures(log)
    for name in poles.ESTIMATES:
        assert 0 < printed[f"{name}_est_hz"] < 1e11
    assert 0 < printed["pm_model_deg"] < 180
    assert 6000 < printed["c_load_ff"] < 6500
    units = netlist.load_sizes(KIT)["capacitor"]["units"]
    assert units * 240 < printed["cm_a_ff"] == printed["cm_c_ff"] < units * 260


# WIRING ON THE NODES

def test_schematic_has_no_wiring():
    assert operating.node_wiring(schematic(), KIT) == {"na": 0.0, "nb": 0.0, "nc": 0.0, "out": 0.0}


def test_extracted_wiring_adds_to_its_node():
    text = schematic().replace(".ends", "C0 na vss 20f\nC1 nb out 5f\n.ends")
    wires = operating.node_wiring(text, KIT)
    assert wires["na"] == pytest.approx(20e-15) and wires["nc"] == 0.0
    assert wires["nb"] == pytest.approx(5e-15) and wires["out"] == pytest.approx(5e-15)
    values = canned_values()
    found = operating.instances(schematic(), KIT)
    device = operating.devices(KIT, values, found)
    bare = operating.parameters(device, 6e-12, 1e-12, 1e-12)
    wired = operating.parameters(device, 6e-12, 1e-12, 1e-12, wires)
    assert wired["c_a"] - bare["c_a"] == pytest.approx(20e-15)
    assert wired["c_load"] - bare["c_load"] == pytest.approx(5e-15)


def test_garbled_wiring_fails():
    with pytest.raises(BenchError, match="capacitance 'twenty'"):
        operating.node_wiring(schematic().replace(".ends", "C0 na vss twenty\n.ends"), KIT)
