import re
import subprocess

import pytest

from tiles.ota import linear, netlist, op_bench, operating
from tiles.ota.command import run_ngspice
from tiles.ota.netlist import CONNECTIONS, SIGNAL_PATH

from conftest import KITS, ROOT

# Each bench once read the operating point with a let and a print (or an
# echo) for every device parameter. These tests run that way beside the
# raw file on the schematic at tt and hold the two equal to the printed
# digits.

PRINTED = re.compile(r"^value_(\d+) = (\S+)$", re.M)
ECHOED = re.compile(r"^value (\S+) (\d+) (\S+) (\S+)$", re.M)


@pytest.fixture(scope="module", params=KITS)
def schematic(request, tmp_path_factory):
    """Header, netlist and spice folder of a signoff run on the schematic at tt."""
    kit = request.param
    out = tmp_path_factory.mktemp(f"read_{netlist.kit_tag(kit)}")
    run = subprocess.run(["signoff", "sim", f"signoff/ota_{netlist.kit_tag(kit)}.toml", "estimates", "--schematic",
                          "--corner", "tt", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    folder = out / "spec" / "estimates" / "tt"
    return kit, folder / "header.spice", folder / "cells.spice", out / "spice"


def circuit_lines(deck):
    return deck[:deck.index(".control")].splitlines()


def test_pz_deck_reads_what_let_and_print_read(schematic, tmp_path, monkeypatch):
    kit, header, cells, spice = schematic
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(spice))
    text = cells.read_text()
    found = operating.instances(text, kit, tuple(CONNECTIONS))
    wanted = operating.readings(kit, found, linear.read_quantities(kit), operating.other_devices(text, kit, found))
    vcm = netlist.load_sizes(kit)["vcm"]
    deck = linear.full_deck(kit, header, cells, vcm, operating.LOAD, wanted, "full.raw", "full_ac.txt")
    values = operating.measured(tmp_path, "full", deck, wanted)

    old = circuit_lines(deck) + [".control", "set numdgt=12", "op"]
    for index, vector in enumerate(wanted.values()):
        old += [f"let value_{index} = {vector}", f"print value_{index}"]
    printed = dict(PRINTED.findall(run_ngspice(tmp_path, "old", "\n".join(old + [".endc", ".end", ""]))))
    assert len(printed) == len(wanted) > 500
    for index, (key, _) in enumerate(wanted.items()):
        digits = len(printed[str(index)].split("e")[0].lstrip("-").replace(".", "")) - 1
        assert f"{values[key]:.{digits}e}" == printed[str(index)], key


def test_op_bench_reads_what_let_and_echo_read(schematic, tmp_path, monkeypatch):
    kit, header, cells, spice = schematic
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(spice))
    found = operating.instances(cells.read_text(), kit, SIGNAL_PATH)
    vcm = netlist.load_sizes(kit)["vcm"]
    values = op_bench.measure(kit, header, cells, tmp_path, vcm, found)

    vectors = op_bench.saturation_vectors(kit, found)
    old = circuit_lines(op_bench.deck(kit, header, cells, vcm, found)) + [".control"]
    for level in op_bench.LEVELS:
        old += [f"alterparam shift={level}", "reset", "op"]
        for index, (_, vds, vdsat) in enumerate(vectors):
            old += [f"let vds = {vds}", f"let vdsat = {vdsat}", f'echo "value {level} {index} $&vds $&vdsat"']
    echoed = ECHOED.findall(run_ngspice(tmp_path, "old", "\n".join(old + [".endc", ".end", ""])))
    assert len(echoed) == len(op_bench.LEVELS) * len(vectors)

    # echo prints six significant digits
    for level, index, vds, vdsat in echoed:
        _, drain, saturation = vectors[int(index)]
        assert (f"{values[float(level)][drain]:g}", f"{values[float(level)][saturation]:g}") == (vds, vdsat)
