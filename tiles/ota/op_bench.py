import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tiles.ota.benches import REFERENCE_UA
from tiles.ota.netlist import CONNECTIONS, SIGNAL_PATH, cell_name, load_sizes

# output levels, above vcm, at which every signal-path device is checked
LEVELS = (0.0, 0.125, 0.25)
NGSPICE_TIMEOUT = 300   # seconds for three operating points

# the model device inside each kit's MOS subcircuit, and its saturation voltage
DEVICE = {
    "sky130": ("m.xdut.x{name}.msky130_fd_pr__{kind}_01v8", "vdsat"),
    "ihp-sg13g2": ("n.xdut.x{name}.nsg13_lv_{kind}", "vdss"),
}
KIND = {"sky130": {"nmos": "nfet", "pmos": "pfet"}, "ihp-sg13g2": {"nmos": "nmos", "pmos": "pmos"}}
LINE = re.compile(r"^margin (\S+) (\S+) vds (\S+) vdsat (\S+)$")


class BenchError(RuntimeError):
    pass


def deck(kit, header, netlist, vcm):
    path, saturation = DEVICE[kit]
    lines = [
        f"* OTA operating point at the output levels vcm + {', '.join(str(level) for level in LEVELS)} V",
        f".include {header}",
        f".include {netlist}",
        f".param vcm={vcm} shift=0",
        "Vdd vdd 0 {vdd}",
        f"Iref vdd ibias {REFERENCE_UA}u",
        "Vin inp 0 {vcm}",
        f"Xdut inp inn out ibias vdd 0 {cell_name(kit)}",
        "Vshift out fb {shift}",
        "Lfb fb inn 1G",
        "Cfb inn 0 1",
        ".control",
    ]
    for level in LEVELS:
        lines += [f"alterparam shift={level}", "reset", "op"]
        for name in SIGNAL_PATH:
            device = path.format(name=name.lower(), kind=KIND[kit][CONNECTIONS[name][0]])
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
            found[(float(level), name)] = float(vds) - float(vdsat)
        except ValueError:
            raise BenchError(f"unparsed operating point line: {line.strip()}") from None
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
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"op bench: {error.args[0]} is not set; run it from signoff", file=sys.stderr)
        return 2
    if args.kit not in DEVICE:
        print(f"op bench: unknown kit '{args.kit}'", file=sys.stderr)
        return 2

    path = folder / "op.sp"
    path.write_text(deck(args.kit, header, netlist, load_sizes(args.kit)["vcm"]))
    try:
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                             timeout=NGSPICE_TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        print(f"op bench: ngspice did not finish in {NGSPICE_TIMEOUT} s", file=sys.stderr)
        return 1
    (folder / "op.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stderr.lower():
        print(f"op bench: ngspice failed (exit {run.returncode}), see {folder / 'op.log'}", file=sys.stderr)
        return 1
    try:
        margin, level, name = smallest(margins(run.stdout))
    except BenchError as error:
        print(f"op bench: {error}", file=sys.stderr)
        return 1
    print(f"smallest margin: {name} with the output at vcm + {level} V")
    print(f"vdsat_margin_mv = {margin * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
