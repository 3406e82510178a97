import re
import subprocess
import tomllib

import pytest

from tiles.ota.sizing import CROSSINGS

from conftest import ROOT

KITS = {"sky130": ("ota_sky130", ("low", "high")), "ihp-sg13g2": ("ota_sg13g2", ("bcs", "wcs"))}
FIGURE = re.compile(r"(\w+)=(-?[0-9.eE+-]+)")


def loaded(path):
    return tomllib.loads((ROOT / path).read_text())


def corners_of(name):
    return {corner["name"]: corner for corner in loaded(f"signoff/{name}.limits.toml")["corner"]}


def crossings_of(name):
    return {corner["name"]: corner for corner in loaded(f"signoff/crossings/{name}.toml")["corner"]}


# THE CORNERS FOLLOW THE SPECIFICATION'S RANGES

@pytest.mark.parametrize("kit", KITS)
def test_crossings_include_the_signed_off_configuration(kit):
    name, _ = KITS[kit]
    assert loaded(f"signoff/crossings/{name}.toml")["include"] == f"signoff/{name}.toml"
    assert not set(crossings_of(name)) & set(corners_of(name))
    assert sorted(crossings_of(name)) == sorted(CROSSINGS)


@pytest.mark.parametrize("kit", KITS)
def test_crossings_take_the_ends_of_each_range(kit):
    name, (low, high) = KITS[kit]
    corners = corners_of(name)
    crossings = crossings_of(name)
    supplies = [corner["vdd"] for corner in corners.values()]
    temperatures = [corner["temp"] for corner in corners.values()]
    nominal = corners["tt"]

    for corner, process, vdd, temp in (("ss_cold_low", "ss", min(supplies), min(temperatures)),
                                       ("ff_hot_low", "ff", min(supplies), max(temperatures)),
                                       ("ss_passives_low", "ss", nominal["vdd"], nominal["temp"]),
                                       ("ff_passives_high", "ff", nominal["vdd"], nominal["temp"])):
        assert (crossings[corner]["process"], crossings[corner]["vdd"], crossings[corner]["temp"]) == \
            (process, vdd, temp), corner

    # the passives run against the devices, low with slow and high with fast
    assert crossings["ss_passives_low"]["res"] == crossings["ss_passives_low"]["cap"] == low
    assert crossings["ff_passives_high"]["res"] == crossings["ff_passives_high"]["cap"] == high
    assert corners["ff_cold"]["res"] == low and corners["ss_hot"]["res"] == high


# THE SCHEMATIC AT EACH CROSSING

@pytest.fixture(scope="module", params=KITS)
def schematic_run(request, tmp_path_factory):
    name, _ = KITS[request.param]
    out = tmp_path_factory.mktemp(name)
    run = subprocess.run(["signoff", "sim", f"signoff/crossings/{name}.toml", "ac", "op", "--schematic",
                          "--corner", ",".join(CROSSINGS), "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode in (0, 1), run.stdout + run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"(ac|op) (\w+): (.*)", line)
        if match:
            figures.setdefault(match[2], {}).update({key: float(value) for key, value in FIGURE.findall(match[3])})
    return request.param, figures


def limits_of(name):
    """(figure, least, greatest) of every binding row that the ac bench prints."""
    rows = loaded(f"signoff/{name}.limits.toml")["spec"]
    return [(row["figure"].split(".", 1)[1], row.get("min"), row.get("max")) for row in rows
            if row["figure"].startswith("ac.") and not row.get("stretch")]


# The ac bench's rows and saturation of every signal-path device. At ff, 125 C
# the SG13G2 cascodes M2b and M3a leave saturation and the gain falls under
# 60 dB, which stands listed as miss:ota_sg13g2:crossing_ff_hot_low.
@pytest.mark.parametrize("crossing", [
    pytest.param(crossing, id=crossing) for crossing in CROSSINGS])
def test_rows_hold_on_the_schematic(schematic_run, crossing, request):
    kit, figures = schematic_run
    if kit == "ihp-sg13g2" and crossing == "ff_hot_low":
        request.applymarker(pytest.mark.xfail(strict=True, raises=AssertionError, reason="cascodes out of saturation at ff, 125 C "
                                                                  "(miss:ota_sg13g2:crossing_ff_hot_low)"))
    name, _ = KITS[kit]
    printed = figures[crossing]
    for figure, least, greatest in limits_of(name):
        if least is not None:
            assert printed[figure] >= least, figure
        if greatest is not None:
            assert printed[figure] <= greatest, figure
    assert printed["crossings"] == 1
    assert printed["vdsat_margin_mv"] > 0
