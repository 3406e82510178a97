import argparse
import sys
import tomllib
from pathlib import Path

from tiles import netlist as primitive_netlist, tech as technology
from tiles.ota import plan

HERE = Path(__file__).parent
PORTS = ("inp", "inn", "out", "ibias", "vdd", "vss")

# device: kind, drain, gate, source, body
CONNECTIONS = {
    # signal path
    "M1a": ("pmos", "naa", "inn", "tail", "tail"),
    "M1b": ("pmos", "na", "inp", "tail", "tail"),
    "M2a": ("nmos", "nm", "vbnc", "naa", "vss"),
    "M2b": ("nmos", "nb", "vbnc", "na", "vss"),
    "M3a": ("pmos", "nm", "vbpc", "nca", "vdd"),
    "M3b": ("pmos", "nb", "vbpc", "nc", "vdd"),
    "M4": ("nmos", "out", "nb", "vss", "vss"),
    "M5": ("pmos", "out", "vbp", "vdd", "vdd"),
    "M6a": ("nmos", "naa", "ibias", "vss", "vss"),
    "M6b": ("nmos", "na", "ibias", "vss", "vss"),
    "M7a": ("pmos", "nca", "nm", "vdd", "vdd"),
    "M7b": ("pmos", "nc", "nm", "vdd", "vdd"),
    "M8": ("pmos", "tail", "vbp", "vdd", "vdd"),
    # bias from the reference current
    "MB1": ("nmos", "ibias", "ibias", "vss", "vss"),
    "MB2": ("nmos", "vbp", "ibias", "vss", "vss"),
    "MB3": ("pmos", "vbp", "vbp", "vdd", "vdd"),
    "MB4": ("pmos", "vbnc", "vbp", "vdd", "vdd"),
    "MB5": ("nmos", "vbnc", "vbnc", "nbn", "vss"),
    "MB6": ("nmos", "nbn", "vbnc", "vss", "vss"),
    "MB7": ("nmos", "vbpc", "ibias", "vss", "vss"),
    "MB8": ("pmos", "vbpc", "vbpc", "nbp", "vdd"),
    "MB9": ("pmos", "nbp", "vbpc", "vdd", "vdd"),
}
SIGNAL_PATH = ("M1a", "M1b", "M2a", "M2b", "M3a", "M3b", "M4", "M5", "M6a", "M6b", "M7a", "M7b", "M8")
CAPACITORS = {"CA": ("na", "out"), "CC": ("nc", "out")}   # top plate on the node, bottom plate on the output


def load_sizes(kit):
    path = HERE / f"sizes_{kit_tag(kit)}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no sizes for kit '{kit}'")
    return tomllib.loads(path.read_text())


def kit_tag(kit):
    return {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}[kit]


def cell_name(kit):
    return f"ota_{kit_tag(kit)}"


def number(value):
    return f"{value:.6g}"


def device_line(tech, name, kind, nets, width, length, fingers):
    """A kit MOS of total width `width` um in `fingers` fingers."""
    return primitive_netlist.device(tech, name, kind, *nets, round(width * 1000), round(length * 1000), fingers)


def capacitor_lines(tech, name, nets, units, side):
    unit = "" if tech.DEVICE_UNIT == "um" else "u"
    size = f"w={number(side)}{unit} l={number(side)}{unit}"
    return [f"X{name}{index + 1} {nets[0]} {nets[1]} {tech.MIM} {size}" for index in range(units)]


def subckt(kit, sizes, name=None):
    tech = technology.load(kit)
    lines = [f".subckt {name or cell_name(kit)} {' '.join(PORTS)}"]
    for device_name, (kind, drain, gate, source, body) in CONNECTIONS.items():
        device = sizes["device"][device_name]
        if device["kind"] != kind:
            raise ValueError(f"{device_name}: the sizes give a {device['kind']}, the circuit needs a {kind}")
        lines.append(device_line(tech, device_name, kind, (drain, gate, source, body),
                                 device["w"], device["l"], device["fingers"]))
    capacitor = sizes["capacitor"]
    for capacitor_name, nets in CAPACITORS.items():
        lines += capacitor_lines(tech, capacitor_name, nets, capacitor["units"], capacitor["side"])

    # the dummies that the layout draws
    lines += plan.schematic_dummies(kit, sizes)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the OTA schematic netlist from its sizes file")
    parser.add_argument("--kit", action="append", help="sky130 or ihp-sg13g2 (default both)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    (args.out / "spice").mkdir(parents=True, exist_ok=True)
    for kit in args.kit or sorted(technology.KITS):
        path = args.out / "spice" / f"{cell_name(kit)}.spice"
        path.write_text(subckt(kit, load_sizes(kit)))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
