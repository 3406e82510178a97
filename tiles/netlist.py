def _size(tech, value):
    um = f"{value / 1000:g}"
    return um if tech.DEVICE_UNIT == "um" else um + "u"


def device(tech, name, kind, drain, gate, source, body, width, length):
    model = tech.NMOS if kind == "nmos" else tech.PMOS
    if tech.DEVICE_UNIT == "um":
        sizes = f"L={_size(tech, length)} W={_size(tech, width)} nf=1"
    else:
        sizes = f"w={_size(tech, width)} l={_size(tech, length)} ng=1"
    return f"X{name} {drain} {gate} {source} {body} {model} {sizes}"


def mos(tech, kind, width, length, fingers=1, dummies=0, nets=("d", "g", "s", "b"), prefix="M"):
    """One line a finger, no multiplier, and one line a dummy."""
    drain, gate, source, body = nets
    lines = []
    for finger in range(fingers):
        # fingers alternate, so every other one has its drain on the left
        if finger % 2 == 0:
            lines.append(device(tech, f"{prefix}{finger + 1}", kind, drain, gate, source, body, width, length))
        else:
            lines.append(device(tech, f"{prefix}{finger + 1}", kind, source, gate, drain, body, width, length))
    # a dummy sits between an end diffusion and the body, with its gate on the body
    ends = [source, source if fingers % 2 == 0 else drain]
    for side, end in enumerate(ends):
        for index in range(dummies):
            name = f"{prefix}D{side * dummies + index + 1}"
            inner = end if index == 0 else body
            lines.append(device(tech, name, kind, inner, body, body, body, width, length))
    return lines


def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])
