import cmath
import math
import tomllib

import numpy as np
import pytest

from tiles.ota import eigen, linear, poles, pz_scan
from tiles.ota.command import BenchError

from conftest import ROOT

PAPER = tomllib.loads((ROOT / "tests" / "fixtures" / "hybrid_cascode_tables.toml").read_text())["parameters"]
CELL = "dut"
TWO_PI = 2 * math.pi
FALSE_PAIR = complex(-1.8603e8, 1e8) / TWO_PI      # Hz, the search's starting guess, accepted as a root


# THE PAPER'S MODEL AS A LINEAR NETLIST

def paper_deck(folder):
    path = folder / "paper.spice"
    path.write_text(poles.behavioural_netlist(PAPER, CELL))
    deck = folder / "paper.sp"
    deck.write_text("\n".join(["* the paper's model from inp to out", f".include {path}",
                               "Vin inp 0 dc 0 ac 1", "Vinn inn 0 dc 0", "Vdd vdd 0 dc 0",
                               f"Xdut inp inn out ibias vdd 0 {CELL}", ".end", ""]))
    return deck


@pytest.fixture
def paper(tmp_path):
    system = eigen.mna(eigen.read_deck(paper_deck(tmp_path)))
    solution = eigen.solve(eigen.read_deck(paper_deck(tmp_path)))
    frequencies = tuple(np.logspace(0, math.log10(5e9), 981))
    sweep = linear.Sweep(frequencies, tuple(eigen.response(system, frequencies)))
    return system, solution, sweep


def scan_log(sections, kind="pole"):
    """A scan log as ngspice writes it, each section (scale, roots in Hz of the unscaled circuit, extra lines)."""
    lines = []
    for scale, roots, extra in sections:
        lines += ["", f"scale {scale!r}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", *extra,
                  "No. of Data Rows : 1"]
        for index, root in enumerate(roots, 1):
            value = root * TWO_PI / scale
            lines.append(f"{kind}({index}) = {value.real:.12e},{value.imag:.12e}")
    return "\n".join(lines) + "\n"


def replaced(roots, old, new):
    """The roots with the pair or real root at `old` moved to `new`."""
    changed = []
    for root in roots:
        if abs(root - old) < 1e-9 * abs(old):
            changed.append(new)
        elif abs(root - old.conjugate()) < 1e-9 * abs(old):
            changed.append(new.conjugate())
        else:
            changed.append(root)
    return tuple(changed)


def nearest(roots, magnitude):
    return min((root for root in roots if root.imag >= 0), key=lambda root: abs(abs(root) / magnitude - 1))


def judged(run, kind, system):
    """Why the run is refused, as its message, or None."""
    found = pz_scan.pencils(system)
    problem = pz_scan.root_problem(run, "pol" if kind == "pole" else "zer",
                                   found.poles if kind == "pole" else found.zeros)
    return None if problem is None else str(problem)


# ROOT TEST

def test_true_roots_stand_on_their_own(paper):
    system, solution, sweep = paper
    assert judged(pz_scan.Run(1.0, solution.roots.poles, ()), "pole", system) is None
    assert judged(pz_scan.Run(1.0, solution.roots.zeros, ()), "zero", system) is None


def test_false_starting_pair_without_a_warning_is_refused(paper):
    system, solution, _ = paper
    pair = next(root for root in solution.roots.poles if root.imag > 0)
    log = scan_log([(0.5, replaced(solution.roots.poles, pair, FALSE_PAIR), [])])
    run = pz_scan.read_scan(log, (0.5,), "pol")[0]
    assert run.warnings == ()
    assert "from a root of the matrices" in judged(run, "pole", system)


def test_a_warning_refuses_the_run(paper):
    system, solution, _ = paper
    log = scan_log([(1.0, solution.roots.poles, ["Warning: Pole-zero iteration limit reached; giving up after 240 "
                                                "trials"])])
    run = pz_scan.read_scan(log, (1.0,), "pol")[0]
    assert judged(run, "pole", system).startswith("warned")


@pytest.mark.parametrize("factor", [1 - 0.9e-6, 1 + 0.9e-6])
def test_a_root_just_inside_the_root_tolerance(paper, factor):
    system, solution, _ = paper
    p2 = nearest(solution.roots.poles, poles.magnitudes(PAPER)["p2"])
    assert judged(pz_scan.Run(1.0, replaced(solution.roots.poles, p2, p2 * factor), ()), "pole", system) is None


@pytest.mark.parametrize("factor", [1 - 1.1e-6, 1 + 1.1e-6])
def test_a_root_just_past_the_root_tolerance(paper, factor):
    system, solution, _ = paper
    z1 = nearest(solution.roots.zeros, poles.magnitudes(PAPER)["z1"])
    problem = judged(pz_scan.Run(1.0, replaced(solution.roots.zeros, z1, z1 * factor), ()), "zero", system)
    assert "from a root of the matrices" in problem


def test_newton_step_by_hand_on_one_rc():
    # G + sC = 1/R + sC has its root at -1/(RC); 1 % above it the step is 1 %
    resistance, capacitance = 1e3, 1e-9
    conductance, charge = np.array([[1 / resistance]]), np.array([[capacitance]])
    root = -1 / (TWO_PI * resistance * capacitance)
    assert pz_scan.newton_step(conductance, charge, root) < 1e-12
    assert pz_scan.newton_step(conductance, charge, root * 1.01) == pytest.approx(0.01 / 1.01, rel=1e-9)


@pytest.mark.parametrize("real", [0.0, 1e3])
def test_a_pole_on_or_right_of_the_axis_is_refused(paper, real):
    system, solution, _ = paper
    pair = next(root for root in solution.roots.poles if root.imag > 0)
    run = pz_scan.Run(1.0, replaced(solution.roots.poles, pair, complex(real, pair.imag)), ())
    assert "on or right of the imaginary axis" in judged(run, "pole", system)


def test_a_repeated_root_or_none_is_refused(paper):
    system, solution, _ = paper
    assert "more than once" in judged(pz_scan.Run(1.0, solution.roots.poles[:1] * 2, ()), "pole", system)
    assert "gave no zeros" in judged(pz_scan.Run(1.0, (), ()), "zero", system)


# DOUBLET (R20)

@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_doubled_or_halved_doublet_rebuilds_closely_and_is_refused(paper, factor):
    system, solution, sweep = paper
    p2 = nearest(solution.roots.poles, poles.magnitudes(PAPER)["p2"])
    z1 = nearest(solution.roots.zeros, poles.magnitudes(PAPER)["z1"])
    moved_poles = replaced(solution.roots.poles, p2, p2 * factor)
    moved_zeros = replaced(solution.roots.zeros, z1, z1 * factor)
    result = pz_scan.fit(sweep, solution.gain, moved_poles, moved_zeros)
    # the paper's doublet is 4 % apart, and the response moves by 0.12 dB and 0.41 degrees only
    assert result.gain_error_db < 0.13 and result.phase_error_deg < 0.5
    assert "from a root of the matrices" in judged(pz_scan.Run(1.0, moved_poles, ()), "pole", system)
    assert "from a root of the matrices" in judged(pz_scan.Run(1.0, moved_zeros, ()), "zero", system)


# RESPONSE CHECK

def test_true_roots_rebuild_the_sweep(paper):
    _, solution, sweep = paper
    result = pz_scan.fit(sweep, solution.gain, solution.roots.poles, solution.roots.zeros)
    assert result.gain_error_db < 1e-6 and result.phase_error_deg < 1e-6
    assert pz_scan.fits(result)


@pytest.mark.parametrize("decibels, degrees, passes", [
    (0.099, 0.0, True), (0.101, 0.0, False), (0.0, 0.99, True), (0.0, 1.01, False)])
def test_just_inside_and_just_past_the_response_tolerances(paper, decibels, degrees, passes):
    _, solution, sweep = paper
    gain = solution.gain * 10 ** (decibels / 20) * cmath.exp(1j * math.radians(degrees))
    result = pz_scan.fit(sweep, gain, solution.roots.poles, solution.roots.zeros)
    assert result.gain_error_db == pytest.approx(decibels, abs=1e-6)
    assert result.phase_error_deg == pytest.approx(degrees, abs=1e-6)
    assert pz_scan.fits(result) is passes


def test_a_missing_pole_fails_the_response(paper):
    _, solution, sweep = paper
    pair = nearest(solution.roots.poles, poles.magnitudes(PAPER)["p34"])
    kept = tuple(root for root in solution.roots.poles if abs(abs(root) / abs(pair) - 1) > 1e-9)
    assert not pz_scan.fits(pz_scan.fit(sweep, solution.gain, kept, solution.roots.zeros))


# SCAN LOG

def test_scan_log_multiplies_each_root_back_by_its_scale():
    log = scan_log([(0.01, (complex(-1e6, 0),), []), (2.0, (complex(-1e6, 0),), [])])
    runs = pz_scan.read_scan(log, (0.01, 2.0), "pol")
    assert [run.roots[0] for run in runs] == [pytest.approx(complex(-1e6, 0), rel=1e-11)] * 2


@pytest.mark.parametrize("log, match", [
    (scan_log([(1.0, (complex(-1e6, 0),), [])]), "holds 1 scale factors, not the 2"),
    (scan_log([(1.0, (), []), (3.0, (), [])]), "scale factor 3.0 where 2.0 was run"),
    ("pole(1) = -1.0e6,0\n" + scan_log([(1.0, (), []), (2.0, (), [])]), "before the first scale"),
    (scan_log([(1.0, (), []), (2.0, (), [])]) + "pole(1) = -1.0e6,zero\n", "unparsed"),
    (scan_log([(1.0, (complex(-1e6, 0),), []), (2.0, (), [])], kind="zero"), "a zero in a pole scan"),
    ("", "holds 0 scale factors"),
])
def test_missing_or_garbled_scan_log_fails(log, match):
    with pytest.raises(BenchError, match=match):
        pz_scan.read_scan(log, (1.0, 2.0), "pol")


def test_an_error_line_marks_its_run():
    log = scan_log([(1.0, (complex(-1e6, 0),), ["Error: pz: no convergence"]), (2.0, (complex(-1e6, 0),), [])])
    first, second = pz_scan.read_scan(log, (1.0, 2.0), "pol")
    assert first.warnings and not second.warnings


# SCALED NETLIST

def test_scaled_netlist_scales_capacitors_and_inductors_only():
    text = pz_scan.scaled(".subckt a x y\nR1 x y 1k\nC1 x 0 2p\nLddt_x d 0 1e-09\nG1 y 0 x 0 1m\n.ends a\n")
    assert "C1 x 0 {scale*2p}" in text and "Lddt_x d 0 {scale*1e-09}" in text
    assert "R1 x y 1k" in text and "G1 y 0 x 0 1m" in text


@pytest.mark.parametrize("line", ["E1 x 0 y 0 2", "C1 x 0 2p ic=0", "C1 x 0 two"])
def test_scaled_netlist_refuses_what_it_cannot_scale(line):
    with pytest.raises(BenchError):
        pz_scan.scaled(f".subckt a x y\n{line}\n.ends a\n")


def test_tied_node_goes_to_vss_inside_its_cell_only():
    text = ".subckt a vbp x\nR1 vbp x 1k\nG1 x 0 vbp 0 1m\n.ends a\n.subckt b vbp\nR2 vbp 0 1\n.ends b\n"
    tied = pz_scan.tied(text, "vbp", "a")
    assert "R1 vss x 1k" in tied and "G1 x 0 vss 0 1m" in tied and "R2 vbp 0 1" in tied
    with pytest.raises(BenchError, match="no node nbias"):
        pz_scan.tied(text, "nbias", "a")
    with pytest.raises(BenchError, match="nodes are not known"):
        pz_scan.tied(text.replace("R1 vbp x 1k", "X1 vbp x sub"), "vbp", "a")


# THE SCAN WITH NGSPICE

def test_scan_finds_the_paper_roots(tmp_path, paper):
    system, solution, sweep = paper
    text = poles.behavioural_netlist(PAPER, CELL)
    accepted = pz_scan.scan(tmp_path, "paper", text, CELL, None, system, sweep)
    for found, expected in ((accepted.poles.roots, solution.roots.poles), (accepted.zeros.roots, solution.roots.zeros)):
        assert len(found) == len(expected)
        assert sorted((root for root in found if root.imag >= 0), key=abs) == \
            pytest.approx(sorted((root for root in expected if root.imag >= 0), key=abs), rel=1e-6)
    assert accepted.poles.scale in pz_scan.SCALES and accepted.zeros.scale in pz_scan.SCALES


def test_first_good_run_is_taken_in_either_order(paper, monkeypatch, tmp_path):
    system, solution, sweep = paper
    pair = next(root for root in solution.roots.poles if root.imag > 0)
    bad = replaced(solution.roots.poles, pair, FALSE_PAIR)
    logs = {"good_first": [solution.roots.poles, bad], "bad_first": [bad, solution.roots.poles]}
    for name, order in logs.items():
        scales = pz_scan.SCALES[:2]

        def fake(folder, label, deck, log_file=False, order=order, scales=scales):
            if "vol pol" in deck:
                return scan_log(list(zip(scales, order, ([], []))))
            return scan_log(list(zip(scales, (solution.roots.zeros,) * 2, ([], []))), kind="zero")

        monkeypatch.setattr(pz_scan, "run_ngspice", fake)
        monkeypatch.setattr(pz_scan, "SCALES", scales)
        accepted = pz_scan.scan(tmp_path, name, poles.behavioural_netlist(PAPER, CELL), CELL, None, system, sweep)
        assert accepted.poles.scale == (scales[0] if name == "good_first" else scales[1])
        assert accepted.pole_runs == (1 if name == "good_first" else 2)


def test_scan_without_a_good_run_fails(paper, monkeypatch, tmp_path):
    system, solution, sweep = paper
    pair = next(root for root in solution.roots.poles if root.imag > 0)
    bad = replaced(solution.roots.poles, pair, FALSE_PAIR)
    scales = pz_scan.SCALES[:3]

    def fake(folder, label, deck, log_file=False):
        if "vol pol" in deck:
            return scan_log([(scale, bad, []) for scale in scales])
        return scan_log([(scale, solution.roots.zeros, []) for scale in scales], kind="zero")

    monkeypatch.setattr(pz_scan, "run_ngspice", fake)
    monkeypatch.setattr(pz_scan, "SCALES", scales)
    with pytest.raises(BenchError, match="0 pole runs and 3 zero runs of 3") as failed:
        pz_scan.scan(tmp_path, "bad", poles.behavioural_netlist(PAPER, CELL), CELL, None, system, sweep)
    assert "pole runs were refused most often for a pole off the matrices' roots (3 of 3, first: the pole pair" \
        in str(failed.value)
    assert "no zero run was refused" in str(failed.value)


@pytest.mark.parametrize("order", ["warning_twice", "warning_once"])
def test_failed_scan_names_the_commonest_reason_in_either_order(paper, monkeypatch, tmp_path, order):
    system, solution, sweep = paper
    pair = next(root for root in solution.roots.poles if root.imag > 0)
    warned = (solution.roots.poles, ["Warning: Pole-zero iteration limit reached; giving up after 240 trials"])
    false = (replaced(solution.roots.poles, pair, FALSE_PAIR), [])
    runs = [warned, warned, false] if order == "warning_twice" else [false, warned, false]
    scales = pz_scan.SCALES[:3]

    def fake(folder, label, deck, log_file=False):
        if "vol pol" in deck:
            return scan_log([(scale, roots, extra) for scale, (roots, extra) in zip(scales, runs)])
        return scan_log([(scale, solution.roots.zeros, []) for scale in scales], kind="zero")

    monkeypatch.setattr(pz_scan, "run_ngspice", fake)
    monkeypatch.setattr(pz_scan, "SCALES", scales)
    with pytest.raises(BenchError) as failed:
        pz_scan.scan(tmp_path, "refused", poles.behavioural_netlist(PAPER, CELL), CELL, None, system, sweep)
    expected = ("a warning (2 of 3, first: warned: Warning: Pole-zero iteration limit" if order == "warning_twice"
                else "a pole off the matrices' roots (2 of 3, first: the pole pair")
    assert f"pole runs were refused most often for {expected}" in str(failed.value)


def test_each_refusal_has_its_reason(paper):
    system, solution, _ = paper
    found = pz_scan.pencils(system)
    cases = {"a repeated pole": pz_scan.Run(1.0, solution.roots.poles[:1] * 2, ()),
             "no poles": pz_scan.Run(1.0, (), ()),
             "a warning": pz_scan.Run(1.0, solution.roots.poles, ("Warning: numerical aberrations",))}
    for reason, run in cases.items():
        assert pz_scan.root_problem(run, "pol", found.poles).reason == reason


def test_a_scan_with_a_good_run_waits_for_the_other(paper, monkeypatch, tmp_path):
    system, solution, sweep = paper
    z1 = nearest(solution.roots.zeros, poles.magnitudes(PAPER)["z1"])
    bad_zeros = replaced(solution.roots.zeros, z1, z1 * 1.5)
    scales = pz_scan.SCALES[:3]
    ran = []

    def fake(folder, label, deck, log_file=False):
        scale = float(deck.split("alterparam scale=")[1].split()[0])
        ran.append((label.split("_")[1], scale))
        if "vol pol" in deck:
            return scan_log([(scale, solution.roots.poles, [])])
        return scan_log([(scale, solution.roots.zeros if scale == scales[2] else bad_zeros, [])], kind="zero")

    monkeypatch.setattr(pz_scan, "run_ngspice", fake)
    monkeypatch.setattr(pz_scan, "SCALES", scales)
    monkeypatch.setattr(pz_scan, "CHUNK", 1)
    accepted = pz_scan.scan(tmp_path, "wait", poles.behavioural_netlist(PAPER, CELL), CELL, None, system, sweep)
    assert (accepted.pole_runs, accepted.zero_runs, accepted.pairs) == (1, 3, 1)
    assert [kind for kind, _ in ran] == ["pol", "zer", "zer", "zer"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_failed_scan_names_the_closest_pair_in_either_order(paper, monkeypatch, tmp_path, order):
    system, solution, sweep = paper
    # each zero run stands on its own but lacks one root, so no pair rebuilds the sweep
    z1 = nearest(solution.roots.zeros, poles.magnitudes(PAPER)["z1"])
    z23 = nearest(solution.roots.zeros, poles.magnitudes(PAPER)["z23"])
    short = [tuple(root for root in solution.roots.zeros if abs(abs(root) / abs(gone) - 1) > 1e-9)
             for gone in (z1, z23)]
    errors = [pz_scan.fit(sweep, solution.gain, solution.roots.poles, zeros).gain_error_db for zeros in short]
    assert errors[0] != pytest.approx(errors[1], rel=0.1)
    scales = pz_scan.SCALES[:2]

    def fake(folder, label, deck, log_file=False):
        if "vol pol" in deck:
            return scan_log([(scale, solution.roots.poles, []) for scale in scales])
        return scan_log([(scale, short[index], []) for scale, index in zip(scales, order)], kind="zero")

    monkeypatch.setattr(pz_scan, "run_ngspice", fake)
    monkeypatch.setattr(pz_scan, "SCALES", scales)
    with pytest.raises(BenchError, match=f"the closest pair is {min(errors):.3g} dB"):
        pz_scan.scan(tmp_path, "short", poles.behavioural_netlist(PAPER, CELL), CELL, None, system, sweep)


@pytest.mark.parametrize("index", [600, 3, 1199])
def test_a_copy_scans_outward_from_the_base_factor(paper, tmp_path, index):
    system, _, _ = paper
    first = pz_scan.SCALES[index]
    scan = pz_scan.Scan(tmp_path, "copy", poles.behavioural_netlist(PAPER, CELL), CELL, None, "pol",
                        pz_scan.pencils(system).poles, first)
    assert scan.chunks[0] == (first,)
    tried = [scale for chunk in scan.chunks[1:] for scale in chunk]
    assert sorted(tried + [first]) == list(pz_scan.SCALES)

    # the two neighbours come first, whichever side is above
    assert set(tried[:2]) == {pz_scan.SCALES[index - 1], pz_scan.SCALES[index + 1]}
    distances = [abs(math.log(scale / first)) for scale in tried]
    assert distances == sorted(distances)
    assert set(scan.chunks[1]) == set(sorted(pz_scan.SCALES, key=lambda scale: abs(math.log(scale / first)))[1:51])


def test_the_base_scans_in_order(paper, tmp_path):
    system, _, _ = paper
    scan = pz_scan.Scan(tmp_path, "base", poles.behavioural_netlist(PAPER, CELL), CELL, None, "pol",
                        pz_scan.pencils(system).poles)
    assert [scale for chunk in scan.chunks for scale in chunk] == list(pz_scan.SCALES)
    assert len(scan.chunks[0]) == pz_scan.CHUNK
