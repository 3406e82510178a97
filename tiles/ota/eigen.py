import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiles.ota.command import BenchError
from tiles.ota.linear import print_roots
from tiles.ota.operating import Roots

GROUND = ("0", "gnd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")
INCLUDE_DEPTH = 8          # a file or cell that takes itself in fails here
SUBCIRCUIT_DEPTH = 8


# READER
# Exactly the lines that tiles.ota.linear writes and the decks that drive its
# subcircuit are understood. Any other element or dot card raises, because a
# skipped element would change the roots without a word. A .control block
# holds commands and no elements, and it is passed over.

@dataclass(frozen=True)
class Element:
    name: str
    kind: str           # r, c, l, g or v
    nodes: tuple
    value: complex      # ohm, F, H or S, and a V source's ac phasor


@dataclass(frozen=True)
class Circuit:
    elements: tuple

    def nodes(self):
        seen = {}
        for element in self.elements:
            for node in element.nodes:
                if node not in GROUND:
                    seen.setdefault(node, None)
        return tuple(seen)


def number(word, where):
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise BenchError(f"{where}: {word!r} is not a value")
    value = float(match[1]) * SCALE.get(match[2], 1.0)
    if not math.isfinite(value):
        raise BenchError(f"{where}: {word!r} is not finite")
    return value


def logical_lines(text, source, first=1):
    """(where, line) with continuations joined, blank lines and comments dropped; `first` numbers the first line."""
    lines = []
    for index, raw in enumerate(text.splitlines(), first):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{source}:{index}: continuation without a line before it")
            where, before = lines[-1]
            lines[-1] = (where, f"{before} {line[1:].strip()}")
            continue
        lines.append((f"{source}:{index}", line))
    return lines


@dataclass
class Deck:
    top: list
    subcircuits: dict       # name: (ports, element lines)


def read_lines(lines, folder, deck, depth):
    """Sorts the lines into deck; returns False once .end is read."""
    definition = None
    control = False
    for where, line in lines:
        words = line.lower().split()
        card = words[0]
        if control:
            control = card != ".endc"
            continue
        if card == ".control":
            control = True
        elif card in (".include", ".inc"):
            if len(words) != 2:
                raise BenchError(f"{where}: {line!r} names no single file")
            if definition is not None:
                raise BenchError(f"{where}: .include inside a subcircuit")
            path = folder / line.split()[1].strip("\"'")
            if depth >= INCLUDE_DEPTH:
                raise BenchError(f"{where}: includes nest deeper than {INCLUDE_DEPTH}")
            try:
                text = path.read_text()
            except OSError:
                raise BenchError(f"{where}: cannot read {path}") from None
            if not read_lines(logical_lines(text, path.name), path.parent, deck, depth + 1):
                return False
        elif card == ".subckt":
            if definition is not None:
                raise BenchError(f"{where}: .subckt inside {definition}")
            if len(words) < 3 or any("=" in word or word == "params:" for word in words):
                raise BenchError(f"{where}: {line!r} is not a subcircuit with ports and no parameters")
            definition = words[1]
            if definition in deck.subcircuits:
                raise BenchError(f"{where}: subcircuit {definition} is defined twice")
            deck.subcircuits[definition] = (tuple(words[2:]), [])
        elif card == ".ends":
            if definition is None or words[1:] not in ([], [definition]):
                raise BenchError(f"{where}: {line!r} closes no open subcircuit")
            definition = None
        elif card == ".end":
            if definition is not None:
                raise BenchError(f"{where}: .end inside {definition}")
            return False
        elif card.startswith("."):
            raise BenchError(f"{where}: {words[0]} is not understood")
        elif definition is None:
            deck.top.append((where, words))
        else:
            deck.subcircuits[definition][1].append((where, words))
    if control:
        raise BenchError("a .control block has no .endc")
    if definition is not None:
        raise BenchError(f"subcircuit {definition} has no .ends")
    return True


def element(where, words):
    name, kind = words[0], words[0][0]
    if kind in "rcl":
        if len(words) != 4:
            raise BenchError(f"{where}: {name} must have two nodes and a value")
        value = number(words[3], where)
        if kind in "rl" and value == 0:
            raise BenchError(f"{where}: {name} is zero")
        return Element(name, kind, tuple(words[1:3]), value)
    if kind == "g":
        if len(words) != 6:
            raise BenchError(f"{where}: {name} must have four nodes and a value")
        return Element(name, kind, tuple(words[1:5]), number(words[5], where))
    if kind == "v":
        return Element(name, kind, tuple(words[1:3]), source_phasor(where, words))
    raise BenchError(f"{where}: {name} is of a kind that is not understood")


def source_phasor(where, words):
    """The ac phasor of a V source; its dc value is read and dropped."""
    rest = words[3:]
    if rest[:1] == ["dc"]:
        rest = rest[1:]
        if not rest:
            raise BenchError(f"{where}: {words[0]} has dc and no value")
    if rest and rest[0] != "ac":
        number(rest[0], where)
        rest = rest[1:]
    phasor = 0
    if rest[:1] == ["ac"]:
        if len(rest) not in (2, 3):
            raise BenchError(f"{where}: {words[0]} must give ac a magnitude and at most a phase")
        magnitude = number(rest[1], where)
        phase = number(rest[2], where) if len(rest) == 3 else 0.0
        phasor = cmath.rect(magnitude, math.radians(phase))
        rest = []
    if rest:
        raise BenchError(f"{where}: {' '.join(words)!r} is not a source that is understood")
    return phasor


def flattened(deck, lines, prefix, mapping, depth):
    elements = []
    for where, words in lines:
        if words[0][0] != "x":
            found = element(where, words)
            nodes = tuple(mapping.get(node, node if node in GROUND else prefix + node) for node in found.nodes)
            elements.append(Element(prefix + found.name, found.kind, nodes, found.value))
            continue
        if len(words) < 3 or any("=" in word or word == "params:" for word in words):
            raise BenchError(f"{where}: {' '.join(words)!r} is not an instance with nodes and no parameters")
        cell = words[-1]
        if cell not in deck.subcircuits:
            raise BenchError(f"{where}: subcircuit {cell} is not defined")
        if depth >= SUBCIRCUIT_DEPTH:
            raise BenchError(f"{where}: subcircuits nest deeper than {SUBCIRCUIT_DEPTH}")
        ports, body = deck.subcircuits[cell]
        nodes = words[1:-1]
        if len(nodes) != len(ports):
            raise BenchError(f"{where}: {words[0]} gives {len(nodes)} nodes to the {len(ports)} ports of {cell}")
        inner = {port: mapping.get(node, node if node in GROUND else prefix + node)
                 for port, node in zip(ports, nodes)}
        elements += flattened(deck, body, f"{prefix}{words[0]}.", inner, depth + 1)
    return elements


def parse_deck(text, folder=Path("."), source="deck"):
    """The flat circuit of a deck; its first line is the title."""
    lines = logical_lines("\n".join(text.splitlines()[1:]), source, first=2)
    deck = Deck([], {})
    read_lines(lines, Path(folder), deck, 0)
    elements = flattened(deck, deck.top, "", {}, 0)
    names = [item.name for item in elements]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"element {repeated[0]} is defined more than once")
    if not elements:
        raise BenchError(f"{source} holds no element")
    return Circuit(tuple(elements))


def read_deck(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise BenchError(f"cannot read {path}") from None
    return parse_deck(text, path.parent, path.name)


# MODIFIED NODAL ANALYSIS
# Unknowns are the node voltages, then one branch current for every V source
# and inductor. Rows are the currents leaving each node, then the branch
# equations. The circuit is (G + sC) x = b, b driving the input source.

@dataclass(frozen=True)
class Mna:
    conductance: np.ndarray
    capacitance: np.ndarray
    excitation: np.ndarray      # 1 V of the input source
    unknowns: tuple
    output: int


def mna(circuit, output="out"):
    nodes = circuit.nodes()
    if output not in nodes:
        raise BenchError(f"the circuit has no node {output}")
    sources = [item for item in circuit.elements if item.kind == "v" and item.value != 0]
    if len(sources) != 1:
        raise BenchError(f"the circuit must have one ac source, not {len(sources)}")
    branches = [f"i({item.name})" for item in circuit.elements if item.kind in "vl"]
    unknowns = (*nodes, *branches)
    row = {name: index for index, name in enumerate(unknowns)}
    size = len(unknowns)
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    excitation = np.zeros(size)

    def stamp(matrix, first, second, value):
        if first not in GROUND and second not in GROUND:
            matrix[row[first], row[second]] += value

    def across(matrix, first, second, value):
        stamp(matrix, first, first, value)
        stamp(matrix, second, second, value)
        stamp(matrix, first, second, -value)
        stamp(matrix, second, first, -value)

    def branch(item):
        positive, negative = item.nodes
        for node, sign in ((positive, 1), (negative, -1)):
            if node not in GROUND:
                conductance[row[node], row[f"i({item.name})"]] += sign
                conductance[row[f"i({item.name})"], row[node]] += sign

    for item in circuit.elements:
        if item.kind == "r":
            across(conductance, *item.nodes, 1 / item.value)
        elif item.kind == "c":
            across(capacitance, *item.nodes, item.value)
        elif item.kind == "g":
            into, out_of, positive, negative = item.nodes
            stamp(conductance, into, positive, item.value)
            stamp(conductance, into, negative, -item.value)
            stamp(conductance, out_of, positive, -item.value)
            stamp(conductance, out_of, negative, item.value)
        elif item.kind == "l":
            branch(item)
            capacitance[row[f"i({item.name})"], row[f"i({item.name})"]] -= item.value
        else:
            branch(item)
    excitation[row[f"i({sources[0].name})"]] = 1
    return Mna(conductance, capacitance, excitation, unknowns, row[output])


def response(system, frequencies):
    """v(out) for 1 V of the input source, solved directly at each frequency (Hz)."""
    values = []
    for frequency in frequencies:
        matrix = system.conductance + 2j * math.pi * frequency * system.capacitance
        try:
            values.append(np.linalg.solve(matrix, system.excitation)[system.output])
        except np.linalg.LinAlgError:
            raise BenchError(f"the circuit is singular at {frequency:.5g} Hz") from None
    return np.array(values)


# ROOTS
# The poles are the s where G + sC is singular. With G regular, these are
# s = -1/mu for the eigenvalues mu of G^-1 C, and an infinite root is mu = 0.
#
# For the zeros the input source's value becomes one more unknown u, so its
# branch row reads v(p) - v(n) = u, and one more row forces v(out) = 0:
#
#     [ G + sC   -b ] [x]   [0]
#     [ e_out^T   0 ] [u] = [0]
#
# The determinant of this bordered matrix is det(G + sC) v(out)/u, so it is
# singular exactly at the zeros of v(out)/u. Its G part is regular while the dc
# gain is not zero.
#
# An infinite root comes out of QR as a mu of the order of eps ||G^-1 C||,
# taken as the 2-norm. On the sky130 and SG13G2 equivalents at tt these stay
# under 3e-16 of the norm, and the finite roots lie above 6e-7 of it. A mu
# under INFINITE_BELOW times the norm is dropped, one over FINITE_ABOVE is
# kept, and one in between refuses the solve. A Jordan block at infinity can
# scatter its roots out to sqrt(eps), 1.5e-8 of the norm, where they would be
# kept as finite, so the response check has to catch them.

INFINITE_BELOW = 1e-12
FINITE_ABOVE = 1e-9


def finite(eigenvalues, norm, what):
    """The finite eigenvalues, by the rule above; one near the threshold raises."""
    kept = []
    for value in eigenvalues:
        ratio = abs(value) / norm
        if ratio > FINITE_ABOVE:
            kept.append(value)
        elif ratio >= INFINITE_BELOW:
            raise BenchError(f"the {what} cannot be told finite or infinite: |mu| is {ratio:.3g} of ||G^-1 C||, "
                             f"between {INFINITE_BELOW:g} and {FINITE_ABOVE:g}")
    return kept


def pencil_roots(conductance, capacitance, what):
    """The finite s (Hz) where conductance + s capacitance is singular, sorted by magnitude."""
    try:
        product = np.linalg.solve(conductance, capacitance)
    except np.linalg.LinAlgError:
        raise BenchError(f"the matrix of the {what} is singular at dc") from None
    if not np.all(np.isfinite(product)):
        raise BenchError(f"the matrix of the {what} is singular at dc")
    norm = np.linalg.norm(product, 2)
    if norm == 0:
        return ()
    found = finite(np.linalg.eigvals(product), norm, what)

    # LAPACK gives a real eigenvalue no imaginary part and a pair exact conjugates
    def order(value):
        return value.real, abs(value.imag)

    upper = sorted((value for value in found if value.imag > 0), key=order)
    lower = sorted((value.conjugate() for value in found if value.imag < 0), key=order)
    if upper != lower:
        raise BenchError(f"the {what} do not come in conjugate pairs")
    roots = [complex(-1 / value.real / (2 * math.pi), 0) for value in found if value.imag == 0]
    for value in upper:
        root = -1 / complex(value) / (2 * math.pi)
        roots += [root, root.conjugate()]
    return tuple(sorted(roots, key=lambda root: (abs(root), -root.imag)))


def bordered(system):
    size = len(system.unknowns)
    conductance, capacitance = np.zeros((size + 1, size + 1)), np.zeros((size + 1, size + 1))
    conductance[:size, :size] = system.conductance
    capacitance[:size, :size] = system.capacitance
    conductance[:size, size] = -system.excitation
    conductance[size, system.output] = 1
    return conductance, capacitance


# RESPONSE CHECK
# Every solve rebuilds v(out) from its roots and dc gain and sets it beside a
# direct solve of the MNA. The OTA equivalents agree to 1e-10, and 1e-6 is
# still far inside the 0.01 dB (1.2e-3) that the roots are held to against
# ngspice's ac sweep. A root off by a fraction d moves the response by about d
# above it, so the check also bounds each root's error near 1e-6.

CHECK_TOLERANCE = 1e-6      # relative, complex
CHECK_DECADE_POINTS = 4
CHECK_MARGIN = 10           # the check runs this factor beyond the lowest and highest root


def gain(system):
    """v(out) at dc for 1 V of the input source."""
    return float(response(system, [0.0])[0].real)


def rebuilt(found, dc_gain, frequencies):
    """dc_gain times the product of (1 - s/zero) over the product of (1 - s/pole), at each frequency (Hz)."""
    s = 1j * np.asarray(frequencies, dtype=float)
    value = np.full(s.shape, complex(dc_gain))
    for zero in found.zeros:
        value *= 1 - s / zero
    for pole in found.poles:
        value /= 1 - s / pole
    return value


def check_frequencies(found):
    magnitudes = [abs(root) for root in (*found.poles, *found.zeros)]
    low = math.log10(min(magnitudes) / CHECK_MARGIN)
    high = math.log10(max(magnitudes) * CHECK_MARGIN)
    return np.logspace(low, high, max(2, math.ceil((high - low) * CHECK_DECADE_POINTS) + 1))


@dataclass(frozen=True)
class Check:
    error: float        # largest |rebuilt / direct - 1|
    at_hz: float


def worst(frequencies, rebuilt_values, direct):
    errors = np.abs(np.asarray(rebuilt_values) / np.asarray(direct) - 1)
    index = int(np.argmax(errors))
    return Check(float(errors[index]), float(frequencies[index]))


def check(system, found, dc_gain):
    """The rebuilt response against the direct solve; raises past CHECK_TOLERANCE."""
    frequencies = check_frequencies(found)
    direct = response(system, frequencies)
    if not np.all(np.isfinite(direct)) or np.any(direct == 0):
        raise BenchError("the direct solve gives no output at some check frequency")
    result = worst(frequencies, rebuilt(found, dc_gain, frequencies), direct)
    if not result.error <= CHECK_TOLERANCE:
        raise BenchError(f"the response rebuilt from the roots is {result.error:.3g} off the direct solve at "
                         f"{result.at_hz:.5g} Hz, over {CHECK_TOLERANCE:g}")
    return result


@dataclass(frozen=True)
class Solution:
    roots: Roots
    gain: float         # v(out) at dc for 1 V of the input source
    check: Check


def solve(circuit, output="out"):
    system = mna(circuit, output)
    found = Roots(pencil_roots(system.conductance, system.capacitance, "poles"),
                  pencil_roots(*bordered(system), "zeros"), ())
    if not found.poles:
        raise BenchError("the circuit has no finite pole")
    dc_gain = gain(system)
    if not (math.isfinite(dc_gain) and dc_gain != 0):
        raise BenchError(f"the dc gain is {dc_gain}")
    return Solution(found, dc_gain, check(system, found, dc_gain))


def roots(circuit, output="out"):
    """Poles and zeros of v(out) over the input source, in Hz, checked against the direct solve."""
    return solve(circuit, output).roots


def main(argv=None):
    parser = argparse.ArgumentParser(description="Poles and zeros of a linear deck from the input source to a node, "
                                                 "by a generalized eigenvalue solve of its MNA matrices")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--output", default="out")
    args = parser.parse_args(argv)
    try:
        solution = solve(read_deck(args.deck), args.output.lower())
    except BenchError as error:
        print(f"eigen: {error}", file=sys.stderr)
        return 1
    print(f"dc_gain = {solution.gain:.6g}")
    print(f"check_error = {solution.check.error:.3g}")
    print_roots(solution.roots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
