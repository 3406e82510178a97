import argparse
import json
import re
import sys
from pathlib import Path

from tiles.netlist import subckt_body

NETS = ("na", "nb", "nc", "out")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)(?:f|F)?$")


class WiringError(ValueError):
    pass


def farads(text, number):
    found = VALUE.fullmatch(text)
    if not found:
        raise WiringError(f"line {number}: capacitance '{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def net_of(name):
    """The schematic net of an extracted node; resistance extraction appends __ and a node tag."""
    return name.split("__", 1)[0]


def capacitances(text):
    """Wiring capacitance in fF on each net, coupling counted on both of its nets, and the total."""
    per_net = {}
    total = 0.0
    count = 0
    for number, line, words in subckt_body(text):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"line {number}: '{line.strip()}' is no capacitor line")
        value = farads(words[3], number) * 1e15
        if value < 0:
            raise WiringError(f"line {number}: negative capacitance {words[3]}")
        count += 1
        total += value
        ends = {net_of(words[1]), net_of(words[2])}
        for net in ends:
            per_net[net] = per_net.get(net, 0.0) + value
    if not count:
        raise WiringError("no capacitor in the extracted netlist")
    return per_net, total


def report(path, nets=NETS):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    per_net, total = capacitances(path.read_text())
    missing = [net for net in nets if net not in per_net]
    if missing:
        raise WiringError(f"{path}: no wiring capacitance on {', '.join(missing)}")
    return {net: per_net[net] for net in nets}, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance on chosen nets of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--net", action="append", help=f"net to report (default {' '.join(NETS)})")
    parser.add_argument("--report", type=Path, help="signoff report.json whose CELL.wiring_fF is compared")
    parser.add_argument("--cell", default="ota_sky130")
    args = parser.parse_args(argv)
    try:
        nets, total = report(args.netlist, args.net or NETS)
        for net, value in nets.items():
            print(f"{net} = {value:.2f} fF")
        print(f"total = {total:.2f} fF")
        if args.report:
            figures = json.loads(args.report.read_text())["figures"]
            reported = float(figures[f"{args.cell}.wiring_fF"])
            print(f"signoff {args.cell}.wiring_fF = {reported:.2f} fF")
    except (WiringError, OSError, KeyError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
