import struct
from pathlib import Path

import pytest

from tiles import specimens, tech as technology
from tiles.primitives.draw import new_library

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KITS = ("sky130", "ihp-sg13g2")


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "slow: builds every specimen of both kits; part of the normal run, skip with -m 'not slow'")


def on_each_kit(chosen):
    """(kit, specimen) parameters for every kit that draws the specimen."""
    return [pytest.param(kit, specimen, id=f"{specimen['name']}-{kit}")
            for kit in KITS for specimen in chosen if specimens.on_kit(kit, specimen)]


@pytest.fixture(params=KITS)
def tech(request):
    return technology.load(request.param)


@pytest.fixture
def specimen_named():
    by_name = {specimen["name"]: specimen for specimen in specimens.SPECIMENS}
    return by_name.__getitem__


@pytest.fixture
def write_gds(tmp_path):
    """Returns a writer: a gdstk library or a Drawing into a GDS file in tmp_path."""
    def write(source, name):
        if hasattr(source, "to_cell"):
            library = new_library()
            source.to_cell(library)
        else:
            library = source
        path = tmp_path / f"{name}.gds"
        library.write_gds(str(path))
        return path
    return write


def printed_figures(text):
    """Every `name = value` line of a bench's output as a number."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def write_raw(path, values, flags="real", points=1):
    """A binary raw file of one operating point as ngspice writes it, `values` by vector name."""
    lines = ["Title: * a test operating point", "Date: Sat Dec 26 00:00:00  2026", "Plotname: Operating Point",
             f"Flags: {flags}", f"No. Variables: {len(values)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(values)]
    data = struct.pack(f"<{len(values)}d", *values.values())
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)
    return path
