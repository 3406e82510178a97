from tiles.primitives.mos import parse_pattern, region_nets


def _size(tech, value):
    um = f"{value / 1000:g}"
    return um if tech.DEVICE_UNIT == "um" else um + "u"


def device(tech, name, kind, drain, gate, source, body, width, length, fingers=1):
    """A kit MOS of total width `width` nm in `fingers` fingers."""
    model = tech.NMOS if kind == "nmos" else tech.PMOS
    if tech.DEVICE_UNIT == "um":
        sizes = f"L={_size(tech, length)} W={_size(tech, width)} nf={fingers}"
    else:
        sizes = f"w={_size(tech, width)} l={_size(tech, length)} ng={fingers}"
    return f"X{name} {drain} {gate} {source} {body} {model} {sizes}"


def row(tech, kind, width, length, pattern, dummies=0, gates=None, prefix="M"):
    """One line a finger of a finger pattern, then one line a dummy, with the row's region nets."""
    parsed = parse_pattern(pattern, gates)
    nets, _ = region_nets(parsed, dummies)
    lines = []
    dummy_lines = []
    for index in range(len(pattern) + 2 * dummies):
        left, right = nets[index], nets[index + 1]
        finger = index - dummies
        if 0 <= finger < len(pattern):
            drain, source = (left, right) if right == "s" else (right, left)
            lines.append(device(tech, f"{prefix}{finger + 1}", kind, drain, parsed.gates[pattern[finger]], source,
                                "b", width, length))
        else:
            # a dummy sits between an end diffusion and the body, with its gate on the body
            dummy_lines.append(device(tech, f"{prefix}D{len(dummy_lines) + 1}", kind, right, "b", left, "b",
                                      width, length))
    return lines + dummy_lines


def row_ports(pattern, gates=None):
    parsed = parse_pattern(pattern, gates)
    drains = [parsed.drains[letter] for letter in parsed.devices]
    return drains + sorted(parsed.gate_nets) + ["s", "b"]


def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])


def subckt_body(text):
    """Number, line and words of every element line inside .subckt ... .ends, comments and blanks left out."""
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            inside = head == ".subckt"
            continue
        if inside:
            yield number, line, words
