import cmath
import math
from dataclasses import dataclass

from tiles.ota import operating
from tiles.ota.command import BenchError
from tiles.ota.gmid import device_figures
from tiles.ota.netlist import CAPACITORS, CONNECTIONS, PORTS, cell_name

SWEEP = "ac dec 100 1 5G"
GAIN_TOLERANCE_DB = 0.5
PHASE_TOLERANCE_DEG = 3.0
BELOW_UNITY_DB = 20.0       # compared up to where the full netlist's gain has fallen this far under unity
SAME_FREQUENCY = 1e-9       # relative
DERIVATIVE_HENRY = 1e-9     # a derivative node holds 1 V per GV/s at its node

BODY_GM = {"sky130": "gmbs", "ihp-sg13g2": "gmb"}
CHARGES = ("cgb", "cdg", "cdb", "csd", "cbg", "cbd", "cbs")


# DEVICE VALUES

def read_quantities(kit):
    return (*operating.quantities(kit), BODY_GM[kit], *CHARGES)


def charge(kit, read, row, column):
    """dQrow/dVcolumn of the intrinsic charges, for two different terminals out of d, g, s and b."""
    # BSIM4 prints the derivative itself, PSP its negative off the diagonal
    value = read[f"c{row}{column}"]
    return value if kit == "sky130" else -value


@dataclass(frozen=True)
class SmallSignal:
    gm: float
    gmbs: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    cds: float
    cm: float       # drain, on the slope of vgs
    cmb: float      # drain, on the slope of vbs
    cmx: float      # body, on the slope of vgb


# The gate row of the charge matrix is kept whole as cgs, cgd and cgb, with
# the overlaps, as gmid.device_figures composes them. The body row gives cdb
# and csb beside the junctions, and the source row cds. What is left of the
# drain and body rows is not reciprocal, and it is written as three
# transcapacitances that return through the source: cm and cmb into the drain,
# cmx into the body. Without them the equivalent missed the full netlist's
# phase by 15 degrees (SG13G2) and 32 degrees (sky130) at the top of the
# compared band at tt.

def small_signal(kit, read):
    _, gm, gds, _, _, cgg, cgs, cgd, drain_junction, _ = device_figures(kit, read)

    def c(row, column):
        return charge(kit, read, row, column)

    return SmallSignal(
        gm=gm, gmbs=read[BODY_GM[kit]], gds=gds,
        cgs=cgs, cgd=cgd, cgb=cgg - cgs - cgd,
        cdb=drain_junction - c("b", "d"), csb=read[operating.SOURCE_JUNCTION[kit]] - c("b", "s"), cds=-c("s", "d"),
        cm=c("d", "g") - c("g", "d"), cmb=c("d", "b") - c("b", "d"), cmx=c("b", "g") - c("g", "b"))


def device_values(kit, values, found, others=None):
    """Nets and small-signal values of every MOS instance in `found`, then of the off devices in `others`."""
    result = {}
    for name in (name for name in found if name in CONNECTIONS):
        for instance in found[name]:
            device = small_signal(kit, read_values(kit, values, instance))
            if not (device.gm > 0 and device.gds > 0):
                raise BenchError(f"{instance}: gm {device.gm} S and gds {device.gds} S must be positive")
            result[instance] = (CONNECTIONS[name][1:], device)

    # a dummy is off, so its gm may be nothing, and only its capacitances count
    for instance, (_, nets) in (others or {}).items():
        result[instance] = (nets, small_signal(kit, read_values(kit, values, instance)))
    return result


def read_values(kit, values, instance):
    return {quantity: operating.number(values, operating.vector(instance, quantity)) for quantity in read_quantities(kit)}


# LINEAR NETLIST

def value(number):
    return f"{number:.10g}"


def derivative(node):
    return f"ddt_{node}"


def element_lines(instance, nets, device):
    drain, gate, source, body = nets
    lines = [f"Gm_{instance} {drain} {source} {gate} {source} {value(device.gm)}"]
    if body != source:
        lines.append(f"Gmb_{instance} {drain} {source} {body} {source} {value(device.gmbs)}")
    lines.append(f"Gds_{instance} {drain} {source} {drain} {source} {value(device.gds)}")
    capacitors = (("gs", gate, source, device.cgs), ("gd", gate, drain, device.cgd), ("gb", gate, body, device.cgb),
                  ("db", drain, body, device.cdb), ("sb", source, body, device.csb), ("ds", drain, source, device.cds))
    for label, first, second, capacitance in capacitors:
        if first != second:
            lines.append(f"C{label}_{instance} {first} {second} {value(capacitance)}")
    for label, into, positive, negative, capacitance in transcapacitances(nets, device):
        lines.append(f"G{label}_{instance} {into} {source} {derivative(positive)} {derivative(negative)} "
                     f"{value(capacitance / DERIVATIVE_HENRY)}")
    return lines


def transcapacitances(nets, device):
    """Label, the net each draws from, and the nets of the voltage whose slope it follows."""
    drain, gate, source, body = nets
    every = (("cm", drain, gate, source, device.cm), ("cmb", drain, body, source, device.cmb),
             ("cmx", body, gate, body, device.cmx))
    return [item for item in every if item[1] != source and item[2] != item[3]]


# A transcapacitance draws c dv/dt, which no capacitor can. Each node it
# watches gets a derivative node, a unit current copy of the node voltage into
# an inductor, so the transcapacitance is an ordinary VCCS between two of them.

def derivative_lines(node):
    return [f"Gddt_{node} 0 {derivative(node)} {node} 0 1",
            f"Lddt_{node} {derivative(node)} 0 {value(DERIVATIVE_HENRY)}"]


def linear_cell(kit):
    return f"{cell_name(kit)}_linear"


def wiring(text, kit):
    """The capacitors of an extracted netlist's wiring, which the linear equivalent keeps as they are."""
    lines = []
    for line in operating.subcircuit_lines(text, cell_name(kit)):
        words = line.split()
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise BenchError(f"unparsed capacitor line: {line}")
            lines.append(f"C_wire_{words[0]} {words[1]} {words[2]} {words[3]}")
    return lines


def subcircuit(kit, devices, units, wires=()):
    """The linear equivalent as a subcircuit with the OTA's ports and nets.

    `devices` maps each MOS instance to its nets and SmallSignal, `units` each
    MIM unit to its nets and capacitance, and `wires` holds the extracted
    wiring's capacitor lines.
    """
    lines = [f"* {linear_cell(kit)}, generated by python -m tiles.ota.linear from the operating point of {cell_name(kit)}",
             f".subckt {linear_cell(kit)} {' '.join(PORTS)}"]
    for instance, (nets, device) in devices.items():
        lines += element_lines(instance, nets, device)
    for instance, ((top, bottom), capacitance) in units.items():
        lines.append(f"C_{instance} {top} {bottom} {value(capacitance)}")
    lines += wires
    watched = {node for nets, device in devices.values() for item in transcapacitances(nets, device)
               for node in item[2:4]}
    for node in sorted(watched):
        lines += derivative_lines(node)
    lines += [f".ends {linear_cell(kit)}", ""]
    return "\n".join(lines)


def mim_units(values, found):
    return {instance: (CAPACITORS[name], operating.number(values, operating.vector(instance, "c")))
            for name in CAPACITORS for instance in found[name]}


# DECKS
# The ac bench's 1 F holds inn at AC ground from far below 1 Hz, so its sweep
# is the open-loop response that the linear deck gets with inn on a source.

def sweep_lines(name):
    return [SWEEP, "set wr_singlescale", "set wr_vecnames", f"wrdata {name} v(out)"]


def full_deck(kit, header, netlist, vcm, load, wanted, raw, sweep):
    return operating.operating_deck(kit, header, netlist, vcm, load, wanted, raw,
                                    title="OTA operating point and ac sweep in the ac bench set-up, for its "
                                          "linear equivalent", analyses=sweep_lines(sweep))


def linear_deck(kit, title, netlist, load, analyses):
    lines = [f"* {title}", f".include {netlist}",
             "Vin inp 0 dc 0 ac 1",
             "Vinn inn 0 dc 0",
             "Vdd vdd 0 dc 0",
             f"Xdut inp inn out ibias vdd 0 {linear_cell(kit)}",
             f"Cload out 0 {value(load)}",
             ".control", *analyses, ".endc", ".end", ""]
    return "\n".join(lines)


# VALIDATION

@dataclass(frozen=True)
class Sweep:
    frequencies: tuple
    values: tuple       # complex v(out) for 1 V at inp


def read_sweep(path):
    """A wrdata file of one complex vector: frequency, real and imaginary part on each line."""
    try:
        rows = path.read_text().splitlines()
    except OSError:
        raise BenchError(f"{path.name} was not written") from None
    if not rows or rows[0].split()[:1] != ["frequency"]:
        raise BenchError(f"{path.name} has no wrdata header")
    frequencies, values = [], []
    for row in rows[1:]:
        try:
            frequency, real, imaginary = (float(word) for word in row.split())
        except ValueError:
            raise BenchError(f"{path.name}: unparsed line {row.strip()!r}") from None
        if not all(math.isfinite(number) for number in (frequency, real, imaginary)):
            raise BenchError(f"{path.name}: unparsed line {row.strip()!r}")
        frequencies.append(frequency)
        values.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise BenchError(f"{path.name} holds fewer than two points")
    return Sweep(tuple(frequencies), tuple(values))


@dataclass(frozen=True)
class Validation:
    limit_hz: float
    gain_error_db: float        # the largest magnitude up to limit_hz
    gain_error_at_hz: float
    phase_error_deg: float
    phase_error_at_hz: float


def compare(full, linear):
    """Gain and phase of the linear equivalent against the full netlist, up to BELOW_UNITY_DB under unity."""
    if len(full.frequencies) != len(linear.frequencies) or any(
            abs(mine - theirs) > SAME_FREQUENCY * mine for mine, theirs in zip(full.frequencies, linear.frequencies)):
        raise BenchError("the full and the linear sweep do not share their frequencies")
    limit = next((frequency for frequency, gain in zip(full.frequencies, full.values)
                  if abs(gain) > 0 and 20 * math.log10(abs(gain)) <= -BELOW_UNITY_DB), None)
    if limit is None:
        raise BenchError(f"the full netlist's gain never falls {BELOW_UNITY_DB:g} dB under unity in the sweep")
    gain, phase = (0.0, full.frequencies[0]), (0.0, full.frequencies[0])
    for frequency, theirs, mine in zip(full.frequencies, full.values, linear.values):
        if frequency > limit:
            break
        if mine == 0 or theirs == 0:
            raise BenchError(f"no output to compare at {operating.hz(frequency)} Hz")
        ratio = mine / theirs
        gain = max(gain, (abs(20 * math.log10(abs(ratio))), frequency), key=lambda item: item[0])
        phase = max(phase, (abs(math.degrees(cmath.phase(ratio))), frequency), key=lambda item: item[0])
    return Validation(limit, gain[0], gain[1], phase[0], phase[1])


# 0.5 dB moves the unity crossing by about 6 % on the -20 dB per decade slope,
# and 3 degrees there is 3 degrees of phase margin. Both are small beside the
# 0.67 to 1.5 bounds of the pz rows and the margins that the sizing holds.

def check(validation):
    if validation.gain_error_db > GAIN_TOLERANCE_DB:
        raise BenchError(f"the linear equivalent's gain is {validation.gain_error_db:.3f} dB off the full netlist "
                         f"at {operating.hz(validation.gain_error_at_hz)} Hz, over {GAIN_TOLERANCE_DB:g} dB")
    if validation.phase_error_deg > PHASE_TOLERANCE_DEG:
        raise BenchError(f"the linear equivalent's phase is {validation.phase_error_deg:.3f} degrees off the full "
                         f"netlist at {operating.hz(validation.phase_error_at_hz)} Hz, over "
                         f"{PHASE_TOLERANCE_DEG:g} degrees")


# OUTPUT

def print_validation(validation):
    print(f"linear_gain_error_db = {validation.gain_error_db:.4f}")
    print(f"linear_phase_error_deg = {validation.phase_error_deg:.4f}")
    print(f"linear_limit_mhz = {validation.limit_hz / 1e6:.5g}")


def root_text(kind, index, root):
    if root.imag == 0:
        return f"{kind} {index}: {operating.hz(root.real)} Hz"
    return f"{kind} {index}: pair {operating.hz(root.real)} +- {operating.hz(abs(root.imag))}j Hz"


def print_roots(roots):
    for kind, found in (("pole", roots.poles), ("zero", roots.zeros)):
        listed = sorted(operating.distinct(found), key=abs)
        below = [root for root in listed if abs(root) < operating.LISTED_BELOW_HZ]
        for index, root in enumerate(below, 1):
            print(f"{kind}_{index}_hz = {operating.hz(abs(root))}")
            print(root_text(kind, index, root))
        if len(listed) > len(below):
            print(f"{len(listed) - len(below)} more {kind}s at {operating.hz(operating.LISTED_BELOW_HZ)} Hz and above")
