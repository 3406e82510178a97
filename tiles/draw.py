import argparse
import json
import math
import random
import shutil
import subprocess
import sys
import time
from pathlib import Path

from tiles import specimens, tech as technology
from tiles.checks import run as own_checks
from tiles.primitives import cascode, mim_array
from tiles.primitives.draw import new_library
from tiles.primitives.mos import GATE_SIDES, KINDS, max_finger_width
from tiles.tech import RuleError

ROOT = Path(__file__).resolve().parents[1]
FAMILIES = {"mos": ("mos", "row"), "group": ("diff_pair", "mirror", "cascode", "mim_array")}
CHECKS = ("drc", "lvs")
TIES = ("row", "ring")

# RANGES, sizes in nm and currents in mA
LONGEST = 3000
MOS_WIDEST = 20000
MOS_FINGERS = (1, 20)
MOS_CURRENT = 1.2
PATTERNS = ("ABBA", "AABB", "ABAB", "AAB", "AABBAA", "BAAB")
MIRROR_ROW_RATIO = (1, 8)
PAIR_FINGERS = (2, 4, 6, 8)
PAIR_ROWS = (2, 4)
PAIR_CURRENT = 1.0
MIRROR_RATIO = (1, 20)
MIRROR_CURRENT = 1.0          # the output units together, so the reference gets this over the ratio
CASCODE_FINGERS = (1, 8)
CASCODE_CURRENT = 0.5
MIM_ROWS = (1, 5)
MIM_COLUMNS = (1, 6)
MIM_DRAWN_SIDE = 20000        # drawn sides stop here, the kit's largest comes from LARGEST
MIM_UNIT_FF = (20, 500)
MIM_EXTRA_SPACING = 3000


class DrawError(Exception):
    pass


# DRAWING

def size(rng, least, most, grid):
    """A size on the grid from least to most, 0 for the kit minimum, drawn more often at and near least."""
    pick = rng.random()
    if pick < 0.2:
        return 0
    if pick < 0.3:
        return least
    if pick < 0.55:
        value = rng.uniform(least, min(most, 2 * least))
    else:
        value = math.exp(rng.uniform(math.log(least), math.log(most)))
    return min(most, max(least, round(value / grid) * grid))


def current(rng, most):
    """mA in steps of 1 uA from 1 uA to most, small currents more often, or None for no current."""
    if rng.random() < 0.2:
        return None
    least = 0.001
    if most <= least:
        return least
    return min(most, round(math.exp(rng.uniform(math.log(least), math.log(most))), 3))


def least_sizes(tech):
    return tech.RULES["gate_width"].nm, tech.RULES["gate_length"].nm


def draw_mos(rng, tech, name):
    least_width, least_length = least_sizes(tech)
    grid = tech.GRID.nm
    return {"name": name, "kind": rng.choice(KINDS), "width": size(rng, least_width, MOS_WIDEST, grid),
            "length": size(rng, least_length, LONGEST, grid), "fingers": rng.randint(*MOS_FINGERS),
            "dummies": rng.randint(0, 2), "tie": rng.choice(TIES), "stack": rng.random() < 0.3,
            "gate_side": rng.choice(GATE_SIDES), "both_ends": rng.random() < 0.2,
            "current": current(rng, MOS_CURRENT)}


def draw_row(rng, tech, name):
    least_width, least_length = least_sizes(tech)
    grid = tech.GRID.nm
    spec = {"name": name, "kind": rng.choice(KINDS), "width": size(rng, least_width, MOS_WIDEST, grid),
            "length": size(rng, least_length, LONGEST, grid), "dummies": rng.randint(0, 2),
            "tie": rng.choice(TIES)}

    # a mirror as a plain row: two-finger units, the reference in the middle
    if rng.random() < 0.3:
        ratio = rng.randint(*MIRROR_ROW_RATIO)
        side = "A" * ratio
        unit = current(rng, MOS_CURRENT / ratio) or 0.0
        spec.update(pattern=side + "BB" + side, gates={"A": "g", "B": "g"},
                    gate_ends=rng.choice((None, {"g": "bottom"})),
                    current={"A": round(ratio * unit, 6), "B": unit})
        return spec

    pattern = rng.choice(PATTERNS)
    if rng.random() < 0.3:
        gates = {"A": "g", "B": "g"}
        gate_ends = rng.choice((None, {"g": "bottom"}))
    else:
        gates = None
        gate_ends = rng.choice((None, {"ga": "bottom", "gb": "top"}))
    if rng.random() < 0.5:
        amps = current(rng, MOS_CURRENT)
    else:
        amps = {letter: current(rng, MOS_CURRENT) or 0.0 for letter in "AB"}
    spec.update(pattern=pattern, gates=gates, gate_ends=gate_ends, current=amps)
    return spec


def draw_pair(rng, tech, name):
    least_width, least_length = least_sizes(tech)
    grid = tech.GRID.nm
    return {"primitive": "diff_pair", "name": name, "kind": rng.choice(KINDS),
            "width": size(rng, least_width, max_finger_width(tech), grid),
            "length": size(rng, least_length, LONGEST, grid), "fingers": rng.choice(PAIR_FINGERS),
            "rows": rng.choice(PAIR_ROWS), "dummies": rng.randint(1, 2), "current": current(rng, PAIR_CURRENT),
            "tie": "ring"}


def draw_mirror(rng, tech, name):
    least_width, least_length = least_sizes(tech)
    grid = tech.GRID.nm
    ratio = rng.randint(*MIRROR_RATIO)
    # the unit is two fingers, and 0 stands for two of the kit minimum
    return {"primitive": "mirror", "name": name, "kind": rng.choice(KINDS),
            "width": 2 * size(rng, least_width, max_finger_width(tech), grid),
            "length": size(rng, least_length, LONGEST, grid), "ratio": ratio, "dummies": rng.randint(1, 2),
            "current": current(rng, MIRROR_CURRENT / ratio), "tie": "ring"}


def draw_cascode(rng, tech, name):
    least_width, least_length = least_sizes(tech)
    grid = tech.GRID.nm
    widest = max_finger_width(tech)
    form = rng.choice(cascode.FORMS)
    width = size(rng, least_width, widest, grid)
    length = size(rng, least_length, LONGEST, grid)
    upper_width = upper_length = None
    if form == "two_row":
        # redrawn until the upper device differs, as 0 and the kit minimum are one size
        while (upper_width or least_width, upper_length or least_length) == (width or least_width,
                                                                             length or least_length):
            upper_width = size(rng, least_width, widest, grid)
            upper_length = size(rng, least_length, LONGEST, grid)
    return {"primitive": "cascode", "name": name, "kind": rng.choice(KINDS), "form": form, "width": width,
            "length": length, "upper_width": upper_width, "upper_length": upper_length,
            "fingers": rng.randint(*CASCODE_FINGERS), "dummies": rng.randint(0, 2),
            "tie": "ring" if form == "two_row" else rng.choice(cascode.TIES),
            "current": current(rng, CASCODE_CURRENT), "upper_current": current(rng, CASCODE_CURRENT)}


def unit_counts(rng, rows, columns, capacitors):
    """Counts that fill the array with a point-symmetric map, all even but for the centre unit of an odd array."""
    units = rows * columns
    centre = units % 2
    pairs = units // 2
    capacitors = max(1, min(capacitors, pairs + centre))
    letters = mim_array.LETTERS[:capacitors]
    owner = rng.choice(letters) if centre else None
    shares = {letter: 0 if letter == owner else 1 for letter in letters}
    for _ in range(pairs - sum(shares.values())):
        shares[rng.choice(letters)] += 1
    return {letter: 2 * share + (letter == owner) for letter, share in shares.items()}


def least_side(tech, spec):
    """The least side that holds the map's tracks, or the kit's least where the map is refused."""
    try:
        return mim_array.sizes(tech, dict(spec, side=mim_array.LEAST, unit_ff=None))[0]
    except RuleError:
        return mim_array.Rules(tech).least_side()


def draw_mim(rng, tech, name):
    rules = mim_array.Rules(tech)
    grid = tech.GRID.nm
    rows = rng.randint(*MIM_ROWS)
    columns = rng.randint(*MIM_COLUMNS)
    counts = unit_counts(rng, rows, columns, rng.randint(1, len(mim_array.LETTERS)))
    spec = {"primitive": "mim_array", "name": name, "kind": "mim", "tie": None, "rows": rows, "columns": columns,
            "ring": rng.randint(0, 1), "counts": counts, "side": mim_array.LEAST, "spacing": mim_array.LEAST,
            "unit_ff": None}
    pick = rng.random()
    if pick < 0.1:
        spec["side"] = mim_array.LARGEST
    elif pick < 0.25:
        spec["unit_ff"] = rng.randint(*MIM_UNIT_FF)
    elif pick < 0.7:
        largest = min(MIM_DRAWN_SIDE, rules.largest_side())
        spec["side"] = size(rng, min(largest, least_side(tech, spec)), largest, grid)
    if rng.random() < 0.4:
        spec["spacing"] = rules.least_spacing() + rng.randint(1, MIM_EXTRA_SPACING // grid) * grid
    return spec


DRAWERS = {"mos": draw_mos, "row": draw_row, "diff_pair": draw_pair, "mirror": draw_mirror,
           "cascode": draw_cascode, "mim_array": draw_mim}
SHORT = {"mos": "mos", "row": "row", "diff_pair": "pair", "mirror": "mirror", "cascode": "cascode",
         "mim_array": "mim"}


def draw(family, kit, seed, count):
    """count parameter sets of the family for one kit, its primitives taken in turn."""
    check_request(family, seed, count)
    tech = technology.load(kit)
    rng = random.Random(f"{family}-{kit}-{seed}")
    drawn = []
    for index in range(count):
        primitive = FAMILIES[family][index % len(FAMILIES[family])]
        name = f"draw_{family}_s{seed}_{index:03d}_{SHORT[primitive]}"
        drawn.append(DRAWERS[primitive](rng, tech, name))
    return drawn


def check_request(family, seed, count):
    if family not in FAMILIES:
        raise DrawError(f"unknown family {family!r} (known: {', '.join(FAMILIES)})")
    for value, what in ((seed, "seed"), (count, "count")):
        if not isinstance(value, int) or isinstance(value, bool):
            raise DrawError(f"{what} {value!r} is not a whole number")
    if seed < 0:
        raise DrawError(f"seed {seed} is negative")
    if count < 1:
        raise DrawError(f"count {count} is under 1")


def whole_number(text, what):
    try:
        return int(text, 10)
    except (TypeError, ValueError):
        raise DrawError(f"{what} {text!r} is not a whole number") from None


# BUILD AND OWN CHECKS

def build(tech, drawn, folder):
    """Each spec's GDS and schematic into folder; returns one outcome a spec."""
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    outcomes = []
    for spec in drawn:
        name = specimens.cell_name(tech, spec)
        outcome = {"cell": name, "spec": spec, "state": "built", "failed": {}}
        try:
            library = new_library()
            specimens.layout(tech, spec).to_cell(library)
            schematic = specimens.schematic(tech, spec)
        except RuleError as error:
            outcome.update(state="refused", message=str(error))
        except Exception as error:
            outcome.update(state="crash", message=f"{type(error).__name__}: {error}")
            outcome["failed"]["crash"] = [outcome["message"]]
        else:
            library.write_gds(str(folder / "gds" / f"{name}.gds"))
            (folder / "spice" / f"{name}.spice").write_text(schematic)
        outcomes.append(outcome)
    return outcomes


def run_own_checks(tech, outcomes, folder):
    for outcome in built(outcomes):
        try:
            _, failures = own_checks.check_cell(tech, outcome["spec"], folder)
        except Exception as error:
            failures = [f"could not run: {type(error).__name__}: {error}"]
        if failures:
            outcome["failed"]["own checks"] = failures


def built(outcomes):
    return [outcome for outcome in outcomes if outcome["state"] == "built"]


# SIGNOFF

def config_text(tech, name, cells, folder):
    where = folder.relative_to(ROOT).as_posix()
    lines = [f'include = "signoff/primitives_{tech.SUFFIX}.limits.toml"', f'name = "{name}"', "",
             "[library]", "cells = ["]
    lines += [f"    {json.dumps(cell)}," for cell in cells]
    lines += ["]", f'layout = "{where}/gds/{{cell}}.gds"', f'schematic = "{where}/spice/{{cell}}.spice"']
    return "\n".join(lines) + "\n"


def batches(name, outcomes):
    """Signoff runs of the built cells: one for every MIM array, one for all the rest.

    SG13G2's MIM.gR bounds the MIM area of a whole chip, and signoff's DRC takes
    the cells of one run as one layout, so arrays judged together can break it
    where none does alone."""
    cells = [outcome for outcome in built(outcomes)]
    others = [outcome["cell"] for outcome in cells if outcome["spec"].get("primitive") != "mim_array"]
    arrays = [outcome["cell"] for outcome in cells if outcome["spec"].get("primitive") == "mim_array"]
    runs = [(name, others)] if others else []
    runs += [(f"{name}_mim{index}", [cell]) for index, cell in enumerate(arrays)]
    return runs


def find_signoff():
    found = shutil.which("signoff")
    if not found:
        raise DrawError("signoff is not on PATH, so nothing drawn could be judged")
    return found


def run_signoff(config, name, root=ROOT):
    """signoff run on config from root, limited to DRC and LVS; returns its report.json."""
    report = root / "build" / "signoff" / name / "report.json"
    # an old report must never stand in for this run's
    report.unlink(missing_ok=True)
    command = [find_signoff(), "run", config.relative_to(root).as_posix(), "--only", ",".join(CHECKS)]
    completed = subprocess.run(command, cwd=root, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    config.with_suffix(".txt").write_text(output)
    lines = output.strip().splitlines()
    last = lines[-1] if lines else "(no output)"
    # signoff exits 0 on a partial run that passed and 1 on one that failed, and anything else judged nothing
    if completed.returncode not in (0, 1):
        raise DrawError(f"signoff run {config.name} exited with {completed.returncode}: {last}")
    return report, last


def verdicts(report, name, cells):
    """DRC and LVS status of each cell from signoff's report.json, as {cell: {check: (status, texts)}}."""
    try:
        data = json.loads(Path(report).read_text())
    except FileNotFoundError:
        raise DrawError(f"{report}: no report, so signoff did not finish") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DrawError(f"{report}: unreadable report ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise DrawError(f"{report}: no table of checks")
    if data.get("name") != name:
        raise DrawError(f"{report}: report of {data.get('name')!r}, expected {name!r}")

    result = {cell: {} for cell in cells}
    for check in CHECKS:
        entry = data["checks"].get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise DrawError(f"{report}: no items of the {check} check")

        # A failing cell has one item for each rule it breaks, named CELL/RULE,
        # and no item of its own name.
        found = {}
        for item in entry["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
                raise DrawError(f"{report}: {check} item {item!r} has no name or status")
            if item["status"] not in ("pass", "fail"):
                raise DrawError(f"{report}: {check} item {item['name']} is {item['status']!r}: "
                                f"{item.get('text', '')}")
            cell, _, rule = item["name"].partition("/")
            text = f"{rule}: {item.get('text', '')}" if rule else str(item.get("text", ""))
            found.setdefault(cell, []).append((item["status"], text))
        for cell in cells:
            if cell not in found:
                raise DrawError(f"{report}: {check} has no item for {cell}")
            failing = [text for status, text in found[cell] if status == "fail"]
            if failing:
                result[cell][check] = ("fail", failing)
            else:
                result[cell][check] = ("pass", [text for _, text in found[cell]])
    return result


def apply_verdicts(outcomes, found):
    """Verdicts of one signoff run onto the outcomes of its cells."""
    for outcome in built(outcomes):
        if outcome["cell"] not in found:
            continue
        for check, (status, texts) in found[outcome["cell"]].items():
            if status == "fail":
                outcome["failed"][check] = texts


# SUMMARY

def kit_summary(outcomes, signoff_lines, seconds):
    refused = [outcome for outcome in outcomes if outcome["state"] == "refused"]
    failed = [outcome for outcome in outcomes if outcome["failed"]]
    return {"drawn": len(outcomes), "built": len(built(outcomes)), "refused": len(refused),
            "failed": len(failed), "signoff": list(signoff_lines), "seconds": round(seconds, 1),
            "refusals": [{"cell": outcome["cell"], "message": outcome["message"]} for outcome in refused],
            "failures": [{"cell": outcome["cell"], "failed": outcome["failed"], "spec": outcome["spec"]}
                         for outcome in failed]}


def print_summary(summary):
    print(f"draw {summary['family']} seed {summary['seed']} count {summary['count']}, "
          f"{summary['seconds']:.0f} s, in {summary['folder']}")
    for kit, each in summary["kits"].items():
        print(f"{kit}: {each['drawn']} drawn, {each['built']} built, {each['refused']} refused, "
              f"{each['failed']} failed, {each['seconds']:.0f} s")
        for line in each["signoff"] or ["not run, no cell was built"]:
            print(f"  signoff: {line}")
        for refusal in each["refusals"]:
            print(f"  refused {refusal['cell']}: {refusal['message']}")
        for failure in each["failures"]:
            print(f"  FAIL {', '.join(failure['failed'])}: {json.dumps(failure['spec'])}")
            for check, messages in failure["failed"].items():
                for message in messages:
                    print(f"      {check}: {message}")


# RUN

def run_draw(family, seed, count, kits):
    started = time.monotonic()
    check_request(family, seed, count)
    techs = [technology.load(kit) for kit in kits]
    find_signoff()
    folder = ROOT / "build" / "draw" / f"{family}-s{seed}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    results = {}
    for tech in techs:
        begun = time.monotonic()
        outcomes = build(tech, draw(family, tech.KIT, seed, count), folder)
        run_own_checks(tech, outcomes, folder)
        results[tech.KIT] = (tech, outcomes, time.monotonic() - begun)

    # one kit after the other, as every signoff run takes most of the machine
    summary = {"family": family, "seed": seed, "count": count, "folder": folder.relative_to(ROOT).as_posix(),
               "kits": {}}
    for kit, (tech, outcomes, seconds) in results.items():
        begun = time.monotonic()
        lines = []
        for name, cells in batches(f"draw_{family}_s{seed}_{tech.SUFFIX}", outcomes):
            config = folder / f"{name}.toml"
            config.write_text(config_text(tech, name, cells, folder))
            report, line = run_signoff(config, name)
            apply_verdicts(outcomes, verdicts(report, name, cells))
            lines.append(line)
        summary["kits"][kit] = kit_summary(outcomes, lines, seconds + time.monotonic() - begun)
    summary["seconds"] = round(time.monotonic() - started, 1)
    (folder / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random draw of legal parameter sets, built, checked by us "
                                                 "and by signoff run --only drc,lvs. A score, not a gate.")
    parser.add_argument("--family", required=True, help=" or ".join(FAMILIES))
    parser.add_argument("--seed", required=True, help="whole number, 0 or more")
    parser.add_argument("--count", required=True, help="parameter sets for each kit, 1 or more")
    parser.add_argument("--kit", action="append", help="sky130 or ihp-sg13g2 (default both)")
    args = parser.parse_args(argv)
    try:
        seed = whole_number(args.seed, "seed")
        count = whole_number(args.count, "count")
        kits = list(dict.fromkeys(args.kit or technology.KITS))
        summary = run_draw(args.family, seed, count, kits)
    except (DrawError, technology.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_summary(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
