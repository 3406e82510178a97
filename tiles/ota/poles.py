import argparse
import cmath
import math
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy

# SI units throughout: S, ohm, F; frequencies are returned in Hz
PARAMETERS = {
    "gm1": "S",        # input pair, differential transconductance into node A
    "gm2": "S",        # NMOS cascode, source at A, drain at B
    "gm3": "S",        # PMOS load cascode, source at C, drain at B
    "gm4": "S",        # second-stage driver, gate at B
    "r_a": "ohm",
    "r_b": "ohm",
    "r_c": "ohm",
    "r_load": "ohm",   # whole output node
    "c_a": "F",        # node A to ground
    "c_b": "F",
    "c_c": "F",
    "c_load": "F",     # whole output node: load, devices and wiring
    "cm_a": "F",       # compensation, node A to the output
    "cm_c": "F",       # compensation, node C to the output
}

ESTIMATES = ("p1", "p2", "p34", "z1", "z23")

DECADE_POINTS = 200
STEP_LIMIT_DEG = 20.0     # largest phase step left between two grid points
GRID_MARGIN = 1e3         # grid runs this factor beyond the lowest and highest root
BISECTIONS = 60


def checked(params):
    """The parameters as floats; a missing, unknown or non-positive value raises ValueError."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing or unknown:
        raise ValueError(f"pole model parameters: missing {missing}, unknown {unknown}")
    values = {}
    for name in PARAMETERS:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ValueError(f"pole model parameter {name} = {params[name]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"pole model parameter {name} = {value} {PARAMETERS[name]} must be positive and finite")
        values[name] = value
    return values


# SMALL-SIGNAL MODEL
# The node equations (1) to (4) of the paper on hybrid cascode compensation,
# section 2.1, for the output-side half circuit with gm1 as the differential
# transconductance. The OCR'd copy garbles them, and we read them as follows:
# - the input term of (1) is gm1 v_in (the copy shows gm1 va), a current leaving A
# - C_A is the node capacitance of A in its own term and the A-side compensation
#   capacitor (cm_a) in its coupling term to the output, likewise C_C at node C
# - (4) couples the output to C through cm_c, where the copy repeats C_A
# - no signal current enters C
# With this reading the numerator factors as the paper's (13) does, into the
# node-C term of the first zero and the quadratic of the zero pair.

@dataclass(frozen=True)
class _Model:
    numerator: object        # callables of the parameters, polynomial coefficients in s, highest first
    denominator: object
    first_zero: object       # the node-C factor of the numerator
    zero_pair: object        # the quadratic factor of the numerator


@lru_cache(maxsize=None)
def _model():
    s = sympy.Symbol("s")
    p = {name: sympy.Symbol(name, positive=True) for name in PARAMETERS}
    v_in, v_a, v_b, v_c, v_out = sympy.symbols("v_in v_a v_b v_c v_out")

    # currents leaving each node
    equations = [
        p["gm1"] * v_in + v_a / p["r_a"] + s * p["c_a"] * v_a + p["gm2"] * v_a
        + s * p["cm_a"] * (v_a - v_out),
        v_b / p["r_b"] + s * p["c_b"] * v_b - p["gm2"] * v_a - p["gm3"] * v_c,
        v_c / p["r_c"] + s * p["c_c"] * v_c + p["gm3"] * v_c + s * p["cm_c"] * (v_c - v_out),
        p["gm4"] * v_b + v_out / p["r_load"] + s * p["c_load"] * v_out
        + s * p["cm_a"] * (v_out - v_a) + s * p["cm_c"] * (v_out - v_c),
    ]
    solution = sympy.solve(equations, [v_a, v_b, v_c, v_out], dict=True)[0]
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(solution[v_out] / v_in)))

    factors = {}
    for factor, _ in sympy.factor_list(numerator, s)[1]:
        factors.setdefault(sympy.degree(factor, s), []).append(factor)
    if set(factors) - {0} != {1, 2} or len(factors[1]) != 1 or len(factors[2]) != 1:
        raise RuntimeError(f"the numerator did not factor as the paper's (13): {sympy.factor(numerator)}")

    arguments = list(p.values())

    def coefficients(expression):
        terms = sympy.Poly(sympy.expand(expression), s).all_coeffs()
        return sympy.lambdify(arguments, terms, "math")

    return _Model(coefficients(numerator), coefficients(denominator),
                  coefficients(factors[1][0]), coefficients(factors[2][0]))


def polynomials(params):
    """Numerator and denominator coefficients of vout/vin in s (highest power first)."""
    values = checked(params)
    model = _model()
    arguments = [values[name] for name in PARAMETERS]
    return np.array(model.numerator(*arguments)), np.array(model.denominator(*arguments))


def response(params, frequency_hz):
    """vout/vin at the given frequencies (Hz), complex."""
    numerator, denominator = polynomials(params)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


# POLES AND ZEROS

def roots(params):
    """Poles and zeros of vout/vin as complex frequencies s / (2 pi) in Hz."""
    numerator, denominator = polynomials(params)
    to_hz = 1 / (2 * math.pi)
    return {"poles": np.roots(denominator) * to_hz, "zeros": np.roots(numerator) * to_hz}


def magnitudes(params):
    """The model's roots named as the five estimates, as magnitudes in Hz.

    The zeros are told apart by the factor they come from. A complex pole pair is
    p34 and the two real poles are p1 and p2; with four real poles they are taken
    in order of magnitude, the two highest forming p34. A pair's magnitude is the
    geometric mean of its two roots, which is |s| for a complex pair.
    """
    values = checked(params)
    model = _model()
    arguments = [values[name] for name in PARAMETERS]
    to_hz = 1 / (2 * math.pi)

    linear = model.first_zero(*arguments)
    quadratic = model.zero_pair(*arguments)
    z1 = abs(linear[1] / linear[0])
    z23 = math.sqrt(abs(quadratic[2] / quadratic[0]))

    found_poles = np.roots(polynomials(values)[1])
    scale = max(abs(found_poles))
    pair = found_poles[abs(found_poles.imag) > 1e-9 * scale]
    real = sorted(abs(found_poles[abs(found_poles.imag) <= 1e-9 * scale]))
    if len(pair) == 2:
        p1, p2 = real
        p34 = math.sqrt(abs(pair[0] * pair[1]))
    elif len(pair) == 0:
        p1, p2 = real[:2]
        p34 = math.sqrt(real[2] * real[3])
    else:
        raise ValueError(f"poles {found_poles * to_hz} Hz do not split into real poles and one pair")

    found = {"p1": p1, "p2": p2, "p34": p34, "z1": z1, "z23": z23}
    return {name: float(value) * to_hz for name, value in found.items()}


# ESTIMATES
# The simplified forms (22) and (33) to (36) of the paper, section 2.4, with
# Cm = cm_a + cm_c taken as two equal halves. The copy prints C_m C_L under the
# root of (34), which cannot give Table 2's 987.4 MHz. Both C_B C_L and C_B Cm
# can, because Cm equals the load there. The s^4 and s^2 coefficients of the
# model give c_b c_load, so that form is used, with the whole output-node
# capacitance.

def estimates(params):
    """p1, p2, |p34|, z1, |z23| in Hz from the paper's closed forms."""
    v = checked(params)
    cm = v["cm_a"] + v["cm_c"]
    radians = {
        "p1": 1 / (v["gm4"] * v["r_load"] * v["r_b"] * cm),
        "p2": 4 * v["gm2"] * v["gm3"] / (cm * (v["gm2"] + v["gm3"])),
        "p34": math.sqrt(v["gm4"] * (v["gm2"] + v["gm3"]) / (v["c_b"] * v["c_load"])),
        "z1": 2 * v["gm3"] / cm,
        "z23": math.sqrt(2 * v["gm2"] * v["gm4"] / (cm * v["c_b"])),
    }
    return {name: value / (2 * math.pi) for name, value in radians.items()}


def p34_with_cm(params):
    """|p34| in Hz with C_B Cm under the root, the rejected reading of (34).

    Kept only so that tests can show it fails once Cm differs from the load.
    """
    v = checked(params)
    cm = v["cm_a"] + v["cm_c"]
    return math.sqrt(v["gm4"] * (v["gm2"] + v["gm3"]) / (v["c_b"] * cm)) / (2 * math.pi)


# MARGINS
# vout/vin is taken with vin = v(inp) - v(inn), so the model's dc gain is
# positive. The ac bench closes the loop from out to inn, which is negative
# feedback: the loop gain is vout/vin itself and the critical point is a phase
# of -180 degrees (mod 360). The phase is unwrapped from its dc value of 0.

@dataclass(frozen=True)
class Margins:
    gain_db: float
    ugbw_hz: float                 # first unity crossing
    crossings_hz: tuple            # every unity crossing, rising and falling
    phase_margins_deg: tuple       # 180 + phase at each crossing
    pm_deg: float                  # smallest of them
    crossing_count: int
    gm_db: float                   # smallest over the -180 degree crossings above ugbw; inf with none
    phase_crossings_hz: tuple


def margins(params):
    """Gain, unity crossings, phase and gain margins of the model's vout/vin."""
    return margins_of(*polynomials(params))


def margins_of(numerator, denominator):
    """Margins of the loop gain numerator(s) / denominator(s), coefficients highest first."""
    numerator = np.trim_zeros(np.asarray(numerator, dtype=float), "f")
    denominator = np.trim_zeros(np.asarray(denominator, dtype=float), "f")
    if len(numerator) == 0 or len(denominator) == 0 or not (
            np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator))):
        raise ValueError("loop gain polynomials are empty or not finite")
    if denominator[-1] == 0 or numerator[-1] == 0:
        raise ValueError("loop gain has a pole or a zero at dc")

    def gain(frequency):
        s = 2j * math.pi * frequency
        value = np.polyval(numerator, s) / np.polyval(denominator, s)
        if not (np.isfinite(value) and value != 0):
            raise ValueError(f"loop gain is {value} at {frequency:.6g} Hz; a root lies on the imaginary axis")
        return value

    dc = numerator[-1] / denominator[-1]
    if dc < 0:
        raise ValueError("loop gain is negative at dc; the inputs are swapped")
    gain_db = 20 * math.log10(dc)

    # grid
    corners = np.abs(np.concatenate([np.roots(numerator), np.roots(denominator)])) / (2 * math.pi)
    corners = corners[corners > 0]
    if len(corners) == 0:
        raise ValueError("loop gain has no poles or zeros, so it never crosses unity")
    low = math.log10(corners.min() / GRID_MARGIN)
    high = math.log10(corners.max() * GRID_MARGIN)
    frequencies, values = _refined(np.logspace(low, high, round((high - low) * DECADE_POINTS) + 1), gain)

    # the wrapped angle of each step is exact while the steps stay under STEP_LIMIT_DEG
    steps = np.degrees(np.angle(values[1:] / values[:-1]))
    phase = np.degrees(np.angle(values[0])) + np.concatenate([[0.0], np.cumsum(steps)])

    def phase_at(frequency, index):
        return phase[index] + math.degrees(cmath.phase(gain(frequency) / values[index]))

    # unity crossings
    level = np.log(np.abs(values))
    crossings = []
    for index in np.nonzero(np.signbit(level[:-1]) != np.signbit(level[1:]))[0]:
        frequency = _bisect(lambda f: math.log(abs(gain(f))), frequencies[index], frequencies[index + 1])
        crossings.append((frequency, 180 + phase_at(frequency, index)))
    if level[-1] >= 0:
        raise ValueError(f"loop gain is still above unity at {frequencies[-1]:.3g} Hz, the top of the grid")
    if not crossings:
        raise ValueError(f"loop gain never crosses unity (dc gain {gain_db:.1f} dB)")
    ugbw = crossings[0][0]

    # -180 degree crossings above ugbw
    turns = np.floor((phase + 180) / 360)
    phase_crossings = []
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        if frequencies[index + 1] <= ugbw:
            continue
        target = 360 * max(turns[index], turns[index + 1]) - 180
        frequency = _bisect(lambda f: phase_at(f, index) - target, frequencies[index], frequencies[index + 1])
        if frequency > ugbw:
            phase_crossings.append(frequency)
    gain_margins = [-20 * math.log10(abs(gain(f))) for f in phase_crossings]

    phase_margins = tuple(float(margin) for _, margin in crossings)
    return Margins(
        gain_db=float(gain_db),
        ugbw_hz=float(ugbw),
        crossings_hz=tuple(float(frequency) for frequency, _ in crossings),
        phase_margins_deg=phase_margins,
        pm_deg=min(phase_margins),
        crossing_count=len(crossings),
        gm_db=float(min(gain_margins, default=math.inf)),
        phase_crossings_hz=tuple(float(frequency) for frequency in phase_crossings),
    )


def _refined(frequencies, gain):
    """The grid with each step of more than STEP_LIMIT_DEG split at its geometric middle.

    A lightly damped pair can turn the phase by nearly 180 degrees between two
    points of the fixed grid, and the unwrapping would then take the wrong branch.
    """
    values = [gain(f) for f in frequencies]
    done_f, done_v = [frequencies[0]], [values[0]]
    stack = list(zip(frequencies[:0:-1], values[:0:-1]))
    while stack:
        frequency, value = stack[-1]
        step = abs(math.degrees(cmath.phase(value / done_v[-1])))
        if step > STEP_LIMIT_DEG:
            if frequency / done_f[-1] - 1 < 1e-12:
                raise ValueError(f"phase turns {step:.0f} degrees at {frequency:.6g} Hz; a root lies on the imaginary axis")
            middle = math.sqrt(frequency * done_f[-1])
            stack.append((middle, gain(middle)))
            continue
        stack.pop()
        done_f.append(frequency)
        done_v.append(value)
    return np.array(done_f), np.array(done_v)


def _bisect(function, low, high):
    """A root of function between low and high (Hz), bisected in log frequency."""
    below = function(low) < 0
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if (function(middle) < 0) == below:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# BEHAVIOURAL NETLIST

def behavioural_netlist(params, name):
    """ngspice subcircuit of the same small-signal model, built of G, R and C elements."""
    v = checked(params)
    if not name or not name.replace("_", "").isalnum():
        raise ValueError(f"subcircuit name {name!r} must be letters, digits and underscores")

    def value(key):
        return f"{v[key]:.9g}"

    return "\n".join([
        f".subckt {name} inp inn out ibias vdd vss",
        "* Small-signal test vehicle of the pole model, never a signed-off block.",
        "* It is linear about vss: the output rests at the dc gain times v(inp) - v(inn),",
        "* so the bench must set the output level through its own dc feedback.",
        "",
        "* input pair and cascodes, drawn as the devices' channel currents",
        f"G1 na vss inp inn {value('gm1')}",
        f"G2 nb na vss na {value('gm2')}",
        f"G3 nc nb nc vss {value('gm3')}",
        f"G4 out vss nb vss {value('gm4')}",
        "",
        "* node resistances and capacitances",
        f"Ra na vss {value('r_a')}",
        f"Rb nb vss {value('r_b')}",
        f"Rc nc vss {value('r_c')}",
        f"Rload out vss {value('r_load')}",
        f"Ca na vss {value('c_a')}",
        f"Cb nb vss {value('c_b')}",
        f"Cc nc vss {value('c_c')}",
        f"Cload out vss {value('c_load')}",
        "",
        "* compensation",
        f"Cma na out {value('cm_a')}",
        f"Cmc nc out {value('cm_c')}",
        "",
        "* a dc path for the bench's reference current (0.6 V at 20 uA); vdd is unused",
        "Rbias ibias vss 30k",
        f".ends {name}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the behavioural netlist of one pole-model case.")
    parser.add_argument("--cases", type=Path, required=True, help="TOML file with a [case.NAME] table of parameters")
    parser.add_argument("--case", required=True)
    parser.add_argument("--name", required=True, help="subcircuit name")
    arguments = parser.parse_args(argv)

    cases = tomllib.loads(arguments.cases.read_text())["case"]
    params = cases[arguments.case]
    command = f"python -m tiles.ota.poles --cases {arguments.cases.as_posix()} --case {arguments.case} --name {arguments.name}"
    sys.stdout.write(f"* Generated by {command}\n" + behavioural_netlist(params, arguments.name))


if __name__ == "__main__":
    main()
