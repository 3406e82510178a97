import math
import random
import re

import numpy as np
import pytest

from tiles import netlist, tech as technology
from tiles.ota import gmid
from tiles.tech import KitError

from conftest import KITS, ROOT

FIXTURES = ROOT / "tests" / "fixtures"
MIDDLE = {"sky130": 0.9, "ihp-sg13g2": 0.6}   # vdd / 2 at tt


def csv_lines(kit):
    return gmid.table_path(kit).read_text().splitlines()


def row_of(kit, prefix):
    line = next(line for line in csv_lines(kit) if line.startswith(prefix))
    return dict(zip(gmid.COLUMNS, line.split(",")))


def write_table(tmp_path, lines):
    path = tmp_path / "gmid.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# READING BACK

@pytest.mark.parametrize("kit, prefix", [("sky130", "nmos,tt,0.5,0.9,0.9,"), ("ihp-sg13g2", "pmos,ss_hot,1,0.54,0.6,")])
def test_known_row_reads_back(kit, prefix):
    row = row_of(kit, prefix)
    kind, corner, length, vds = prefix.split(",")[:4]
    found = gmid.lookup(kit, corner, kind, float(length), float(row["gm_id"]), float(vds))
    assert found["vgs_v"] == pytest.approx(float(row["vgs_v"]), abs=1e-9)
    for name in ("id_ua_um", "gm_gds", "cgg_ff_um", "cdb_ff_um", "vdsat_v", "vth_v"):
        assert found[name] == pytest.approx(float(row[name]), rel=1e-9), name


def test_sky130_known_figures():
    # one operating point of the 5/0.5 NMOS at 0.9 V, 0.9 V, read off an ngspice op run
    row = row_of("sky130", "nmos,tt,0.5,0.9,0.9,")
    assert float(row["id_ua_um"]) == pytest.approx(99.9e-6 / 5 * 1e6, rel=2e-3)
    assert float(row["gm_id"]) == pytest.approx(6.605, rel=2e-3)
    assert float(row["cgg_ff_um"]) == pytest.approx(16.51 / 5, rel=2e-3)


def test_interpolation_between_two_rows():
    curve = gmid.load("ihp-sg13g2").curve("tt", "nmos", 0.5, 0.6)
    index = int(np.searchsorted(curve["vgs_v"], 0.45))
    low, high = index, index + 1
    target = (curve["gm_id"][low] + curve["gm_id"][high]) / 2
    found = gmid.lookup("ihp-sg13g2", "tt", "nmos", 0.5, target, 0.6)
    assert curve["vgs_v"][low] < found["vgs_v"] < curve["vgs_v"][high]
    assert curve["id_ua_um"][low] < found["id_ua_um"] < curve["id_ua_um"][high]
    fraction = (found["vgs_v"] - curve["vgs_v"][low]) / (curve["vgs_v"][high] - curve["vgs_v"][low])
    for name in ("cgg_ff_um", "gm_gds", "vdsat_v"):
        expected = curve[name][low] + fraction * (curve[name][high] - curve[name][low])
        assert found[name] == pytest.approx(expected, rel=1e-9), name


def test_interpolated_current_follows_the_slope():
    # half a step above a row, ln(id) must have grown by about gm/Id times the voltage
    curve = gmid.load("sky130").curve("tt", "pmos", 1.0, 0.9)
    index = int(np.searchsorted(curve["vgs_v"], 1.2))
    target = (curve["gm_id"][index] + curve["gm_id"][index + 1]) / 2
    found = gmid.lookup("sky130", "tt", "pmos", 1.0, target, 0.9)
    rise = math.log(found["id_ua_um"] / curve["id_ua_um"][index])
    mean = (curve["gm_id"][index] + target) / 2
    assert rise == pytest.approx(mean * (found["vgs_v"] - curve["vgs_v"][index]), rel=0.02)


# REFUSALS

@pytest.mark.parametrize("kit", KITS)
def test_gm_id_just_outside_the_sweep_fails(kit):
    bottom, top = gmid.load(kit).span("tt", "nmos", 0.5, MIDDLE[kit])
    gmid.lookup(kit, "tt", "nmos", 0.5, top, MIDDLE[kit])
    gmid.lookup(kit, "tt", "nmos", 0.5, bottom, MIDDLE[kit])
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup(kit, "tt", "nmos", 0.5, top + 0.01, MIDDLE[kit])
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup(kit, "tt", "nmos", 0.5, bottom - 0.01, MIDDLE[kit])


def test_gm_id_on_the_pmos_hump_fails():
    # sky130's short PMOS has a second gm/Id maximum in weak inversion, and the lookup stops below it
    _, top = gmid.load("sky130").span("tt", "pmos", 0.15, 0.9)
    assert top < 16
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup("sky130", "tt", "pmos", 0.15, 20, 0.9)


@pytest.mark.parametrize("corner, kind, length, vds, message", [
    ("ss_cold", "nmos", 0.5, 0.9, "corner"),
    ("tt", "nfet", 0.5, 0.9, "kind"),
    ("tt", "nmos", 0.3, 0.9, "length"),
    ("tt", "nmos", 0.5, 0.5, "vds"),
    ("tt", "nmos", 0.5, 0.81, "vds"),   # vdd / 2 of ss_hot, not of tt
])
def test_missing_sweep_fails(corner, kind, length, vds, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.lookup("sky130", corner, kind, length, 10, vds)


def test_unknown_kit_fails():
    with pytest.raises(KitError):
        gmid.load("nokit")
    with pytest.raises(KitError):
        gmid.lookup("nokit", "tt", "nmos", 0.5, 10, 0.9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="not readable"):
        gmid.read("sky130", tmp_path / "absent.csv")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "gmid.csv"
    path.write_bytes(random.Random(3).randbytes(4096))
    with pytest.raises(gmid.GmidError):
        gmid.read("sky130", path)


@pytest.mark.parametrize("change", ["generator", "header", "number", "short row", "kind", "order", "infinite"])
def test_garbled_table_fails(tmp_path, change):
    lines = csv_lines("sky130")
    middle = 2 + len(lines) // 2
    if change == "generator":
        lines = lines[1:]
    elif change == "header":
        lines[1] = lines[1].replace("gm_id", "gmid")
    elif change == "number":
        lines[middle] = lines[middle].replace(",", ",x", 3)
    elif change == "short row":
        lines[middle] = lines[middle].rsplit(",", 1)[0]
    elif change == "kind":
        lines[middle] = "nfet" + lines[middle][4:]
    elif change == "order":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    else:
        fields = lines[middle].split(",")
        fields[9] = "inf"
        lines[middle] = ",".join(fields)
    with pytest.raises(gmid.GmidError):
        gmid.read("sky130", write_table(tmp_path, lines))


def test_untouched_copy_reads(tmp_path):
    table = gmid.read("sky130", write_table(tmp_path, csv_lines("sky130")))
    assert table.corners() == ["ff_cold", "ss_hot", "tt"]


# PLAUSIBILITY

@pytest.mark.parametrize("kit", KITS)
def test_every_sweep_is_in_the_table(kit):
    table = gmid.load(kit)
    for corner in gmid.corners(kit):
        for kind in gmid.KINDS:
            assert table.lengths(corner["name"], kind) == list(gmid.LENGTHS[kit])
            for length in gmid.LENGTHS[kit]:
                assert table.drains(corner["name"], kind, length) == sorted(gmid.drain_points(corner))
                curve = table.curve(corner["name"], kind, length, gmid.LOW_VDS)
                assert curve["vgs_v"][0] == 0 and curve["vgs_v"][-1] == pytest.approx(corner["vdd"])


@pytest.mark.parametrize("kit", KITS)
def test_gm_id_falls_in_strong_inversion(kit):
    table = gmid.load(kit)
    for key, curve in table.curves.items():
        strong = curve["vgs_v"] > curve["vth_v"] + 0.1
        assert strong.sum() > 3, key
        assert np.all(np.diff(curve["gm_id"][strong]) < 0), key


MAGNITUDES = ("id_ua_um", "gm_id", "gm_gds", "gds_id", "cgg_ff_um", "cgs_ff_um", "cgd_ff_um", "cdb_ff_um",
              "cdd_ff_um", "vth_v", "vdsat_v", "ft_ghz")


def negative_pmos_figures(kit, names):
    found = []
    for key, curve in gmid.load(kit).curves.items():
        if key[1] == "pmos":
            assert np.all(np.diff(curve["id_ua_um"]) > 0), key
            found += [(key, name) for name in names if not np.all(curve[name] > 0)]
    return found


@pytest.mark.parametrize("kit", [
    pytest.param("sky130", marks=pytest.mark.xfail(strict=True, reason="BSIM4 gives the short sky130 PMOS a "
                                                   "negative gate-drain capacitance at ff_cold and vds = vdd / 2")),
    "ihp-sg13g2"])
def test_pmos_rows_are_magnitudes(kit):
    # every PMOS figure is written as a positive magnitude, as for NMOS
    assert negative_pmos_figures(kit, MAGNITUDES) == []


@pytest.mark.parametrize("kit", KITS)
def test_pmos_rows_are_magnitudes_apart_from_cgd(kit):
    assert negative_pmos_figures(kit, [name for name in MAGNITUDES if name != "cgd_ff_um"]) == []


def test_sky130_negative_cgd_is_confined():
    # dQg/dVd of BSIM4 outgrows the overlap capacitance here only
    found = []
    for key, curve in gmid.load("sky130").curves.items():
        negative = curve["cgd_ff_um"] <= 0
        if negative.any():
            found.append((key, float(curve["vgs_v"][negative][0])))
    assert found == [(("ff_cold", "pmos", 0.15, 0.99), 0.78)]


@pytest.mark.parametrize("kit", KITS)
def test_derived_columns_agree(kit):
    for curve in gmid.load(kit).curves.values():
        gm = curve["gm_id"] * curve["id_ua_um"] * 1e-6
        assert np.allclose(curve["gds_id"], curve["gm_id"] / curve["gm_gds"], rtol=2e-3)
        assert np.allclose(curve["ft_ghz"], gm / (2 * math.pi * curve["cgg_ff_um"] * 1e-15) * 1e-9, rtol=2e-3)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind", gmid.KINDS)
def test_corners_order_the_current(kit, kind):
    table = gmid.load(kit)
    current = {corner: table.lookup(corner, kind, 0.5, 10, max(table.drains(corner, kind, 0.5)))["id_ua_um"]
               for corner in table.corners()}
    assert current["ff_cold"] > current["tt"] > current["ss_hot"]


@pytest.mark.parametrize("kit", KITS)
def test_nmos_carries_more_than_pmos(kit):
    vds = MIDDLE[kit]
    nmos = gmid.lookup(kit, "tt", "nmos", 0.5, 10, vds)
    pmos = gmid.lookup(kit, "tt", "pmos", 0.5, 10, vds)
    assert nmos["id_ua_um"] > 2 * pmos["id_ua_um"]


@pytest.mark.parametrize("kit", KITS)
def test_saturation_raises_the_gain(kit):
    for kind in gmid.KINDS:
        low = gmid.lookup(kit, "tt", kind, 0.5, 10, gmid.LOW_VDS)
        middle = gmid.lookup(kit, "tt", kind, 0.5, 10, MIDDLE[kit])
        assert middle["gm_gds"] > low["gm_gds"]
        assert low["vdsat_v"] < 0.25 and middle["vdsat_v"] < 0.25


# MODELS AS SIGNOFF WRITES THEM

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_model_lines_match_signoff(kit, corner):
    suffix = technology.load(kit).SUFFIX
    deck = (FIXTURES / f"signoff_mirror_{suffix}" / f"{corner}.sp").read_text().splitlines()
    theirs = deck[1:deck.index(".option seed=1 ")]
    ours = gmid.models(kit, next(entry for entry in gmid.corners(kit) if entry["name"] == corner))
    assert ours == theirs


def test_one_thread_each():
    for kit in KITS:
        assert gmid.startup(kit).startswith("set num_threads=1\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gmid.GmidError, match="not found"):
        gmid.run_ngspice("sky130", tmp_path / "run", "* empty\n.end\n")


def test_failing_ngspice_run_fails(tmp_path):
    deck = f"* broken\n{gmid.header('sky130', gmid.corners('sky130')[0])}X1 d g 0 0 no_such_model L=1 W=1\n.op\n.end\n"
    with pytest.raises(gmid.GmidError, match="ngspice failed"):
        gmid.run_ngspice("sky130", tmp_path / "run", deck)


@pytest.mark.parametrize("text", ["", "names\n0 1 2\n0.03 1 2\n", "names\n0 1 2\n0.03 1 2\n0.06 1\n",
                                  "names\n0 1 2\n0.04 1 2\n0.06 1 2\n"])
def test_short_or_garbled_sweep_output_fails(tmp_path, text):
    path = tmp_path / "vds_0.2.txt"
    path.write_text(text)
    with pytest.raises(gmid.GmidError):
        gmid._read_sweep(path, 2, [0, 0.03, 0.06])
    with pytest.raises(gmid.GmidError):
        gmid._read_sweep(tmp_path / "absent.txt", 2, [0, 0.03, 0.06])


def test_whole_sweep_output_reads(tmp_path):
    path = tmp_path / "vds_0.2.txt"
    path.write_text("names\n0 1 2\n0.03 1 2\n0.06 1 2\n")
    assert gmid._read_sweep(path, 2, [0, 0.03, 0.06]).shape == (3, 3)


# CROSS-CHECK BY SIMULATION
# A device sized from the table for 100 uA, written by the project's own netlist
# writer as fingers near the unit width. Its current and gm are measured at the
# drain source, gm by central difference, and its gate capacitance by an ac run.

CURRENT = 100e-6
GM_ID = 12.0


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind", gmid.KINDS)
def test_sized_device_meets_the_table(tmp_path, kit, kind):
    tech = technology.load(kit)
    corner = gmid.corners(kit)[0]
    vds = MIDDLE[kit]
    point = gmid.lookup(kit, "tt", kind, 0.5, GM_ID, vds)
    width = CURRENT / (point["id_ua_um"] * 1e-6)
    fingers = max(1, round(width / gmid.WIDTH))
    finger_nm = 5 * round(width / fingers * 1000 / 5)
    expected = point["id_ua_um"] * 1e-6 * fingers * finger_nm / 1000
    assert expected == pytest.approx(CURRENT, rel=0.01)

    delta = 0.001
    vgs = point["vgs_v"]
    lines = ["* sized from the gm/Id table", gmid.header(kit, corner).rstrip(),
             gmid.source("Vg", "g", kind, f"{vgs} ac 1"), gmid.source("Vd", "d", kind, vds)]
    lines += [netlist.device(tech, str(index + 1), kind, "d", "g", "0", "0", finger_nm, 500) for index in range(fingers)]
    lines += [".control", f"dc Vg {vgs - delta:.6f} {vgs + delta:.6f} {delta:.6f}", "wrdata current.txt i(Vd)",
              "ac lin 1 1meg 1meg", "let gate = abs(imag(i(Vg))) / (2 * pi * 1e6)", "echo \"gate_f = $&gate\"",
              ".endc", ".end", ""]
    log = gmid.run_ngspice(kit, tmp_path / "run", "\n".join(lines))
    data = np.loadtxt(tmp_path / "run" / "current.txt")
    assert data.shape == (3, 2)
    gate = float(re.search(r"^gate_f = (\S+)", log, re.M)[1])
    assert gate == pytest.approx(point["cgg_ff_um"] * 1e-15 * fingers * finger_nm / 1000, rel=0.03)

    # i(Vd) counts current entering its positive node, so the drain current of
    # either kind shows as negative, the PMOS source being turned round
    current = -data[:, 1]
    assert current[1] == pytest.approx(expected, rel=0.03)
    gm = (current[2] - current[0]) / (2 * delta)
    assert gm == pytest.approx(GM_ID * expected, rel=0.03)
