import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tiles import area_study, tech as technology
from tiles.area_study import StudyError
from tiles.checks import kit_deck, layout as checks
from tiles.checks.layout import CheckError
from tiles.primitives.draw import GridError, new_library
from tiles.primitives.mos import KINDS, mos
from tiles.tech import RuleError

KIT = "ihp-sg13g2"

# SIZES
# label, finger width and length in nm (None for the kit minimum, Act.a and Gat.a1), fingers
SIZES = (
    ("min", None, None, 1),
    ("f4", 1000, 500, 4),
    ("long", 1000, 10000, 1),
    ("wide", 5000, None, 8),
    ("odd", 750, 250, 3),
)

# The deck's simplify merges our strapped fingers into one device but cannot
# merge the PCell's, whose fingers are left unwired, so both sides are
# extracted unsimplified and each finger counts as a device.
EXTRACT_OPTIONS = ("--no_simplify",)
JOBS = 2


@dataclass
class Case:
    name: str
    kind: str
    width: int     # nm, one finger
    length: int    # nm
    fingers: int


@dataclass
class Outcome:
    case: Case
    ours: list = field(default_factory=list)      # (model, w_nm, l_nm) a finger
    kit: list = field(default_factory=list)
    differences: list = field(default_factory=list)
    error: str = ""


def cases(tech, sizes=SIZES):
    found = []
    for kind in KINDS:
        for label, width, length, fingers in sizes:
            found.append(Case(f"{kind}_{label}", kind, width or tech.RULES["gate_width"].nm,
                              length or tech.RULES["gate_length"].nm, fingers))
    return found


# COMPARISON

def um(nm):
    return f"{nm / 1000:.3f}"


def figures(fingers):
    """Type, total w, l and finger count of one side as text, with unlike values joined by '/'."""
    def joined(values):
        return "/".join(sorted(set(values)))
    return {"type": joined(finger[0] for finger in fingers), "w": um(sum(finger[1] for finger in fingers)),
            "l": joined(um(finger[2]) for finger in fingers), "ng": str(len(fingers))}


def compare(ours, kit):
    """What differs between our extracted fingers and the PCell's; empty when they agree."""
    differences = []
    for side, fingers in (("ours", ours), ("kit", kit)):
        if not fingers:
            differences.append(f"{side}: no device extracted")
            continue
        for what, index in (("types", 0), ("widths", 1), ("lengths", 2)):
            values = sorted({finger[index] for finger in fingers})
            if len(values) > 1:
                differences.append(f"{side}: fingers of unlike {what} ({', '.join(map(str, values))})")
    if differences:
        return differences

    # figures are compared in whole nanometres, the deck's database unit
    left, right = figures(ours), figures(kit)
    for name in ("type", "w", "l", "ng"):
        if left[name] != right[name]:
            differences.append(f"{name} {left[name]} ours, {right[name]} kit")
    return differences


def open_diffusion(gds, tech):
    """Source and drain regions with no contact, and all of them.

    The extracted netlist holds a diffusion net whether or not it is
    contacted, so a PCell that leaves out its contacts (a finger under 0.3 um
    off the 10 nm step) extracts with the right sizes. The drawn contacts are
    counted here to catch it.
    """
    layout = checks.read(gds)
    diffusion = checks.region(layout, tech.LAYERS["diff"]) - checks.region(layout, tech.LAYERS["poly"])
    diffusion = diffusion.merged()
    contacts = checks.region(layout, tech.LAYERS["contact"])
    return diffusion.not_interacting(contacts).count(), diffusion.count()


# DRAWING

def draw_ours(tech, case, path):
    library = new_library()
    mos(tech, path.stem, case.kind, case.width, case.length, case.fingers).drawing.to_cell(library)
    library.write_gds(str(path))


def pcell_request(case, path):
    return {"name": path.stem, "kind": case.kind, "w": case.width * case.fingers, "l": case.length,
            "ng": case.fingers, "gds": str(path)}


def fresh(path):
    if path.is_dir():
        shutil.rmtree(path)
    elif path.exists():
        path.unlink()


# EXTRACTION

def read_extraction(run_dir):
    return kit_deck.extracted_mos(kit_deck.only_file(run_dir, "*_extracted.cir", "extracted netlist"))


def extract(gds, run_dir):
    fresh(run_dir)
    kit_deck.run(gds, run_dir, extra=EXTRACT_OPTIONS)
    return read_extraction(run_dir)


def check_side(tech, gds, run_dir):
    """The extracted fingers of one GDS, and what is wrong with its drawing."""
    fingers = extract(gds, run_dir)
    uncontacted, regions = open_diffusion(gds, tech)
    problems = []
    if uncontacted:
        problems.append(f"{uncontacted} of {regions} source and drain regions have no contact")
    return fingers, problems


def check_case(tech, case, ours_gds, kit_gds, run_root):
    outcome = Outcome(case)
    try:
        outcome.ours, ours_problems = check_side(tech, ours_gds, run_root / ours_gds.stem)
        outcome.kit, kit_problems = check_side(tech, kit_gds, run_root / kit_gds.stem)
    except (CheckError, RuleError, GridError) as error:
        outcome.error = str(error)
        return outcome
    outcome.differences = ([f"ours: {problem}" for problem in ours_problems]
                           + [f"kit: {problem}" for problem in kit_problems]
                           + compare(outcome.ours, outcome.kit))
    return outcome


def run_cases(tech, chosen, folder, jobs=JOBS):
    """Draws, places, extracts and compares every case; a case that cannot run comes back with its error."""
    kit_folder = area_study.kit_folder()
    gds_dir = folder / "gds"
    run_root = folder / "runs"
    gds_dir.mkdir(parents=True, exist_ok=True)
    run_root.mkdir(parents=True, exist_ok=True)

    pairs = []
    outcomes = {}
    for case in chosen:
        ours_gds = gds_dir / f"{case.name}_tiles.gds"
        kit_gds = gds_dir / f"{case.name}_pcell.gds"
        fresh(ours_gds)
        fresh(kit_gds)
        try:
            draw_ours(tech, case, ours_gds)
        except (RuleError, GridError) as error:
            outcomes[case.name] = Outcome(case, error=f"our generator refused it: {error}")
            continue
        pairs.append((case, ours_gds, kit_gds))

    # a failed placement stops every case, because they share one klayout run
    requests = [pcell_request(case, kit_gds) for case, _, kit_gds in pairs]
    if requests:
        area_study.place_pcells(kit_folder, requests)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(check_case, tech, *pair, run_root) for pair in pairs]
        for future in futures:
            outcome = future.result()
            outcomes[outcome.case.name] = outcome
    return [outcomes[case.name] for case in chosen]


# REPORT

def side_text(fingers):
    if not fingers:
        return "none"
    found = figures(fingers)
    return f"{found['type']} w {found['w']} l {found['l']} ng {found['ng']}"


def line(outcome):
    case = outcome.case
    size = f"{case.fingers} x {case.width / 1000:g}/{case.length / 1000:g}"
    if outcome.error:
        return f"FAIL {case.name:12} {size:16} could not run: {outcome.error}"
    status = "FAIL" if outcome.differences else "pass"
    text = f"{status} {case.name:12} {size:16} ours {side_text(outcome.ours)} | kit {side_text(outcome.kit)}"
    if outcome.differences:
        text += ": " + ", ".join(outcome.differences)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Our SG13G2 MOS against the SG13_dev PCell, both extracted "
                                                 "by the kit's LVS deck")
    parser.add_argument("--build", default="build", type=Path, help="the run goes into BUILD/pcell_lvs")
    parser.add_argument("--jobs", default=JOBS, type=int, help=f"deck runs at a time (default {JOBS})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"pcell_lvs: --jobs {args.jobs} is under 1", file=sys.stderr)
        return 2

    try:
        tech = technology.load(KIT)
        chosen = cases(tech)
        outcomes = run_cases(tech, chosen, args.build / "pcell_lvs", args.jobs)
    except (StudyError, CheckError, technology.KitError) as error:
        print(f"pcell_lvs: could not run: {error}", file=sys.stderr)
        return 2

    for outcome in outcomes:
        print(line(outcome))
    errors = sum(bool(outcome.error) for outcome in outcomes)
    failed = sum(bool(outcome.differences) for outcome in outcomes)
    passed = len(outcomes) - errors - failed
    print(f"pcell_lvs: {len(outcomes)} sizes, {passed} pass, {failed} FAIL, {errors} could not run")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
