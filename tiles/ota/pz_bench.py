import argparse
import math
import re
import sys
from dataclasses import dataclass

from tiles import tech as technology
from tiles.ota import eigen, linear, poles, pz_scan
from tiles.ota.command import BenchError, run_ngspice, signoff_paths
from tiles.ota.netlist import CONNECTIONS, load_sizes
from tiles.ota.operating import (ESTIMATE_KIND, LOAD, capacitance, converged, devices, instances, measured,
                                 node_wiring, number, other_devices, parameters, readings)

STEP = 0.05                 # each perturbation raises its element by 5 %
ACCEPT = 0.25               # largest sensitivity distance of an identified root
GAP = 0.15                  # the runner-up must be this much farther, or the match is ambiguous
LOWER, UPPER = 0.67, 1.5    # the specification's bounds on estimate over root

# model parameter, element added inside the OTA subcircuit, its nodes
PERTURBATIONS = {
    "cm_a": ("C", "na", "out"),
    "cm_c": ("C", "nc", "out"),
    "c_b": ("C", "nb", "vss"),
    "c_load": ("C", "out", "vss"),
    "r_b": ("R", "nb", "vss"),
}


@dataclass(frozen=True)
class Entry:
    root: complex           # Hz, one root of a conjugate pair or of a near-symmetric real pair
    kind: str               # "pole" or "zero"
    shifts: tuple = ()      # d ln|root| / d ln(element), in PERTURBATIONS order
    untracked: str = ""     # why the shifts cannot be told from another root's

    @property
    def magnitude(self):
        return abs(self.root)


# PERTURBED NETLISTS

def perturbed_netlist(text, cell, name, params):
    """The netlist with one element added inside `cell`, raising a model parameter by STEP."""
    element, first, second = PERTURBATIONS[name]
    if element == "C":
        value = STEP * params[name]
    else:
        value = params[name] / STEP     # a conductance of STEP / r_b beside node B
    line = f"{element}perturb_{name} {first} {second} {value:.9g}"
    pattern = re.compile(rf"^\.ends\s+{re.escape(cell)}\s*$|^\.ends\s*$", re.I | re.M)
    start = re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M)
    if not start:
        raise BenchError(f"no subcircuit {cell} to perturb")
    end = pattern.search(text, start.end())
    if not end:
        raise BenchError(f"subcircuit {cell} has no .ends")
    return text[:end.start()] + line + "\n" + text[end.start():]


def perturbed_parameters(params, name):
    changed = dict(params)
    if PERTURBATIONS[name][0] == "C":
        changed[name] = params[name] * (1 + STEP)
    else:
        changed[name] = params[name] / (1 + STEP)
    return changed


# SENSITIVITIES

def model_shifts(params):
    """For each estimate, d ln|root| / d ln(element) of the model's own root."""
    base = poles.magnitudes(params)
    moved = {name: poles.magnitudes(perturbed_parameters(params, name)) for name in PERTURBATIONS}
    scale = math.log(1 + STEP)
    return {estimate: tuple(math.log(moved[name][estimate] / base[estimate]) / scale for name in PERTURBATIONS)
            for estimate in poles.ESTIMATES}


MIRROR_PAIR = 0.1          # two real roots of opposite sign this close in magnitude form one pair


def grouped(roots, kind):
    """One entry for each complex pair, each real pair mirrored about the origin, and each lone real root.

    The zero pair of (36) can be two real zeros of opposite sign, so it is
    grouped by magnitude like a complex pair, and its magnitude is the
    geometric mean of the two.
    """
    found = [Entry(root, kind) for root in roots if root.imag > 0]
    real = sorted((root.real for root in roots if root.imag == 0), key=abs)
    while real:
        first = real.pop(0)
        partner = next((other for other in real if other * first < 0
                        and abs(abs(other) / abs(first) - 1) <= MIRROR_PAIR), None)
        if partner is None:
            found.append(Entry(complex(first, 0), kind))
        else:
            real.remove(partner)
            found.append(Entry(complex(math.sqrt(abs(first * partner)), 0), f"{kind}"))
    return sorted(found, key=lambda entry: entry.magnitude)


def entries(roots):
    """Distinct poles and zeros, one entry for each pair."""
    return grouped(roots.poles, "pole") + grouped(roots.zeros, "zero")


def tracked(base, perturbed):
    """Each base entry with its shift under every perturbation.

    A root is followed to the nearest root of its kind in each perturbed run.
    Two base roots that follow to one perturbed root cannot be told apart, and
    both are marked untracked.
    """
    scale = math.log(1 + STEP)
    shifts = {id(entry): [] for entry in base}
    untracked = {}
    for name in PERTURBATIONS:
        moved = perturbed[name]
        taken = {}
        for entry in base:
            same = [other for other in moved if other.kind == entry.kind]
            if not same:
                raise BenchError(f"the run with {name} raised gave no {entry.kind}s")
            nearest = min(same, key=lambda other: abs(math.log(other.magnitude / entry.magnitude)))
            if id(nearest) in taken:
                reason = (f"two {entry.kind}s, at {taken[id(nearest)].magnitude:.4g} Hz and "
                          f"{entry.magnitude:.4g} Hz, follow one root when {name} is raised")
                untracked.setdefault(id(entry), reason)
                untracked.setdefault(id(taken[id(nearest)]), reason)
            taken[id(nearest)] = entry
            shifts[id(entry)].append(math.log(nearest.magnitude / entry.magnitude) / scale)
    return [Entry(entry.root, entry.kind, tuple(shifts[id(entry)]), untracked.get(id(entry), "")) for entry in base]


def distance(first, second):
    return max(abs(one - other) for one, other in zip(first, second))


def identify_each(expected, found):
    """The simulated root of each estimate, chosen by its shifts alone and never by its value.

    Returns the roots found and, for every estimate without one, the reason.
    """
    identified, problems = {}, {}
    for estimate, shifts in expected.items():
        kind = ESTIMATE_KIND[estimate]
        lost = [entry.untracked for entry in found if entry.kind == kind and entry.untracked]
        if lost:
            problems[estimate] = f"{estimate} cannot be identified: {lost[0]}"
            continue
        ranked = sorted((entry for entry in found if entry.kind == kind), key=lambda entry: distance(entry.shifts, shifts))
        if not ranked or distance(ranked[0].shifts, shifts) > ACCEPT:
            best = f", the nearest {distance(ranked[0].shifts, shifts):.2f} away" if ranked else ""
            problems[estimate] = f"no {kind} shifts as the model's {estimate} does{best}"
        elif len(ranked) > 1 and distance(ranked[1].shifts, shifts) - distance(ranked[0].shifts, shifts) < GAP:
            problems[estimate] = (f"{estimate} is ambiguous: the {kind}s at {ranked[0].magnitude:.4g} Hz and "
                                  f"{ranked[1].magnitude:.4g} Hz both shift as the model's does")
        else:
            identified[estimate] = ranked[0]
    used = {}
    for estimate, entry in list(identified.items()):
        if id(entry) in used:
            problems[estimate] = (f"{used[id(entry)]} and {estimate} were both identified as the {entry.kind} at "
                                  f"{entry.magnitude:.4g} Hz")
            problems.setdefault(used[id(entry)], problems[estimate])
        used[id(entry)] = estimate
    for estimate in problems:
        identified.pop(estimate, None)
    return identified, problems


def identify(expected, found):
    identified, problems = identify_each(expected, found)
    if problems:
        raise BenchError("; ".join(problems[name] for name in expected if name in problems))
    return identified


def ratios(estimates, identified):
    return {estimate: estimates[estimate] / identified[estimate].magnitude for estimate in poles.ESTIMATES}


def checked_roots(roots):
    converged(roots)
    return entries(roots)


def failing(found):
    """Estimates whose ratio lies outside the specification's bounds."""
    return [name for name in poles.ESTIMATES if not LOWER <= found[name] <= UPPER]


# BENCH

def print_ratios(estimates, identified, suffix):
    for name in poles.ESTIMATES:
        print(f"{name}_est_hz = {estimates[name]:.6g}")
        if name in identified:
            print(f"{name}{suffix}_hz = {identified[name].magnitude:.6g}")
            print(f"{name}{suffix}_ratio = {estimates[name] / identified[name].magnitude:.6g}")


def shifts_text(values):
    return " ".join(f"{value:+.2f}" for value in values)


def print_shifts(expected, identified):
    for name in poles.ESTIMATES:
        root = shifts_text(identified[name].shifts) if name in identified else "none identified"
        print(f"{name} shifts under {', '.join(PERTURBATIONS)}: model {shifts_text(expected[name])}, root {root}")


def print_found(found):
    for entry in found:
        shape = "pair" if entry.root.imag else "real"
        lost = f", untracked: {entry.untracked}" if entry.untracked else ""
        print(f"{entry.kind} {entry.magnitude:.6g} Hz ({shape}) shifts {shifts_text(entry.shifts)}{lost}")


def checked_variant(roots, name):
    try:
        converged(roots)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return entries(roots)


def eigen_roots(kit, linear_text, folder, load, name):
    """Roots of one variant of the linear equivalent by the eigenvalue solve."""
    path = folder / f"linear_{name}.spice"
    path.write_text(linear_text)
    deck = folder / f"linear_{name}.sp"
    deck.write_text(linear.linear_deck(kit, f"{linear.linear_cell(kit)} {name}", path, load, []))
    return checked_variant(eigen.roots(eigen.read_deck(deck)), name)


@dataclass(frozen=True)
class Equivalent:
    params: dict
    text: str               # the linear subcircuit
    load: float             # F
    sweep: linear.Sweep     # the full netlist's open-loop response


def prepared(kit, header, netlist, folder, vcm):
    """The model parameters and the linear equivalent, checked against the full netlist's ac sweep."""
    text = netlist.read_text()
    found = instances(text, kit, tuple(CONNECTIONS))
    others = other_devices(text, kit, found)
    for name in ("full_ac.txt", "linear_ac.txt"):
        (folder / name).unlink(missing_ok=True)
    wanted = readings(kit, found, linear.read_quantities(kit), others)
    values = measured(folder, "full", linear.full_deck(kit, header, netlist, vcm, LOAD, wanted, "full.raw",
                                                       "full_ac.txt"), wanted)
    load = number(values, "@cload[capacitance]")
    params = parameters(devices(kit, values, found), load, capacitance(values, found, "CA"),
                        capacitance(values, found, "CC"), node_wiring(text, kit))
    linear_text = linear.subcircuit(kit, linear.device_values(kit, values, found, others),
                                    linear.mim_units(values, found), linear.wiring(text, kit))
    full = linear.read_sweep(folder / "full_ac.txt")
    checked_equivalent(kit, folder, "linear", linear_text, load, full)
    return Equivalent(params, linear_text, load, full)


def own_sweep(kit, folder, name, text, load):
    """The ac sweep of one linear netlist and its MNA matrices."""
    path = folder / f"{name}.spice"
    path.write_text(text)
    (folder / f"{name}_ac.txt").unlink(missing_ok=True)
    title = f"{linear.linear_cell(kit)} ac sweep, {name}"
    run_ngspice(folder, f"{name}_ac", linear.linear_deck(kit, title, path, load, linear.sweep_lines(f"{name}_ac.txt")))
    deck = folder / f"{name}_matrices.sp"
    deck.write_text(linear.linear_deck(kit, f"{linear.linear_cell(kit)} {name}", path, load, []))
    return linear.read_sweep(folder / f"{name}_ac.txt"), eigen.mna(eigen.read_deck(deck))


def checked_equivalent(kit, folder, name, text, load, full):
    """Prints and checks one linear netlist's sweep against the full netlist's."""
    sweep, _ = own_sweep(kit, folder, name, text, load)
    validation = linear.compare(full, sweep)
    prefix = "" if name == "linear" else f"{name}_"
    print(f"{prefix}linear_gain_error_db = {validation.gain_error_db:.4f}")
    print(f"{prefix}linear_phase_error_deg = {validation.phase_error_deg:.4f}")
    if name == "linear":
        print(f"linear_limit_mhz = {validation.limit_hz / 1e6:.5g}")
    linear.check(validation)


def study(kit, header, netlist, folder, vcm):
    """The estimates over the roots of the checked linear equivalent, found by the eigenvalue solve.

    This is a study beside the pz rows and never stands in for .pz: its
    figures carry other names.
    """
    equivalent = prepared(kit, header, netlist, folder, vcm)
    cell = linear.linear_cell(kit)
    base = eigen_roots(kit, equivalent.text, folder, equivalent.load, "base")
    moved = {name: eigen_roots(kit, perturbed_netlist(equivalent.text, cell, name, equivalent.params), folder,
                               equivalent.load, name)
             for name in PERTURBATIONS}
    return equivalent.params, model_shifts(equivalent.params), tracked(base, moved)


# .PZ BY SCALING
# The five perturbed copies try the base's scale factors first and then the
# list outward from them, since a 5 % change seldom moves the roots far.
# Every copy uses the same equivalent, the full one where all six scans find
# a pair, else the one with vbp tied to AC ground where that passes the same
# check against the full netlist.

TIED = ("vbp",)


def scanned_copy(kit, folder, name, text, load, first=None):
    sweep, system = own_sweep(kit, folder, name, text, load)
    return pz_scan.scan(folder, name, text, linear.linear_cell(kit), load, system, sweep, first)


def scanned(kit, folder, equivalent):
    cell = linear.linear_cell(kit)
    reasons = []
    for node in (None, *TIED):
        label = "full" if node is None else f"{node}_tied"
        try:
            text = equivalent.text
            if node is not None:
                text = pz_scan.tied(text, node, cell)
                checked_equivalent(kit, folder, label, text, equivalent.load, equivalent.sweep)
            runs = {"base": scanned_copy(kit, folder, f"{label}_base", text, equivalent.load)}
            first = (runs["base"].poles.scale, runs["base"].zeros.scale)
            for name in PERTURBATIONS:
                runs[name] = scanned_copy(kit, folder, f"{label}_{name}",
                                          perturbed_netlist(text, cell, name, equivalent.params), equivalent.load,
                                          first)
        except BenchError as error:
            reasons.append(f"{label} equivalent: {error}")
            print(f"pz bench: {label} equivalent not used: {error}")
            continue
        return node, runs
    raise BenchError("; ".join(reasons))


def print_scan(node, runs):
    print(f"pz equivalent: {'the full linear equivalent' if node is None else f'{node} tied to AC ground'}")
    print(f"pz_tied_lines = {0 if node is None else 1}")
    for name, accepted in runs.items():
        print(f"{name}: poles at scale {accepted.poles.scale:.6g} (run {accepted.pole_runs}), zeros at scale "
              f"{accepted.zeros.scale:.6g} (run {accepted.zero_runs}), {accepted.pairs} pairs tried, "
              f"{accepted.fit.gain_error_db:.2g} dB and {accepted.fit.phase_error_deg:.2g} degrees off the ac sweep")
    print(f"pz_pole_scale = {runs['base'].poles.scale:.6g}")
    print(f"pz_zero_scale = {runs['base'].zeros.scale:.6g}")


def report(estimates, expected, found, suffix):
    """Prints the roots, their shifts and the ratio of every estimate that has its root.

    An estimate without one prints no ratio, so its row reads as not
    measured, and the reason goes to the log.
    """
    identified, problems = identify_each(expected, found)
    print_found(found)
    print_shifts(expected, identified)
    print_ratios(estimates, identified, suffix)
    for name in poles.ESTIMATES:
        if name in problems:
            print(f"pz bench: {name} has no ratio: {problems[name]}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="The OTA's pole and zero estimates over the roots that ngspice .pz "
                                                 "finds for them, a signoff command bench")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--eigen", action="store_true",
                        help="a study: the roots of the linear equivalent by an eigenvalue solve instead of .pz, "
                             "printed under other names")
    args = parser.parse_args(argv)
    if args.kit not in technology.KITS:
        print(f"pz bench: unknown kit '{args.kit}'", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = signoff_paths()
    except BenchError as error:
        print(f"pz bench: {error}", file=sys.stderr)
        return 2

    if args.eigen:
        try:
            params, expected, found = study(args.kit, header, netlist, folder, load_sizes(args.kit)["vcm"])
        except (BenchError, OSError, ValueError) as error:
            print(f"pz bench: {error}", file=sys.stderr)
            return 1
        return report(poles.estimates(params), expected, found, "_eigen")

    try:
        equivalent = prepared(args.kit, header, netlist, folder, load_sizes(args.kit)["vcm"])
        node, runs = scanned(args.kit, folder, equivalent)
        print_scan(node, runs)
        base = checked_variant(runs["base"].roots, "base")
        moved = {name: checked_variant(runs[name].roots, name) for name in PERTURBATIONS}
        found = tracked(base, moved)
        estimates = poles.estimates(equivalent.params)
        expected = model_shifts(equivalent.params)
    except (BenchError, OSError, ValueError) as error:
        print(f"pz bench: {error}", file=sys.stderr)
        return 1
    return report(estimates, expected, found, "")


if __name__ == "__main__":
    sys.exit(main())
