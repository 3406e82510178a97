import re
import shutil
import subprocess
import tomllib

import pytest

from tiles.ota import poles

from conftest import CASES, ROOT

PAPER = tomllib.loads((ROOT / "tests" / "fixtures" / "hybrid_cascode_tables.toml").read_text())
FIGURE = re.compile(r"(\w+)=(-?[0-9.eE+-]+)")


def ac_bench(tmp_path, netlist_text, load="6p"):
    """The committed sky130 ac bench on a stand-in for ota_sky130, through signoff sim."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "build" / "spice").mkdir(parents=True)
    for name in ("ota_sky130.toml", "ota_sky130.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    shutil.copy(ROOT / "benches" / "ota_ac_sky130.sp", tmp_path / "benches")
    (tmp_path / "build" / "spice" / "ota_sky130.spice").write_text(netlist_text)
    run = subprocess.run(["signoff", "sim", "signoff/ota_sky130.toml", "ac", "--schematic", "--corner", "tt",
                          "--at", f"cload={load}"], cwd=tmp_path, capture_output=True, text=True)
    line = next(line for line in run.stdout.splitlines() if line.startswith("ac tt"))
    return {name: float(value) for name, value in FIGURE.findall(line.split(":", 1)[1])}, run.stdout


def test_ac_bench_prints_the_known_margins_of_table1(tmp_path):
    # the bench's own load is made negligible, so the model's output node is the paper's
    figures, _ = ac_bench(tmp_path, poles.behavioural_netlist(PAPER["parameters"], "ota_sky130"), load="1a")
    model = poles.margins(PAPER["parameters"])
    assert figures["crossings"] == len(model.crossings_hz) == 1
    assert figures["pm_deg"] == pytest.approx(model.pm_deg, abs=0.2)
    assert figures["gm_db"] == pytest.approx(model.gm_db, abs=0.1)
    assert figures["ugbw_mhz"] == pytest.approx(model.ugbw_hz / 1e6, rel=0.005)
    assert figures["gain_db"] == pytest.approx(model.gain_db, abs=0.05)


def test_ac_bench_fails_the_250mhz_case(tmp_path):
    text = (CASES / "ota_r2_250mhz.sp").read_text().replace("ota_r2_250mhz", "ota_sky130")
    figures, out = ac_bench(tmp_path, text)
    assert figures["crossings"] >= 2
    assert figures["pm_deg"] < 60
    assert "row phase_margin, missed on the schematic" in out
