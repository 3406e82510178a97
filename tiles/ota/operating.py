import argparse
import math
import os
import re
import sys
from dataclasses import astuple, dataclass

from tiles import tech as technology
from tiles.ota import poles, wiring
from tiles.ota.benches import SHIFT
from tiles.ota.command import (BenchError, circuit, model_device, read_vectors, run_ngspice, save_lines,
                               signoff_paths)
from tiles.ota.gmid import READ, device_figures
from tiles.ota.netlist import CAPACITORS, CONNECTIONS, cell_name, load_sizes

LOAD = "6p"                 # the ac bench's load
LISTED_BELOW_HZ = 5e9

# devices with a terminal on node A, B, C or out
NODE_DEVICES = ("M1b", "M2b", "M3b", "M4", "M5", "M6b", "M7b")
SOURCE_JUNCTION = {"sky130": "capbs", "ihp-sg13g2": "cjs"}
MIM_ELEMENT = "c.xdut.{instance}.c1"    # the capacitor inside either kit's MIM subcircuit
ESTIMATE_KIND = {"p1": "pole", "p2": "pole", "p34": "pole", "z1": "zero", "z23": "zero"}


@dataclass(frozen=True)
class Device:
    gm: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    csb: float

    def __add__(self, other):
        return Device(*(mine + theirs for mine, theirs in zip(astuple(self), astuple(other))))


# NETLIST

def subcircuit_lines(text, cell):
    """Element lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            if inside:
                return lines
        elif inside:
            lines.append(line)
    raise BenchError(f"no complete subcircuit {cell} in the netlist")


def instances(text, kit, names=NODE_DEVICES):
    """Instance names of each named MOS and of the MIM units of CA and CC, found by their nets.

    Parallel instances are all kept, so their values add up.
    """
    tech = technology.load(kit)
    kinds = {tech.NMOS: "nmos", tech.PMOS: "pmos"}
    devices = {CONNECTIONS[name]: name for name in names}
    capacitors = {nets: name for name, nets in CAPACITORS.items()}
    found = {name: [] for name in (*names, *CAPACITORS)}
    for line in subcircuit_lines(text, cell_name(kit)):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        if len(words) > 5 and words[5] in kinds:
            # an extracted finger may name its drain and source either way round
            drain, gate, source, body = words[1:5]
            name = (devices.get((kinds[words[5]], drain, gate, source, body))
                    or devices.get((kinds[words[5]], source, gate, drain, body)))
        elif len(words) > 3 and words[3] == tech.MIM:
            name = capacitors.get(tuple(words[1:3]))
        else:
            name = None
        if name:
            found[name].append(words[0])
    missing = [name for name, names in found.items() if not names]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found in the netlist by their nets")
    return found


def other_devices(text, kit, found):
    """Kind and nets of every MOS instance that `found` does not hold, such as the layout's dummies."""
    tech = technology.load(kit)
    kinds = {tech.NMOS: "nmos", tech.PMOS: "pmos"}
    named = {instance for instances in found.values() for instance in instances}
    others = {}
    for line in subcircuit_lines(text, cell_name(kit)):
        words = line.split()
        if words[0].lower().startswith("x") and len(words) > 5 and words[5] in kinds and words[0] not in named:
            others[words[0]] = (kinds[words[5]], tuple(words[1:5]))
    return others


# OPERATING POINT

def quantities(kit):
    return (*READ[kit], SOURCE_JUNCTION[kit])


def vector(instance, quantity):
    return f"{instance.lower()}_{quantity}"


def readings(kit, found, read=None, others=None):
    """The name under which the bench keeps each value of the operating point, and the ngspice vector holding it.

    `read` (default quantities(kit)) is read for every MOS in `found` and
    `others`, and the capacitance of every MIM unit of C_A and C_C.
    """
    wanted = {name: name for name in ("v(inn)", "v(out)", "@cload[capacitance]")}
    devices = [(instance, CONNECTIONS[name][0]) for name in found if name in CONNECTIONS for instance in found[name]]
    devices += [(instance, kind) for instance, (kind, _) in (others or {}).items()]
    for instance, kind in devices:
        device = model_device(kit, instance, kind)
        for quantity in read or quantities(kit):
            wanted[vector(instance, quantity)] = f"@{device}[{quantity}]"
    for name in CAPACITORS:
        for instance in found[name]:
            wanted[vector(instance, "c")] = f"@{MIM_ELEMENT.format(instance=instance.lower())}[capacitance]"
    return wanted


def operating_deck(kit, header, netlist, vcm, load, wanted, raw,
                   title="OTA operating point in the ac bench set-up, for the pole estimates", analyses=()):
    """The operating point with every vector of `wanted` written to the binary raw file `raw`, then `analyses`."""
    lines = [f"* {title}"]
    lines += circuit(kit, header, netlist, vcm, SHIFT, load)
    lines += [".control", "set numdgt=12", *save_lines(wanted.values()), "op", "set filetype=binary", f"write {raw}"]

    # the saves would hold the analyses to the device parameters alone
    if analyses:
        lines += ["delete all", *analyses]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measured(folder, name, deck, wanted):
    """Runs an operating point deck and returns each value of `wanted` under its name."""
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    run_ngspice(folder, name, deck)
    found = read_vectors(raw, wanted.values())
    return {key: found[vector] for key, vector in wanted.items()}


def number(values, name):
    if name not in values:
        raise BenchError(f"{name} is missing from the ngspice output")
    try:
        value = float(values[name])
    except ValueError:
        raise BenchError(f"{name} = {values[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value} is not finite")
    return value


def devices(kit, values, found):
    """Device values of each name in NODE_DEVICES, summed over its parallel instances."""
    result = {}
    for name in NODE_DEVICES:
        total = None
        for instance in found[name]:
            read = {quantity: number(values, vector(instance, quantity)) for quantity in quantities(kit)}
            _, gm, gds, _, _, cgg, cgs, cgd, cdb, _ = device_figures(kit, read)
            device = Device(gm, gds, cgg, cgs, cgd, cdb, read[SOURCE_JUNCTION[kit]])
            total = device if total is None else total + device
        if not (total.gm > 0 and total.gds > 0):
            raise BenchError(f"{name}: gm {total.gm} S and gds {total.gds} S must be positive")
        result[name] = total
    return result


def capacitance(values, found, name):
    return sum(number(values, vector(instance, "c")) for instance in found[name])


# NODE RESISTANCES AND CAPACITANCES
# The paper on hybrid cascode compensation, section 2.1, equations (5) to (12),
# with M1 to M7 the output-side devices M1b, M2b, M3b, M4, M5, M6b and M7b. The
# copy garbles their subscripts, and we read them as follows:
# - r_b is the first stage's output resistance, the NMOS cascode gm2 ro2 (ro1 || ro6)
#   below node B in parallel with the PMOS cascode gm3 ro3 ro7 above it (6)
# - r_a is ro1 || ro6 in parallel with the resistance into M2b's source, whose drain
#   sees the PMOS cascode (5), and r_c likewise ro7 in parallel with the
#   resistance into M3b's source over the NMOS cascode (7)
# - r_load is ro4 || ro5 (8)
# Body effect is left out, as in the paper, although gmb of the cascodes is 0.1
# to 0.2 of their gm on these kits, so r_b and the model's gain read low by
# about that much. The model also carries gm2 and gm3 at A and C, so the path
# into the cascodes' sources counts twice there, which costs a few percent more.
#
# Each capacitance is the terminal capacitance of the device with its other
# terminals at ground. This adds three terms that the paper's lists leave out:
# Cgd1 at A (the gate is the driven input), and Cgb4 and Cgd4 at B, as M4's
# whole gate capacitance. At the pair's frequency the output swings far less
# than B, and the model has no capacitor from B to the output.
#
# cm_a and cm_c are the kit model's own capacitance summed over the MIM units,
# read in the operating point, so each corner's capacitor corner applies.

def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


# nodes A, B, C and out by their nets
NODE_NETS = {"c_a": "na", "c_b": "nb", "c_c": "nc", "c_load": "out"}


def node_wiring(text, kit):
    """Extracted wiring capacitance in F on na, nb, nc and out, coupling counted whole; none in a schematic."""
    lines = [line for line in subcircuit_lines(text, cell_name(kit)) if line[0] in "Cc"]
    if not lines:
        return dict.fromkeys(NODE_NETS.values(), 0.0)
    try:
        per_net, _ = wiring.capacitances("\n".join([".subckt wires", *lines, ".ends"]))
    except wiring.WiringError as error:
        raise BenchError(str(error)) from None
    return {net: per_net.get(net, 0.0) * 1e-15 for net in NODE_NETS.values()}


def parameters(device, load, cm_a, cm_c, wires=None):
    """poles.py parameters from the devices on nodes A, B, C and out, and the wiring there, in SI units."""
    m1, m2, m3, m4, m5, m6, m7 = (device[name] for name in NODE_DEVICES)
    wires = wires or {}
    ro1, ro2, ro3, ro4, ro5, ro6, ro7 = (1 / item.gds for item in (m1, m2, m3, m4, m5, m6, m7))
    below = m2.gm * ro2 * parallel(ro1, ro6)
    above = m3.gm * ro3 * ro7
    return {
        "gm1": m1.gm,
        "gm2": m2.gm,
        "gm3": m3.gm,
        "gm4": m4.gm,
        "r_a": parallel(ro1, ro6, (above + ro2) / (m2.gm * ro2)),
        "r_b": parallel(below, above),
        "r_c": parallel(ro7, (below + ro3) / (m3.gm * ro3)),
        "r_load": parallel(ro4, ro5),
        "c_a": m1.cdb + m1.cgd + m6.cdb + m6.cgd + m2.cgs + m2.csb + wires.get("na", 0.0),
        "c_b": m2.cdb + m2.cgd + m3.cdb + m3.cgd + m4.cgg + wires.get("nb", 0.0),
        "c_c": m3.cgs + m3.csb + m7.cdb + m7.cgd + wires.get("nc", 0.0),
        "c_load": load + m4.cdb + m4.cgd + m5.cdb + m5.cgd + wires.get("out", 0.0),
        "cm_a": cm_a,
        "cm_c": cm_c,
    }


# POLES AND ZEROS
ROOT = re.compile(r"^(pole|zero)\(\d+\) = (.*)$")
GAVE_UP = re.compile(r"iteration limit reached|numerical aberrations|analysis interrupted", re.I)


@dataclass(frozen=True)
class Roots:
    poles: tuple        # complex, s / (2 pi) in Hz
    zeros: tuple
    warnings: tuple


def root_hz(match, line):
    """The root of one matched .pz line, s / (2 pi) in Hz; a garbled value raises."""
    try:
        real, imaginary = (float(part) for part in match[2].split(","))
    except ValueError:
        raise BenchError(f"unparsed .pz line: {line}") from None
    if not (math.isfinite(real) and math.isfinite(imaginary)):
        raise BenchError(f"unparsed .pz line: {line}")
    return complex(real, imaginary) / (2 * math.pi)


def read_roots(log):
    found = {"pole": [], "zero": []}
    for line in map(str.strip, log.splitlines()):
        match = ROOT.match(line)
        if match:
            found[match[1]].append(root_hz(match, line))
    warnings = tuple(line.strip() for line in log.splitlines() if GAVE_UP.search(line))
    return Roots(tuple(found["pole"]), tuple(found["zero"]), warnings)


# A search that went astray does not always warn. It can then return more
# zeros than poles, the same root twice, or poles on or right of the imaginary
# axis, which the OTA cannot have in open loop, as it holds no positive
# feedback loop. Each of these fails the run.

def converged(roots):
    if roots.warnings:
        raise BenchError(f".pz did not converge: {'; '.join(roots.warnings)}")
    for kind, found in (("poles", roots.poles), ("zeros", roots.zeros)):
        if not found:
            raise BenchError(f".pz gave no {kind}")
    if len(roots.zeros) > len(roots.poles):
        raise BenchError(f".pz gave {len(roots.zeros)} zeros and only {len(roots.poles)} poles")
    for kind, found in (("pole", roots.poles), ("zero", roots.zeros)):
        repeated = sorted({root for root in found if found.count(root) > 1}, key=abs)
        if repeated:
            raise BenchError(f".pz gave the {describe(kind, repeated[0])} more than once")
    unstable = sorted((pole for pole in roots.poles if pole.real >= 0), key=abs)
    if unstable:
        raise BenchError(f".pz gave {len(unstable)} poles on or right of the imaginary axis, "
                         f"the lowest the {describe('pole', unstable[0])}")


def distinct(roots):
    """One root of each conjugate pair."""
    return [root for root in roots if root.imag >= 0]


# OUTPUT

def hz(value):
    return f"{value:.5g}"


def describe(kind, root):
    if root.imag == 0:
        return f"{kind} {hz(root.real)} Hz"
    return f"{kind} pair {hz(root.real)} +- {hz(abs(root.imag))}j Hz, magnitude {hz(abs(root))} Hz"


def print_parameters(params):
    for name, value in params.items():
        if name.startswith("gm"):
            print(f"{name}_ms = {value * 1e3:.5g}")
        elif name.startswith("r_"):
            print(f"{name}_kohm = {value / 1e3:.5g}")
        else:
            print(f"{name}_ff = {value * 1e15:.5g}")


def print_model(params):
    for name, value in poles.estimates(params).items():
        print(f"{name}_est_hz = {hz(value)}")
    margins = poles.margins(params)
    print(f"pm_model_deg = {margins.pm_deg:.2f}")
    if math.isfinite(margins.gm_db):
        print(f"gm_model_db = {margins.gm_db:.2f}")
    else:
        print("the model's phase never reaches -180 degrees above its unity crossing")
    print(f"ugbw_model_mhz = {margins.ugbw_hz / 1e6:.4g}")
    print(f"gain_model_db = {margins.gain_db:.2f}")
    print(f"crossings_model = {margins.crossing_count}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The OTA's pole and zero estimates from its operating point, "
                                                 "a signoff command bench")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--load", default=os.environ.get("SIGNOFF_CLOAD", LOAD),
                        help="load capacitance as ngspice reads it (default $SIGNOFF_CLOAD, else 6p)")
    args = parser.parse_args(argv)
    if args.kit not in SOURCE_JUNCTION:
        print(f"estimates bench: unknown kit '{args.kit}'", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = signoff_paths()
    except BenchError as error:
        print(f"estimates bench: {error}", file=sys.stderr)
        return 2

    try:
        vcm = load_sizes(args.kit)["vcm"]
        text = netlist.read_text()
        found = instances(text, args.kit)

        # operating point
        wanted = readings(args.kit, found)
        values = measured(folder, "operating", operating_deck(args.kit, header, netlist, vcm, args.load, wanted,
                                                              "operating.raw"), wanted)
        params = parameters(devices(args.kit, values, found), number(values, "@cload[capacitance]"),
                            capacitance(values, found, "CA"), capacitance(values, found, "CC"),
                            node_wiring(text, args.kit))
        print_parameters(params)
        print_model(params)
    except (BenchError, OSError, ValueError) as error:
        print(f"estimates bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
