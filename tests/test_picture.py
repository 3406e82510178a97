import struct

import gdstk
import pytest

from tiles import tech as technology
from tiles.primitives.draw import new_library
from tiles.primitives.mos import mos
from tiles.views import picture

SIGNATURE = b"\x89PNG\r\n\x1a\n"


def size(png):
    assert png[12:16] == b"IHDR"
    return struct.unpack(">II", png[16:24])


def device(tech, write_gds):
    layout = mos(tech, "t", "nmos", 1000, tech.RULES["gate_length"].nm, 4)
    return write_gds(layout.drawing, "t")


@pytest.fixture
def device_gds(tech, write_gds):
    return device(tech, write_gds)


def test_picture_of_a_device(tech, device_gds, tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    height = picture.draw(device_gds, first, tech.KIT)
    assert picture.main(["--gds", str(device_gds), "--kit", tech.KIT, "--out", str(second)]) == 0

    png = first.read_bytes()
    assert png.startswith(SIGNATURE)
    assert size(png) == (800, height)
    assert len(png) < 200_000
    assert second.read_bytes() == png


def test_width_asked(tech, device_gds, tmp_path):
    out = tmp_path / "narrow.png"
    picture.draw(device_gds, out, tech.KIT, width=300)
    assert size(out.read_bytes())[0] == 300


def unrelated_gds(tmp_path):
    library = new_library()
    library.new_cell("stray").add(gdstk.rectangle((0, 0), (5, 5), layer=255, datatype=99))
    path = tmp_path / "stray.gds"
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("case", ["missing GDS", "not a GDS", "unknown kit", "no drawn layer"])
def test_refused(case, write_gds, tmp_path, capsys):
    gds, kit = device(technology.load("sky130"), write_gds), "sky130"
    if case == "missing GDS":
        gds = tmp_path / "absent.gds"
    elif case == "not a GDS":
        gds = tmp_path / "text.gds"
        gds.write_text("not a stream file\n")
    elif case == "unknown kit":
        kit = "nokit"
    else:
        gds = unrelated_gds(tmp_path)
    out = tmp_path / "refused.png"

    assert picture.main(["--gds", str(gds), "--kit", kit, "--out", str(out)]) == 1
    assert "picture:" in capsys.readouterr().err
    assert not out.exists()
    assert not list(tmp_path.glob("*.png*"))


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_committed_ota_picture_is_the_generators(kit, tmp_path):
    from tiles.ota import layout, netlist
    from conftest import ROOT

    top, _, _ = layout.draw(kit)
    name = netlist.cell_name(kit)
    library = new_library()
    top.to_cell(library)
    library.write_gds(str(tmp_path / f"{name}.gds"))
    picture.draw(tmp_path / f"{name}.gds", tmp_path / f"{name}.png", kit, width=300)
    assert (tmp_path / f"{name}.png").read_bytes() == (ROOT / "doc" / f"{name}.png").read_bytes()
