from dataclasses import dataclass, field

from tiles import netlist as primitive_netlist, tech as technology
from tiles.primitives import cascode
from tiles.primitives.pair import pair_schematic
from tiles.tech import RuleError

PAIR_ROWS = 2
DUMMIES = 1
PARTS = 2   # blocks in parallel for each half of a cascode
FORMS = ("two_row", "contacted")


class SizesError(RuleError):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    form: str                                      # row, pair, cascode or capacitor
    kind: str                                      # nmos, pmos or mim
    nets: dict                                     # primitive port -> OTA net
    devices: dict = field(default_factory=dict)    # pattern letter -> device, or lower and upper
    fingers: int = 0                               # fingers of one cascode part
    group: str = ""                                # the bias group that a row was split from


# SIZES

def nm(value):
    return round(value * 1000)


def finger(tech, sizes, name):
    """Finger width and length in nm of a device of the sizes file."""
    device = sizes["device"][name]
    width = nm(device["w"])
    if width % device["fingers"] or (width // device["fingers"]) % tech.GRID.nm:
        raise SizesError(f"{name}: {device['w']:g} um in {device['fingers']} fingers puts a finger off the "
                         f"{tech.GRID.nm} nm grid")
    return width // device["fingers"], nm(device["l"])


def check_sizes(tech, sizes):
    """Refuse a sizes file that the layout forms cannot draw (R16)."""
    device = sizes["device"]
    form = sizes.get("layout", {}).get("cascode")
    if form not in FORMS:
        raise SizesError(f"the sizes give cascode form {form!r}, and the layout draws two_row or contacted")
    for side in "ab":
        for lower, upper in (("M6", "M2"), ("M7", "M3")):
            low, high = device[lower + side], device[upper + side]
            if low["fingers"] != high["fingers"]:
                raise SizesError(f"{lower}{side} has {low['fingers']} fingers and {upper}{side} "
                                 f"{high['fingers']}, and a cascode's two devices share one finger count")
            if form == "contacted" and finger(tech, sizes, lower + side) != finger(tech, sizes, upper + side):
                raise SizesError(f"the contacted cascode draws {lower}{side} and {upper}{side} in one strip, so "
                                 f"their fingers must be equal (R16); the sizes give "
                                 f"{low['w']:g}/{low['l']:g} and {high['w']:g}/{high['l']:g} um")
    for name in ("M1a", "M1b"):
        if device[name]["fingers"] % (2 * PAIR_ROWS):
            raise SizesError(f"{name} has {device[name]['fingers']} fingers, and the common-centroid pair needs "
                             f"a multiple of {2 * PAIR_ROWS}")
    for group in (("M1a", "M1b"), ("M2a", "M2b"), ("M3a", "M3b"), ("M6a", "M6b"), ("M7a", "M7b")):
        if device[group[0]] != device[group[1]]:
            raise SizesError(f"{group[0]} and {group[1]} differ, and the layout draws both halves from one size")
    for name in device:
        finger(tech, sizes, name)
    return form


def split(fingers, parts):
    """Finger counts of parts in parallel, the larger first."""
    if fingers < parts:
        raise SizesError(f"{fingers} fingers do not split into {parts} blocks")
    return [fingers // parts + (index < fingers % parts) for index in range(parts)]


# BLOCKS

SINGLES = {"M4": ("nmos", {"d": "out", "g": "nb", "s": "vss", "b": "vss"}),
           "M5": ("pmos", {"d": "out", "g": "vbp", "s": "vdd", "b": "vdd"}),
           "M8": ("pmos", {"d": "tail", "g": "vbp", "s": "vdd", "b": "vdd"}),
           "MB5": ("nmos", {"d": "vbnc", "g": "vbnc", "s": "nbn", "b": "vss"}),
           "MB6": ("nmos", {"d": "nbn", "g": "vbnc", "s": "vss", "b": "vss"}),
           "MB8": ("pmos", {"d": "vbpc", "g": "vbpc", "s": "nbp", "b": "vdd"}),
           "MB9": ("pmos", {"d": "nbp", "g": "vbpc", "s": "vdd", "b": "vdd"})}

# bias devices of one size, gate and source share a row
GROUPS = {"MB127": ("nmos", {"A": "MB1", "B": "MB2", "C": "MB7"},
                    {"da": "ibias", "db": "vbp", "dc": "vbpc", "g": "ibias", "s": "vss", "b": "vss"}),
          "MB34": ("pmos", {"A": "MB3", "B": "MB4"},
                   {"da": "vbp", "db": "vbnc", "g": "vbp", "s": "vdd", "b": "vdd"})}


def parts(sizes):
    """Every block of the OTA with the devices and nets it holds, in drawing order."""
    found = [Part("pair", "pair", "pmos", {"da": "naa", "db": "na", "ga": "inn", "gb": "inp", "s": "tail",
                                           "b": "tail"}, {"A": "M1a", "B": "M1b"})]

    # Each half of the folded branch is two blocks in parallel, and the four of
    # each kind stand a, b, b, a in the stack, so both halves share a centroid.
    for side in "ab":
        mid_n, drain = {"a": ("naa", "nm"), "b": ("na", "nb")}[side]
        mid_p = {"a": "nca", "b": "nc"}[side]
        for kind, lower, upper, nets in (
                ("nmos", "M6", "M2", {"d": drain, "g1": "ibias", "g2": "vbnc", "s": "vss", "mid": mid_n, "b": "vss"}),
                ("pmos", "M7", "M3", {"d": drain, "g1": "nm", "g2": "vbpc", "s": "vdd", "mid": mid_p, "b": "vdd"})):
            role = "sink" if kind == "nmos" else "load"
            for index, count in enumerate(split(sizes["device"][lower + side]["fingers"], PARTS)):
                found.append(Part(f"{role}_{side}{index + 1}", "cascode", kind, nets,
                                  {"lower": lower + side, "upper": upper + side}, count))

    for name, (kind, nets) in SINGLES.items():
        found.append(Part(name, "row", kind, nets, {"A": name}))
    for name, (kind, devices, nets) in GROUPS.items():
        found += group_rows(sizes, name, kind, devices, nets)
    for name, nets in (("CA", {"top": "na", "bottom": "out"}), ("CC", {"top": "nc", "bottom": "out"})):
        found.append(Part(name, "capacitor", "mim", nets))
    return found


def group_rows(sizes, name, kind, devices, nets):
    """One row for a bias group, or rows of at most two devices where a device inside it has an odd count.

    An odd run with other devices on both sides would put its drain against a
    neighbour's diffusion (R15), and only the row ends may hold one."""
    counts = [sizes["device"][device]["fingers"] for device in devices.values()]
    if not any(count % 2 for count in counts[1:-1]):
        return [Part(name, "row", kind, nets, devices)]
    shared = {port: net for port, net in nets.items() if not port.startswith("d")}
    found = []
    letters = list(devices)
    for first in range(0, len(letters), 2):
        chosen = letters[first:first + 2]
        members = {"AB"[index]: devices[letter] for index, letter in enumerate(chosen)}
        if len(chosen) == 1:
            drains = {"d": nets["d" + chosen[0].lower()]}
        else:
            drains = {"d" + "ab"[index]: nets["d" + letter.lower()] for index, letter in enumerate(chosen)}
        row_name = "MB" + "".join(device.removeprefix("MB") for device in members.values())
        found.append(Part(row_name, "row", kind, {**drains, **shared}, members, group=name))
    return found


def row_pattern(tech, sizes, part):
    """Finger width, length and finger pattern of a row part, whose devices must share their fingers."""
    width, length = finger(tech, sizes, part.devices["A"])
    for device in part.devices.values():
        if finger(tech, sizes, device) != (width, length):
            raise SizesError(f"{device} and {part.devices['A']} share the row {part.name} and must have equal "
                             f"fingers")
    pattern = "".join(letter * sizes["device"][device]["fingers"] for letter, device in part.devices.items())
    return width, length, pattern


def pair_size(tech, sizes):
    """Finger width, length and fingers in each row of one input device."""
    width, length = finger(tech, sizes, "M1a")
    return width, length, sizes["device"]["M1a"]["fingers"] // PAIR_ROWS


def cascode_specimen(tech, sizes, part):
    widths, lengths = zip(finger(tech, sizes, part.devices["lower"]), finger(tech, sizes, part.devices["upper"]))
    return {"kind": part.kind, "form": sizes["layout"]["cascode"], "width": widths[0], "length": lengths[0],
            "upper_width": widths[1], "upper_length": lengths[1], "fingers": part.fingers, "dummies": DUMMIES,
            "tie": "ring"}


# SCHEMATIC DUMMIES

def renamed_lines(lines, nets, prefix):
    result = []
    for line in lines:
        words = line.split()
        words[0] = f"X{prefix}_{words[0][1:]}"
        words[1:5] = [nets.get(word, word) for word in words[1:5]]
        result.append(" ".join(words))
    return result


def dummy_lines(lines):
    return [line for line in lines if line.split()[0][1:].split("M")[-1].startswith("D")]


def part_dummies(tech, sizes, part):
    """The dummy devices of one part as schematic lines on the OTA's nets."""
    if part.form == "row":
        width, length, pattern = row_pattern(tech, sizes, part)
        gates = {letter: "g" for letter in part.devices}
        lines = primitive_netlist.row(tech, part.kind, width, length, pattern, DUMMIES, gates)
    elif part.form == "pair":
        width, length, fingers = pair_size(tech, sizes)
        lines = pair_schematic(tech, part.kind, width, length, fingers, PAIR_ROWS, DUMMIES)
    elif part.form == "cascode":
        lines = cascode.schematic(tech, cascode_specimen(tech, sizes, part))
    else:
        return []
    return renamed_lines(dummy_lines(lines), part.nets, part.name)


def schematic_dummies(kit, sizes):
    """The dummy devices that the layout draws, as schematic lines on the OTA's nets."""
    tech = technology.load(kit)
    check_sizes(tech, sizes)
    return [line for part in parts(sizes) for line in part_dummies(tech, sizes, part)]
