import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from tiles import tech as technology
from tiles.ota import benches, gmid, netlist
from tiles.primitives import mos
from tiles.primitives.mim_array import Rules

ROOT = Path(__file__).resolve().parents[2]
BUDGET_MA = 1.5             # target, the limit is 2 mA at every corner
REFERENCE_UA = benches.REFERENCE_UA
FINGER_UM = 5.0             # the gm/Id tables hold 5 um fingers
MARGIN_MV = 50              # vds - vdsat of every signal-path device, every corner
PM_FF_COLD = 65             # deg, smallest over all unity crossings, schematic
GAIN_MARGIN_DB = 6          # every corner, both loads
LOADS = ("6p", "2.5p")
CORNERS = ("tt", "ss_hot", "ff_cold")
CROSSINGS = ("ss_cold_low", "ff_hot_low", "ss_passives_low", "ff_passives_high")
GRID_UM = 0.005
UNIT_FF = 250              # MIM unit of C_A and C_C, the integrator's unit

# LAYOUT FORMS
# The folded branch draws M6 under M2 and M7 under M3 as two-row cascodes,
# because M6 carries about twice M2's current and one strip would force W6 = W2 (R16).
# The two rows share a finger count, and the input pair's common-centroid rows
# need a multiple of four fingers a device.
CASCODE_FORM = "two_row"
STACKS = (("M6", "M2"), ("M7", "M3"))   # lower, upper
PAIR_FINGERS = 4

# DESIGN
# Branch currents in uA, and for each signal-path device its length and
# inversion level (gm/Id at the typical corner, vds = vdd / 2). The cascodes
# M2 and M3 share a gm/Id, so gm2 = gm3 and the first zero meets the second pole. The tail M8
# and the load M5 mirror MB3, so M5 takes M8's current density. The devices
# under the cascode bias diodes (MB6, MB9) work in triode and set the drain
# voltage of the sinks and of the load mirror, so their sizes are given
# directly and were set by simulation.
DESIGN = {
    "sky130": {
        "vcm": 0.25,
        "tail_ua": 200, "sink_ua": 300, "driver_ua": 450,
        "signal": {
            "M1": (0.5, 14.0), "M2": (0.5, 15.0), "M3": (0.5, 15.0), "M4": (0.15, 14.0),
            "M6": (1, 12.5), "M7": (1, 11.0), "M8": (0.5, 10.0),
        },
        "bias": {"MB6": (2, 2, 1), "MB9": (4, 2, 1)},
        "units": (5, 6, 7),
        "stack_fingers": min,
    },
    "ihp-sg13g2": {
        "vcm": 0.35,
        "tail_ua": 223, "sink_ua": 400, "driver_ua": 600,
        "signal": {
            "M1": (0.5, 15.0), "M2": (0.5, 18.0), "M3": (0.5, 18.0), "M4": (0.5, 9.5),
            "M6": (1, 16.0), "M7": (0.5, 8.0), "M8": (0.5, 10.0),
        },
        "bias": {"MB6": (3.5, 2, 1), "MB9": (6, 2, 2)},
        "units": (7, 8, 9),
        "stack_fingers": max,
    },
}


class SizingError(RuntimeError):
    pass


def vdd_typical(kit):
    corners = tomllib.loads((ROOT / "signoff" / f"ota_{netlist.kit_tag(kit)}.limits.toml").read_text())["corner"]
    return next(corner["vdd"] for corner in corners if corner["name"] == "tt")


def currents(design):
    """Drain current of every signal-path device in uA, and the supply total with the bias."""
    branch = design["sink_ua"] - design["tail_ua"] / 2
    if branch <= 0:
        raise SizingError(f"sinks of {design['sink_ua']} uA leave no current for the cascodes")
    flows = {"M1": design["tail_ua"] / 2, "M2": branch, "M3": branch, "M7": branch, "M6": design["sink_ua"],
             "M8": design["tail_ua"], "M4": design["driver_ua"], "M5": design["driver_ua"]}
    total = 4 * REFERENCE_UA + design["tail_ua"] + 2 * branch + design["driver_ua"]
    return flows, total


def fingers_of(width):
    count = max(1, math.ceil(width / FINGER_UM - 1e-9))
    finger = math.ceil(width / count / GRID_UM - 1e-9) * GRID_UM
    return round(count * finger, 3), count


def sized(width, length, kind, count=None):
    if count is None:
        total, count = fingers_of(width)
    else:
        finger = math.ceil(width / count / GRID_UM - 1e-9) * GRID_UM
        total = round(count * finger, 3)
    return {"kind": kind, "w": total, "l": length, "fingers": count}


def drawable(kit, devices, choose=min):
    """Finger counts that the layout forms can draw, at the same total widths."""
    widest = min(mos.max_finger_width(technology.load(kit)) / 1000, 2 * FINGER_UM)
    for name in ("M1a", "M1b"):
        device = devices[name]
        count = -(-device["fingers"] // PAIR_FINGERS) * PAIR_FINGERS
        devices[name] = sized(device["w"], device["l"], device["kind"], count)

    # The kit's design picks the fewer or the more fingers of the two, and a
    # finger of the wider device never passes twice the table's finger.
    for lower, upper in STACKS:
        for side in ("a", "b"):
            pair = (lower + side, upper + side)
            count = choose(devices[name]["fingers"] for name in pair)
            while max(devices[name]["w"] / count for name in pair) > widest:
                count += 1
            for name in pair:
                devices[name] = sized(devices[name]["w"], devices[name]["l"], devices[name]["kind"], count)
    return devices


def widths(kit, design):
    """Device sizes from the gm/Id table at the typical corner."""
    table = gmid.load(kit)
    vds = round(vdd_typical(kit) / 2, 6)
    flows, total = currents(design)
    if design["signal"]["M2"][1] != design["signal"]["M3"][1]:
        raise SizingError("the cascodes M2 and M3 carry one current, so gm2 = gm3 needs one gm/Id for both")
    if total > BUDGET_MA * 1000:
        raise SizingError(f"{total:.0f} uA is over the {BUDGET_MA} mA budget")
    devices = {}
    density = {}
    for group, (length, gm_id) in design["signal"].items():
        kind = netlist.CONNECTIONS[group if group in netlist.CONNECTIONS else group + "a"][0]
        point = table.lookup("tt", kind, length, gm_id, vds)
        density[group] = point["id_ua_um"]
        width = flows[group] / point["id_ua_um"]
        names = [group] if group in netlist.CONNECTIONS else [group + "a", group + "b"]
        for name in names:
            devices[name] = sized(width, length, kind)

    # the load M5 takes M8's density, and the mirror references carry the reference current
    length8 = design["signal"]["M8"][0]
    devices["M5"] = sized(flows["M5"] / density["M8"], length8, "pmos")
    reference_p = sized(REFERENCE_UA / density["M8"], length8, "pmos")
    reference_n = sized(REFERENCE_UA / density["M6"], design["signal"]["M6"][0], "nmos")
    for name in ("MB1", "MB2", "MB7"):
        devices[name] = dict(reference_n)
    for name in ("MB3", "MB4"):
        devices[name] = dict(reference_p)

    # the cascode bias diodes sit at their cascode's current density
    devices["MB5"] = sized(REFERENCE_UA / density["M2"], design["signal"]["M2"][0], "nmos")
    devices["MB8"] = sized(REFERENCE_UA / density["M3"], design["signal"]["M3"][0], "pmos")
    for name, (width, length, count) in design["bias"].items():
        devices[name] = {"kind": netlist.CONNECTIONS[name][0], "w": width, "l": length, "fingers": count}
    return drawable(kit, devices, design["stack_fingers"]), total


def sizes_text(kit, design, devices, units):
    tech = technology.load(kit)
    side = Rules(tech).side_of(UNIT_FF * 1e-15) / 1000
    lines = [f"# generated by python -m tiles.ota.sizing --kit {kit}, do not edit",
             f'kit = "{kit}"', f"vcm = {design['vcm']}", "", "[capacitor]",
             f"units = {units}", f"side = {side:g}", "", "[layout]", f'cascode = "{CASCODE_FORM}"', "",
             "[device]"]
    for name in netlist.CONNECTIONS:
        device = devices[name]
        lines.append(f'{name} = {{ kind = "{device["kind"]}", w = {device["w"]:g}, l = {device["l"]:g}, '
                     f'fingers = {device["fingers"]} }}')
    return "\n".join(lines) + "\n"


# CHECKS BY SIMULATION

FIGURE = re.compile(r"(\w+)=(-?[0-9.eE+-]+)")


def simulate(kit, bench, corner, load=None):
    tag = netlist.kit_tag(kit)
    command = ["signoff", "sim", f"signoff/crossings/ota_{tag}.toml", bench, "--schematic", "--corner", corner]
    if load:
        command += ["--at", f"cload={load}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in run.stdout.splitlines() if line.startswith(f"{bench} {corner}")), None)
    if line is None:
        raise SizingError(f"signoff sim {bench} at {corner} printed no figures: {run.stdout[-300:]}")
    return {name: float(value) for name, value in FIGURE.findall(line.split(":", 1)[1])}


def judge(kit):
    """Every figure the sizing bounds, at every corner and crossing, and what breaks them."""
    figures = {}
    failures = []
    for corner in CORNERS + CROSSINGS:
        for load in LOADS:
            ac = simulate(kit, "ac", corner, load)
            figures[(corner, load)] = ac
            if "pm_deg" not in ac:
                failures.append(f"{corner} {load}: no unity-gain crossing")
                continue
            if ac["gm_db"] < GAIN_MARGIN_DB:
                failures.append(f"{corner} {load}: gain margin {ac['gm_db']:.1f} dB under {GAIN_MARGIN_DB}")
            if corner == "ff_cold" and ac["pm_deg"] < PM_FF_COLD:
                failures.append(f"{corner} {load}: phase margin {ac['pm_deg']:.1f} deg under {PM_FF_COLD}")
        op = simulate(kit, "op", corner)
        figures[(corner, "op")] = op
        if op["vdsat_margin_mv"] < MARGIN_MV:
            failures.append(f"{corner}: saturation margin {op['vdsat_margin_mv']:.1f} mV under {MARGIN_MV}")
    return figures, failures


def merit(figures):
    """UGBW x CL / I at the typical corner with the 6 pF load, in MHz pF / mA."""
    ac = figures[("tt", "6p")]
    return ac["ugbw_mhz"] * 6 / ac["idd_ma"]


def write(kit, text):
    (ROOT / "tiles" / "ota" / f"sizes_{netlist.kit_tag(kit)}.toml").write_text(text)
    netlist.main(["--kit", kit, "--out", str(ROOT / "build")])
    benches.main(["--kit", kit])


def size(kit, report=print):
    design = DESIGN[kit]
    devices, total = widths(kit, design)
    report(f"{kit}: {total:.0f} uA planned, reference included")
    best = None
    for units in design["units"]:
        text = sizes_text(kit, design, devices, units)
        write(kit, text)
        figures, failures = judge(kit)
        score = merit(figures)
        report(f"  Cm = 2 x {units} units: UGBW x CL / I = {score:.0f} MHz pF/mA, "
               + ("every bound held" if not failures else "; ".join(failures)))
        key = (-len(failures), score)
        if best is None or key > best[0]:
            best = (key, text, units, failures)
    write(kit, best[1])
    report(f"  chosen: 2 x {best[2]} units" + ("" if not best[3] else f", still failing: {'; '.join(best[3])}"))
    return best[3]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the OTA of each kit and write tiles/ota/sizes_<kit>.toml")
    parser.add_argument("--kit", action="append", help="sky130 or ihp-sg13g2 (default both)")
    args = parser.parse_args(argv)
    failed = False
    for kit in args.kit or ("sky130", "ihp-sg13g2"):
        failed |= bool(size(kit))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
