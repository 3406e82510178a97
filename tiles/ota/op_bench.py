import argparse
import sys

from tiles.ota.command import BenchError, circuit, model_device, read_vectors, run_ngspice, save_lines, signoff_paths
from tiles.ota.netlist import CONNECTIONS, SIGNAL_PATH, load_sizes
from tiles.ota.operating import instances

# output levels, above vcm, at which every signal-path device is checked
LEVELS = (0.0, 0.125, 0.25)
SATURATION = {"sky130": "vdsat", "ihp-sg13g2": "vdss"}


def raw_name(index):
    return f"op_{index}.raw"


def saturation_vectors(kit, found):
    """(name, vds vector, vdsat vector) of every instance of each signal-path device."""
    result = []
    for name in SIGNAL_PATH:
        for instance in found[name]:
            device = model_device(kit, instance, CONNECTIONS[name][0])
            result.append((name, f"@{device}[vds]", f"@{device}[{SATURATION[kit]}]"))
    return result


def deck(kit, header, netlist, vcm, found):
    """Every instance of each signal-path device, found by its nets, at every output level."""
    vectors = [vector for _, *pair in saturation_vectors(kit, found) for vector in pair]
    lines = [f"* OTA operating point at the output levels vcm + {', '.join(str(level) for level in LEVELS)} V"]
    lines += circuit(kit, header, netlist, vcm, 0)
    lines += [".control", "set filetype=binary"]

    # reset drops the save list, so it is given again at each level
    for index, level in enumerate(LEVELS):
        lines += [f"alterparam shift={level}", "reset", *save_lines(vectors), "op", f"write {raw_name(index)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def margins(kit, found, values):
    """(margin V, level, device) of every device at every level; `values` holds each level's vectors by level.

    The parallel instances of one device, as an extracted netlist has them,
    keep their least margin.
    """
    results = []
    for level in LEVELS:
        if level not in values:
            raise BenchError(f"no operating point at +{level} V")
        least = {}
        for name, vds, vdsat in saturation_vectors(kit, found):
            try:
                margin = abs(values[level][vds]) - abs(values[level][vdsat])
            except KeyError as error:
                raise BenchError(f"{name} at +{level} V: no {error.args[0]}") from None
            least[name] = min(least.get(name, margin), margin)
        results += [(margin, level, name) for name, margin in least.items()]
    return results


def smallest(results):
    return min(results, key=lambda item: item[0])


def measure(kit, header, netlist, folder, vcm, found):
    """Each level's vds and vdsat of every signal-path instance, from one ngspice run."""
    for index in range(len(LEVELS)):
        (folder / raw_name(index)).unlink(missing_ok=True)
    run_ngspice(folder, "op", deck(kit, header, netlist, vcm, found))
    vectors = [vector for _, *pair in saturation_vectors(kit, found) for vector in pair]
    return {level: read_vectors(folder / raw_name(index), vectors) for index, level in enumerate(LEVELS)}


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
        values = measure(args.kit, header, netlist, folder, load_sizes(args.kit)["vcm"], found)
        margin, level, name = smallest(margins(args.kit, found, values))
    except (BenchError, OSError) as error:
        print(f"op bench: {error}", file=sys.stderr)
        return 1
    print(f"smallest margin: {name} with the output at vcm + {level} V")
    print(f"vdsat_margin_mv = {margin * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
