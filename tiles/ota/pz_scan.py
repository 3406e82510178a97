import math
import re
from dataclasses import dataclass

import numpy as np

from tiles.ota import eigen, linear
from tiles.ota.command import BenchError, run_ngspice
from tiles.ota.operating import GAVE_UP, ROOT, Roots, describe, root_hz

# ngspice .pz accepts its own complex starting guess as a root for many
# placements of the OTA's roots, with or without a warning. Scaling every
# capacitance and inductance by k moves every root by 1/k, and the search
# then converges at some k and not at their neighbours. The bench therefore
# runs .pz over a fixed list of k and keeps the first pole run and zero run
# that pass their own checks together.

SCALES = tuple(10 ** (-4 + 6 * step / 1200) for step in range(1201))   # 1e-4 to 1e2, 200 a decade
CHUNK = 50                  # scale factors in one ngspice run
PAIRS = 400                 # most pole-zero pairs set against the response
GAIN_TOLERANCE_DB = 0.1
PHASE_TOLERANCE_DEG = 1.0
ROOT_TOLERANCE = 1e-6       # largest Newton step at a root, relative to the root
KINDS = {"pol": "pole", "zer": "zero"}

SCALE_MARK = re.compile(r"^scale (\S+)$")


# SCALED NETLIST

def scaled(text):
    """The netlist with every capacitor and inductor multiplied by the parameter `scale`."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            lines.append(line)
            continue
        kind = words[0][0].lower()
        if kind in "cl":
            if len(words) != 4:
                raise BenchError(f"{words[0]} must have two nodes and a value to be scaled")
            eigen.number(words[3], words[0])
            lines.append(f"{words[0]} {words[1]} {words[2]} {{scale*{words[3]}}}")
        elif kind in "rg":
            lines.append(line)
        else:
            raise BenchError(f"{words[0]} is of a kind that the scan cannot scale")
    return "\n".join(lines) + "\n"


def tied(text, node, cell):
    """The subcircuit `cell` with `node` joined to vss, which holds it at AC ground."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and not words[0].startswith("*"):
            if words[0][0].lower() not in "rclg":
                raise BenchError(f"{words[0]} is of a kind whose nodes are not known here")
            count = 3 if words[0][0].lower() in "rcl" else 5
            nodes = ["vss" if word == node else word for word in words[1:count]]
            found = found or nodes != words[1:count]
            line = " ".join([words[0], *nodes, *words[count:]])
        lines.append(line)
    if not found:
        raise BenchError(f"{cell} has no node {node} to tie to vss")
    return "\n".join(lines) + "\n"


def scan_deck(title, netlist, cell, load, analysis, scales):
    lines = [f"* {title}", ".param scale=1", f".include {netlist}",
             "Vin inp 0 dc 0 ac 1", "Vinn inn 0 dc 0", "Vdd vdd 0 dc 0",
             f"Xdut inp inn out ibias vdd 0 {cell}"]
    if load is not None:
        lines.append(f"Cload out 0 {{scale*{load:.10g}}}")
    lines += [".control", "set numdgt=12"]
    for scale in scales:
        lines += [f"alterparam scale={scale!r}", "reset", f"echo scale {scale!r}",
                  f"pz inp 0 out 0 vol {analysis}", "print all", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# SCAN LOG

@dataclass(frozen=True)
class Run:
    scale: float
    roots: tuple            # Hz, in the unscaled circuit
    warnings: tuple


def read_scan(log, scales, analysis):
    """One Run for each scale factor, in order; a missing, repeated or garbled section raises."""
    kind = KINDS[analysis]
    sections, current = [], None
    for raw in log.splitlines():
        line = raw.strip()
        mark = SCALE_MARK.match(line)
        if mark:
            try:
                current = (float(mark[1]), [], [])
            except ValueError:
                raise BenchError(f"unparsed scale line: {line}") from None
            sections.append(current)
            continue
        root = ROOT.match(line)
        if root:
            if current is None:
                raise BenchError(f"a root comes before the first scale factor: {line}")
            if root[1] != kind:
                raise BenchError(f"a {root[1]} in a {kind} scan: {line}")
            current[1].append(root_hz(root, line) * current[0])
        elif current is not None and (GAVE_UP.search(line) or "error" in line.lower()):
            current[2].append(line)
    read = [section[0] for section in sections]
    if len(read) != len(scales):
        raise BenchError(f"the scan log holds {len(read)} scale factors, not the {len(scales)} that were run")
    for mine, theirs in zip(read, scales):
        if abs(mine / theirs - 1) > 1e-12:
            raise BenchError(f"the scan log holds scale factor {mine!r} where {theirs!r} was run")
    return [Run(scale, tuple(roots), tuple(warnings)) for scale, roots, warnings in sections]


# ROOT CHECKS
# At a simple root s0 of the pencil G + sC, the smallest singular value of
# G + sC near s0 is about |s - s0| |u^H C v|, with u and v its singular
# vectors. Its ratio is the Newton step to the nearest root. The matrices are
# equilibrated first, because the MNA mixes rows of siemens with rows of volts.

def equilibrated(conductance, capacitance, s):
    matrix = conductance + s * capacitance
    rows = np.max(np.abs(matrix), axis=1)
    rows[rows == 0] = 1
    matrix = matrix / rows[:, None]
    columns = np.max(np.abs(matrix), axis=0)
    columns[columns == 0] = 1
    return matrix / columns[None, :], capacitance / rows[:, None] / columns[None, :]


def newton_step(conductance, capacitance, root_hz):
    """Distance from root_hz to the pencil's nearest root, relative to |root_hz|, to first order."""
    s = 2 * math.pi * complex(root_hz)
    matrix, slope = equilibrated(conductance, capacitance, s)
    left, values, right = np.linalg.svd(matrix)
    u, v = left[:, -1], right[-1, :].conj()
    derivative = abs(u.conj() @ slope @ v)
    if derivative == 0:
        return math.inf
    return values[-1] / derivative / abs(s)


@dataclass(frozen=True)
class Pencils:
    poles: tuple            # conductance, capacitance
    zeros: tuple


def pencils(system):
    return Pencils((system.conductance, system.capacitance), eigen.bordered(system))


@dataclass(frozen=True)
class Refusal:
    reason: str             # the same words for every run refused for this reason
    detail: str             # what this run gave

    def __str__(self):
        return self.detail


def root_problem(run, analysis, matrices):
    """Why a run cannot stand on its own, or None."""
    kind = KINDS[analysis]
    if run.warnings:
        return Refusal("a warning", f"warned: {run.warnings[0]}")
    if not run.roots:
        return Refusal(f"no {kind}s", f"gave no {kind}s")
    repeated = sorted({root for root in run.roots if run.roots.count(root) > 1}, key=abs)
    if repeated:
        return Refusal(f"a repeated {kind}", f"gave the {describe(kind, repeated[0])} more than once")
    unstable = sorted((root for root in run.roots if kind == "pole" and root.real >= 0), key=abs)
    if unstable:
        return Refusal("a pole on or right of the imaginary axis",
                       f"gave the {describe(kind, unstable[0])}, on or right of the imaginary axis")
    for root in run.roots:
        if root.imag < 0:
            continue
        step = newton_step(*matrices, root)
        if not step <= ROOT_TOLERANCE:
            return Refusal(f"a {kind} off the matrices' roots",
                           f"the {describe(kind, root)} is {step:.3g} of itself from a root of the matrices")
    return None


# RESPONSE CHECK

@dataclass(frozen=True)
class Fit:
    gain_error_db: float
    phase_error_deg: float
    limit_hz: float


def fit(sweep, dc_gain, poles, zeros):
    """The response rebuilt from the roots against the equivalent's ac sweep, up to 20 dB under unity."""
    rebuilt = eigen.rebuilt(Roots(tuple(poles), tuple(zeros), ()), dc_gain, sweep.frequencies)
    validation = linear.compare(sweep, linear.Sweep(sweep.frequencies, tuple(rebuilt)))
    return Fit(validation.gain_error_db, validation.phase_error_deg, validation.limit_hz)


def fits(result):
    return result.gain_error_db <= GAIN_TOLERANCE_DB and result.phase_error_deg <= PHASE_TOLERANCE_DEG


# SCAN

@dataclass(frozen=True)
class Accepted:
    poles: Run
    zeros: Run
    fit: Fit
    pole_runs: int          # runs read before the accepted one, itself included
    zero_runs: int
    pairs: int

    @property
    def roots(self):
        return Roots(self.poles.roots, self.zeros.roots, ())


class Scan:
    """The .pz runs of one linear netlist, read a chunk at a time.

    Without `first` the runs take SCALES in order. With it they take `first`
    alone and then SCALES outward from it, nearest first, because a copy
    that differs from the base by 5 % in one element mostly converges close
    to the base's factor.
    """

    def __init__(self, folder, name, netlist_text, cell, load, analysis, matrices, first=None):
        self.folder, self.name, self.cell, self.load = folder, name, cell, load
        self.analysis, self.matrices = analysis, matrices
        self.path = folder / f"{name}_scaled.spice"
        self.path.write_text(scaled(netlist_text))
        order = list(SCALES)
        if first is not None:
            order = sorted((scale for scale in SCALES if scale != first),
                           key=lambda scale: (abs(math.log(scale / first)), scale))
        self.chunks = [tuple(order[start:start + CHUNK]) for start in range(0, len(order), CHUNK)]
        if first is not None:
            self.chunks.insert(0, (first,))
        self.read, self.good, self.refused = 0, [], {}

    def more(self):
        """Runs the next chunk and keeps the runs of it that stand on their own; False when none is left."""
        if not self.chunks:
            return False
        scales = self.chunks.pop(0)
        title = f"{self.cell} {KINDS[self.analysis]}s by .pz at {len(scales)} scale factors"
        label = f"{self.name}_{self.analysis}_{self.read:04d}"
        log = run_ngspice(self.folder, label, scan_deck(title, self.path, self.cell, self.load, self.analysis, scales),
                          log_file=True)
        for offset, run in enumerate(read_scan(log, scales, self.analysis)):
            problem = root_problem(run, self.analysis, self.matrices)
            if problem is None:
                self.good.append((self.read + offset + 1, run))
            else:
                count, example = self.refused.get(problem.reason, (0, problem))
                self.refused[problem.reason] = (count + 1, example)
        self.read += len(scales)
        return True

    def commonest(self):
        """The reason that refused the most runs, with its count and the first run it refused; the first of equals."""
        if not self.refused:
            return f"no {KINDS[self.analysis]} run was refused"
        reason, (count, example) = max(self.refused.items(), key=lambda item: item[1][0])
        return (f"{KINDS[self.analysis]} runs were refused most often for {reason} ({count} of {self.read}, "
                f"first: {example})")


def scan(folder, name, netlist_text, cell, load, system, sweep, first=None):
    """The first pole run and zero run that pass their checks together; none raises.

    `first` gives a pole and a zero scale factor to try before the list.
    """
    found = pencils(system)
    dc_gain = eigen.gain(system)
    poles_first, zeros_first = first or (None, None)
    pole_scan = Scan(folder, name, netlist_text, cell, load, "pol", found.poles, poles_first)
    zero_scan = Scan(folder, name, netlist_text, cell, load, "zer", found.zeros, zeros_first)
    tried, pairs, closest = set(), 0, None
    while True:
        for pole_index, pole_run in pole_scan.good:
            for zero_index, zero_run in zero_scan.good:
                if (pole_index, zero_index) in tried:
                    continue
                if pairs >= PAIRS:
                    raise BenchError(f"{name}: no pair of the first {PAIRS} matches the ac sweep; {closest_text(closest)}")
                tried.add((pole_index, zero_index))
                pairs += 1
                result = fit(sweep, dc_gain, pole_run.roots, zero_run.roots)
                if fits(result):
                    return Accepted(pole_run, zero_run, result, pole_index, zero_index, pairs)
                if closest is None or result.gain_error_db < closest.gain_error_db:
                    closest = result

        # a scan with a good run waits for the other, unless every pair so far has failed
        both = bool(pole_scan.good) == bool(zero_scan.good)
        moved = (both or not pole_scan.good) and pole_scan.more()
        moved = ((both or not zero_scan.good) and zero_scan.more()) or moved
        if not moved:
            break
    counts = (f"{len(pole_scan.good)} pole runs and {len(zero_scan.good)} zero runs of {pole_scan.read} "
              f"stood on their own")
    raise BenchError(f"{name}: no accepted .pz pair at any of {pole_scan.read} scale factors; {counts}; "
                     f"{pole_scan.commonest()}; {zero_scan.commonest()}; {closest_text(closest)}")


def closest_text(closest):
    if closest is None:
        return "no pair was set against the ac sweep"
    return (f"the closest pair is {closest.gain_error_db:.3g} dB and {closest.phase_error_deg:.3g} degrees off "
            f"the ac sweep")
