import argparse
import copy
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from tiles.ota import netlist, sizing

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"(\w+)=(-?[0-9.eE+-]+)")
DEVICE = re.compile(r"^smallest margin: (\S+) with the output at vcm \+ (\S+) V$", re.M)

# One change to the committed design each, on the two high-impedance nodes of
# the folded branch: M4 sets node nb, M7 sets node nm, and MB9 sets the drop
# across the load mirror.
VARIANTS = {
    "ihp-sg13g2": (
        ("committed", {}),
        ("M4 at gm/Id 8", {"signal": {"M4": (0.5, 8.0)}}),
        ("M7 at gm/Id 6", {"signal": {"M7": (0.5, 6.0)}}),
        ("M7 at L = 1 um", {"signal": {"M7": (1, 8.0)}}),
        ("M4 at gm/Id 8, M7 at gm/Id 6", {"signal": {"M4": (0.5, 8.0), "M7": (0.5, 6.0)}}),
        ("M4 at gm/Id 8, MB9 10 um wide", {"signal": {"M4": (0.5, 8.0)}, "bias": {"MB9": (10, 2, 2)}}),
        ("M4 at gm/Id 8.7, M7 at gm/Id 7, MB9 8 um wide",
         {"signal": {"M4": (0.5, 8.7), "M7": (0.5, 7.0)}, "bias": {"MB9": (8, 2, 2)}}),
    ),
}


class StudyError(RuntimeError):
    pass


def changed(design, change):
    """The design with the entries of one variant replaced."""
    result = copy.deepcopy(design)
    for group, entries in change.items():
        for name, value in entries.items():
            if name not in result[group]:
                raise StudyError(f"the design has no {group} entry {name}")
            result[group][name] = value
    return result


def figures_of(output, bench):
    """{corner: {figure: value}} from the lines that signoff sim prints for one bench."""
    found = {}
    for line in output.splitlines():
        match = re.match(rf"{bench} (\w+): (.*)$", line)
        if match:
            found[match[1]] = {name: float(value) for name, value in FIGURE.findall(match[2])}
    return found


def device_of(log):
    match = DEVICE.search(log)
    if not match:
        raise StudyError("the op bench named no device")
    return match[1], float(match[2])


def measure(kit, folder, corners):
    """Figures of the ac and op benches on the schematic in folder/spice at every corner."""
    tag = netlist.kit_tag(kit)
    run = subprocess.run(["signoff", "sim", f"signoff/crossings/ota_{tag}.toml", "ac", "op", "--schematic",
                          "-D", f"spice={folder / 'spice'}", "--corner", ",".join(corners),
                          "--out", str(folder / "sim")],
                         cwd=ROOT, capture_output=True, text=True)
    ac = figures_of(run.stdout, "ac")
    op = figures_of(run.stdout, "op")
    missing = [corner for corner in corners if not {"gain_db", "pm_deg"} <= set(ac.get(corner, {}))
               or "vdsat_margin_mv" not in op.get(corner, {})]
    if missing:
        raise StudyError(f"signoff sim printed no figures at {', '.join(missing)}: {run.stdout[-300:]}")
    rows = []
    for corner in corners:
        device, level = device_of((folder / "sim" / "spec" / "op" / corner / "command.log").read_text())
        rows.append((corner, ac[corner]["gain_db"], ac[corner]["pm_deg"], op[corner]["vdsat_margin_mv"],
                     device, level))
    return rows


def written(kit, text, folder):
    """The sizes file and the schematic of one variant in `folder`, away from the committed ones."""
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / f"sizes_{netlist.kit_tag(kit)}.toml").write_text(text)
    (folder / "spice" / f"{netlist.cell_name(kit)}.spice").write_text(netlist.subckt(kit, tomllib.loads(text)))


def least(rows, column):
    """The row with the least figure in one column; the first of equals."""
    return min(rows, key=lambda row: row[column])


def summary(name, rows):
    signed_off = [row for row in rows if row[0] in sizing.CORNERS]
    crossings = [row for row in rows if row[0] in sizing.CROSSINGS]
    cells = [name]
    for group in (signed_off, crossings):
        corner, _, _, saturation, device, _ = least(group, 3)
        cells.append(f"{saturation:.1f} ({corner}, {device})")
    gain = least(rows, 1)
    margin = least(rows, 2)
    cells += [f"{gain[1]:.2f} ({gain[0]})", f"{margin[2]:.1f} ({margin[0]})"]
    return "| " + " | ".join(cells) + " |"


def study(kit, report=print, folder=ROOT / "build" / "headroom"):
    """Every variant, each written and simulated in a folder of its own under `folder`.

    The benches are the committed ones. They read only vcm from the sizes
    file, and a variant changes device entries alone.
    """
    corners = sizing.CORNERS + sizing.CROSSINGS
    units = netlist.load_sizes(kit)["capacitor"]["units"]
    report("| variant | least vds - vdsat, corners (mV) | least vds - vdsat, crossings (mV) | least gain (dB) "
           "| least PM (deg) |")
    report("|---|---|---|---|---|")
    for index, (name, change) in enumerate(VARIANTS[kit]):
        design = changed(sizing.DESIGN[kit], change)
        devices, _ = sizing.widths(kit, design)
        written(kit, sizing.sizes_text(kit, design, devices, units), folder / str(index))
        report(summary(name, measure(kit, folder / str(index), corners)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The OTA's saturation margins and gain at every corner and "
                                                 "crossing for a fixed list of design changes, on the schematic")
    parser.add_argument("--kit", default="ihp-sg13g2", choices=sorted(VARIANTS))
    args = parser.parse_args(argv)
    try:
        study(args.kit)
    except (StudyError, sizing.SizingError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
