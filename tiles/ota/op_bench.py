import argparse
import re
import sys

from tiles.ota.command import BenchError, circuit, model_device, run_ngspice, signoff_paths
from tiles.ota.netlist import CONNECTIONS, SIGNAL_PATH, load_sizes
from tiles.ota.operating import instances

# output levels, above vcm, at which every signal-path device is checked
LEVELS = (0.0, 0.125, 0.25)
SATURATION = {"sky130": "vdsat", "ihp-sg13g2": "vdss"}
LINE = re.compile(r"^margin (\S+) (\S+) vds (\S+) vdsat (\S+)$")


def deck(kit, header, netlist, vcm, found):
    """Every instance of each signal-path device, found by its nets, at every output level."""
    saturation = SATURATION[kit]
    lines = [f"* OTA operating point at the output levels vcm + {', '.join(str(level) for level in LEVELS)} V"]
    lines += circuit(kit, header, netlist, vcm, 0)
    lines.append(".control")
    for level in LEVELS:
        lines += [f"alterparam shift={level}", "reset", "op"]
        for name in SIGNAL_PATH:
            for instance in found[name]:
                device = model_device(kit, instance, CONNECTIONS[name][0])
                lines += [f"let vds = abs(@{device}[vds])", f"let vdsat = abs(@{device}[{saturation}])",
                          f'echo "margin {level} {name} vds $&vds vdsat $&vdsat"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def margins(output, names=SIGNAL_PATH, levels=LEVELS):
    """(margin V, level, device) of every device at every level, from the bench's echo lines."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        level, name, vds, vdsat = match.groups()
        try:
            margin = float(vds) - float(vdsat)
        except ValueError:
            raise BenchError(f"unparsed operating point line: {line.strip()}") from None

        # the parallel instances of one device, as an extracted netlist has them, keep their least
        key = (float(level), name)
        found[key] = min(found.get(key, margin), margin)
    missing = [f"{name} at +{level} V" for level in levels for name in names if (level, name) not in found]
    if missing:
        raise BenchError(f"no operating point for {', '.join(missing)}")
    return [(margin, level, name) for (level, name), margin in found.items()]


def smallest(results):
    return min(results, key=lambda item: item[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Smallest vds - vdsat of the OTA's signal path, a signoff command bench")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    if args.kit not in SATURATION:
        print(f"op bench: unknown kit '{args.kit}'", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = signoff_paths()
    except BenchError as error:
        print(f"op bench: {error}", file=sys.stderr)
        return 2

    try:
        found = instances(netlist.read_text(), args.kit, SIGNAL_PATH)
        log = run_ngspice(folder, "op", deck(args.kit, header, netlist, load_sizes(args.kit)["vcm"], found))
        margin, level, name = smallest(margins(log))
    except (BenchError, OSError) as error:
        print(f"op bench: {error}", file=sys.stderr)
        return 1
    print(f"smallest margin: {name} with the output at vcm + {level} V")
    print(f"vdsat_margin_mv = {margin * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
