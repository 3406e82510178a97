import json
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
NEEDED = {"cmim": ("w", "l", "Wmin", "Lmin")}   # any other kind is a MOS
MOS_NEEDED = ("w", "l", "ng")
LEAST = {"w": "Wmin", "l": "Lmin"}   # cmim parameters that hold its own lower limits
CONTACT = (6, 0)
ACTIVE = (1, 0)
POLY = (5, 0)
MIM_CONTACT = (129, 0)   # Vmim


def fail(message):
    sys.stderr.write(f"pcell_place: {message}\n")
    sys.exit(2)


def region(layout, cell, pair):
    index = layout.find_layer(pya.LayerInfo(*pair))
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def um(nm):
    return f"{nm / 1000:g}u"


def metres(text):
    """A PCell value such as 1.14u in metres, or None when it is no number."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    try:
        if text[-1:] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        return None


def refusal(declaration, device):
    """Why the cmim PCell would not draw this size, or None.

    Under its Wmin or Lmin the PCell's layout code raises and leaves an empty
    cell, so the size is compared with those limits before placing.
    """
    defaults = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    reasons = []
    for name, limit in LEAST.items():
        least = metres(str(defaults.get(limit)))
        if least is None:
            fail(f"{LIBRARY} {device['kind']} gives no number for {limit} ({defaults.get(limit)!r})")
        if device[name] * 1e-9 < least * (1 - 1e-9):
            reasons.append(f"{name} {um(device[name])} is under {limit} {defaults[limit]}")
    return ", ".join(reasons) or None


def write_alone(layout, cell, name, path):
    """The placed cell as plain geometry under a top cell of the given name, with no link back to the library."""
    alone = pya.Layout()
    alone.dbu = layout.dbu
    top = alone.create_cell(name)
    top.copy_tree(cell)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    alone.write(path, options)


def place(layout, library, device):
    declaration = library.layout().pcell_declaration(device["kind"])
    if declaration is None:
        fail(f"{LIBRARY} has no PCell '{device['kind']}'")
    names = [parameter.name for parameter in declaration.get_parameters()]
    needed = NEEDED.get(device["kind"], MOS_NEEDED)
    missing = [name for name in needed if name not in names]
    if missing:
        fail(f"{LIBRARY} {device['kind']} lacks parameters {', '.join(missing)} (has {', '.join(names)})")
    if device["kind"] in NEEDED:
        reason = refusal(declaration, device)
        if reason:
            return {"name": device["name"], "refused": reason}

    wanted = {"w": um(device["w"]), "l": um(device["l"])}
    if "ng" in needed:
        wanted["ng"] = str(device["ng"])
    cell = layout.create_cell(device["kind"], LIBRARY, wanted)
    if cell is None:
        fail(f"{LIBRARY} {device['kind']} would not place with {wanted}")

    # The library may coerce parameters on placement, so the values are read back from the cell.
    drawn = cell.pcell_parameters_by_name()
    for name, value in wanted.items():
        if str(drawn.get(name)) != value:
            fail(f"{device['name']}: asked {name}={value}, the PCell holds {drawn.get(name)!r}")

    box = cell.bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        fail(f"{device['name']}: {LIBRARY} {device['kind']} with {wanted} has an empty bounding box")
    if device.get("gds"):
        write_alone(layout, cell, device["name"], device["gds"])

    if device["kind"] in NEEDED:
        return {
            "name": device["name"],
            "parameters": {name: str(drawn[name]) for name in names},
            "width": box.width(),
            "height": box.height(),
            "mim_contacts": region(layout, cell, MIM_CONTACT).count(),
        }

    # contacts counted on diffusion and on poly separately
    contacts = region(layout, cell, CONTACT)
    active = region(layout, cell, ACTIVE)
    poly = region(layout, cell, POLY)
    return {
        "name": device["name"],
        "parameters": {name: str(drawn[name]) for name in names},
        "width": box.width(),
        "height": box.height(),
        "diffusion_contacts": contacts.interacting(active).count(),
        "poly_contacts": contacts.interacting(poly).count(),
    }


def main():
    try:
        request_path, result_path = request, result
    except NameError:
        fail("run with -rd request=FILE -rd result=FILE")

    library = pya.Library.library_by_name(LIBRARY, TECHNOLOGY) or pya.Library.library_by_name(LIBRARY)
    if library is None:
        fail(f"library {LIBRARY} not found (libraries: {', '.join(pya.Library.library_names())}); "
             f"is KLAYOUT_PATH the kit's klayout folder?")

    with open(request_path) as handle:
        devices = json.load(handle)

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    placed = [place(layout, library, device) for device in devices]

    with open(result_path, "w") as handle:
        json.dump({"klayout": pya.Application.instance().version(), "devices": placed}, handle, indent=1)


if __name__ == "__main__":
    main()
