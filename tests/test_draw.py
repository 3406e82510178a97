import re
import shutil
import stat

import pytest

from tiles import draw, specimens, tech as technology
from tiles.primitives import cascode, mim_array
from tiles.primitives.mos import max_finger_width
from tiles.tech import RuleError

from conftest import CASES, KITS

CELLS = ["draw_a_sky130", "draw_b_sky130", "draw_c_sky130"]
NAME = "draw_test_sky130"


# SEEDING

@pytest.mark.parametrize("family", draw.FAMILIES)
@pytest.mark.parametrize("kit", KITS)
def test_fixed_seed_repeats(family, kit):
    first = draw.draw(family, kit, 2512, 8)
    assert draw.draw(family, kit, 2512, 8) == first
    assert draw.draw(family, kit, 2512, 3) == first[:3]


@pytest.mark.parametrize("family", draw.FAMILIES)
@pytest.mark.parametrize("kit", KITS)
def test_other_seed_differs(family, kit):
    def sizes(drawn):
        return [{key: value for key, value in spec.items() if key != "name"} for spec in drawn]
    assert sizes(draw.draw(family, kit, 2512, 8)) != sizes(draw.draw(family, kit, 2513, 8))


@pytest.mark.parametrize("family", draw.FAMILIES)
def test_names_unique_and_legal(family):
    for kit in KITS:
        tech = technology.load(kit)
        drawn = draw.draw(family, kit, 7, 40)
        names = [specimens.cell_name(tech, spec) for spec in drawn]
        assert len(set(names)) == len(names)
        for index, name in enumerate(names):
            assert re.fullmatch(rf"draw_{family}_s7_{index:03d}_[a-z]+_{tech.SUFFIX}", name)


def test_primitives_in_equal_shares():
    drawn = draw.draw("group", "sky130", 3, 8)
    assert [specimens.primitive(spec) for spec in drawn].count("cascode") == 2
    assert sorted(specimens.primitive(spec) for spec in drawn) == sorted(draw.FAMILIES["group"] * 2)
    rows = [spec for spec in draw.draw("mos", "sky130", 3, 8) if "pattern" in spec]
    assert len(rows) == 4


# RANGES

def in_size_range(tech, value, least, most):
    return value == 0 or (least <= value <= most and value % tech.GRID.nm == 0)


def in_current_range(value, most):
    if isinstance(value, dict):
        return all(in_current_range(each, most) for each in value.values())
    return value is None or 0 <= value <= most


@pytest.mark.parametrize("kit", KITS)
def test_mos_family_ranges(kit):
    tech = technology.load(kit)
    width, length = tech.RULES["gate_width"].nm, tech.RULES["gate_length"].nm
    for spec in draw.draw("mos", kit, 1, 300):
        assert spec["kind"] in ("nmos", "pmos") and spec["tie"] in ("row", "ring")
        assert in_size_range(tech, spec["width"], width, 20000)
        assert in_size_range(tech, spec["length"], length, 3000)
        assert 0 <= spec["dummies"] <= 2
        if "pattern" in spec:
            pattern = spec["pattern"]
            mirror = pattern not in draw.PATTERNS and re.fullmatch(r"(A+)BB(A+)", pattern)
            assert pattern in draw.PATTERNS or (mirror and mirror[1] == mirror[2] and len(mirror[1]) <= 8)
            assert in_current_range(spec["current"], 1.2)
            if mirror:
                assert spec["current"]["A"] <= 1.2
        else:
            assert 1 <= spec["fingers"] <= 20
            assert spec["gate_side"] in ("top", "bottom")
            assert in_current_range(spec["current"], 1.2)


@pytest.mark.parametrize("kit", KITS)
def test_group_family_ranges(kit):
    tech = technology.load(kit)
    width, length = tech.RULES["gate_width"].nm, tech.RULES["gate_length"].nm
    widest = max_finger_width(tech)
    rules = mim_array.Rules(tech)
    for spec in draw.draw("group", kit, 1, 300):
        kind = specimens.primitive(spec)
        if kind == "mim_array":
            assert 1 <= spec["rows"] <= 5 and 1 <= spec["columns"] <= 6 and spec["ring"] in (0, 1)
            mim_array.centroid_map(spec["rows"], spec["columns"], spec["counts"])
            assert spec["side"] in (0, -1) or rules.least_side() <= spec["side"] <= 20000
            assert spec["spacing"] == 0 or rules.least_spacing() < spec["spacing"] <= rules.least_spacing() + 3000
            continue
        assert in_size_range(tech, spec["length"], length, 3000)
        if kind == "mirror":
            assert spec["width"] % (2 * tech.GRID.nm) == 0
            assert in_size_range(tech, spec["width"] // 2, width, widest)
            assert 1 <= spec["ratio"] <= 20 and spec["dummies"] in (1, 2) and spec["tie"] == "ring"
            assert in_current_range(spec["current"], 1.0 / spec["ratio"])
        elif kind == "diff_pair":
            assert in_size_range(tech, spec["width"], width, widest)
            assert spec["fingers"] in (2, 4, 6, 8) and spec["rows"] in (2, 4) and spec["dummies"] in (1, 2)
            assert spec["tie"] == "ring" and in_current_range(spec["current"], 1.0)
        else:
            assert spec["form"] in cascode.FORMS
            assert in_size_range(tech, spec["width"], width, widest)
            assert in_current_range(spec["current"], 0.5) and in_current_range(spec["upper_current"], 0.5)
            if spec["form"] == "two_row":
                lower = (spec["width"] or width, spec["length"] or length)
                assert (spec["upper_width"] or width, spec["upper_length"] or length) != lower
                assert spec["tie"] == "ring"
            else:
                assert spec["upper_width"] is None and spec["upper_length"] is None


# EVERY SPEC DRAWS OR IS REFUSED

@pytest.mark.parametrize("family", draw.FAMILIES)
@pytest.mark.parametrize("kit", KITS)
def test_drawn_specs_build_or_are_refused(family, kit, tmp_path):
    tech = technology.load(kit)
    outcomes = draw.build(tech, draw.draw(family, kit, 1225, 8), tmp_path)
    crashes = [(outcome["cell"], outcome["message"]) for outcome in outcomes if outcome["state"] == "crash"]
    assert not crashes
    for outcome in draw.built(outcomes):
        assert (tmp_path / "gds" / f"{outcome['cell']}.gds").is_file()
        assert (tmp_path / "spice" / f"{outcome['cell']}.spice").is_file()


def test_refusal_is_not_a_failure_and_a_crash_is(tmp_path, monkeypatch):
    tech = technology.load("sky130")
    drawn = draw.draw("mos", "sky130", 1, 2)

    def refuse(tech, spec):
        raise RuleError("finger too wide")
    monkeypatch.setattr(specimens, "layout", refuse)
    refused = draw.build(tech, drawn, tmp_path)
    assert [outcome["state"] for outcome in refused] == ["refused", "refused"]
    assert draw.kit_summary(refused, [], 0)["failed"] == 0

    def crash(tech, spec):
        raise KeyError("width")
    monkeypatch.setattr(specimens, "layout", crash)
    crashed = draw.build(tech, drawn, tmp_path)
    summary = draw.kit_summary(crashed, [], 0)
    assert summary["failed"] == 2 and summary["refused"] == 0
    assert summary["failures"][0]["failed"] == {"crash": ["KeyError: 'width'"]}


# REQUEST

@pytest.mark.parametrize("arguments, message", [
    (["--family", "mim", "--seed", "1", "--count", "2"], "unknown family 'mim'"),
    (["--family", "mos", "--seed", "1", "--count", "-1"], "count -1 is under 1"),
    (["--family", "mos", "--seed", "1", "--count", "0"], "count 0 is under 1"),
    (["--family", "mos", "--seed", "1", "--count", "2.5"], "count '2.5' is not a whole number"),
    (["--family", "mos", "--seed", "1", "--count", ""], "count '' is not a whole number"),
    (["--family", "mos", "--seed", "-1", "--count", "2"], "seed -1 is negative"),
    (["--family", "mos", "--seed", "1", "--count", "2", "--kit", "nokit"], "unknown kit 'nokit'"),
])
def test_bad_request_fails(arguments, message, capsys):
    assert draw.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_least_count_draws():
    assert len(draw.draw("group", "sky130", 0, 1)) == 1


def test_missing_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert draw.main(["--family", "mos", "--seed", "1", "--count", "2"]) == 1
    assert "signoff is not on PATH" in capsys.readouterr().err


# SIGNOFF RUN AND ITS REPORT

def fake_signoff(folder, script):
    path = folder / "bin" / "signoff"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path.parent


def test_signoff_without_report_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, "echo SIGNOFF PARTIAL; exit 0")))
    config = tmp_path / "build" / "draw" / f"{NAME}.toml"
    config.parent.mkdir(parents=True)
    config.write_text("")
    stale = tmp_path / "build" / "signoff" / NAME / "report.json"
    stale.parent.mkdir(parents=True)
    shutil.copy(CASES / "draw_report.json", stale)
    report, line = draw.run_signoff(config, NAME, root=tmp_path)
    assert line == "SIGNOFF PARTIAL"
    with pytest.raises(draw.DrawError, match="no report"):
        draw.verdicts(report, NAME, CELLS)


def test_signoff_error_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, "echo SIGNOFF ERROR; exit 2")))
    config = tmp_path / f"{NAME}.toml"
    config.write_text("")
    with pytest.raises(draw.DrawError, match="exited with 2: SIGNOFF ERROR"):
        draw.run_signoff(config, NAME, root=tmp_path)


def test_report_read():
    found = draw.verdicts(CASES / "draw_report.json", NAME, CELLS)
    assert found["draw_a_sky130"] == {"drc": ("pass", ["no violation"]),
                                      "lvs": ("pass", ["1 devices and 4 ports match"])}
    assert found["draw_b_sky130"] == {"drc": ("pass", ["no violation"]),
                                      "lvs": ("fail", ["the ports da and ga are shorted"])}
    drc, texts = found["draw_c_sky130"]["drc"]
    assert drc == "fail" and [text.split(":")[0] for text in texts] == ["met2.2", "via2.4_a"]
    assert found["draw_c_sky130"]["lvs"][0] == "pass"


@pytest.mark.parametrize("case", ["draw_report_mixed_pass_fail.json", "draw_report_mixed_fail_pass.json"])
def test_one_failing_rule_fails_the_cell(case):
    status, texts = draw.verdicts(CASES / case, NAME, CELLS)["draw_a_sky130"]["drc"]
    assert status == "fail"
    assert texts == (["m2.2: m2.2 fail"] if "pass_fail" in case else ["m1.2: m1.2 fail"])


def test_failing_items_are_counted():
    outcomes = [{"cell": cell, "spec": {"name": cell[:-7]}, "state": "built", "failed": {}} for cell in CELLS]
    draw.apply_verdicts(outcomes, draw.verdicts(CASES / "draw_report.json", NAME, CELLS))
    summary = draw.kit_summary(outcomes, [], 0)
    assert summary["failed"] == 2
    failed = {failure["cell"]: sorted(failure["failed"]) for failure in summary["failures"]}
    assert failed == {"draw_b_sky130": ["lvs"], "draw_c_sky130": ["drc"]}


@pytest.mark.parametrize("case, message", [
    ("draw_report_missing_item.json", "lvs has no item for draw_c_sky130"),
    ("draw_report_error_item.json", "drc item draw_b_sky130 is 'error'"),
    ("draw_report_without_drc.json", "no items of the drc check"),
    ("draw_report_garbled.json", "unreadable report"),
    ("draw_report_absent.json", "no report"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(draw.DrawError, match=re.escape(message)):
        draw.verdicts(CASES / case, NAME, CELLS)


def test_report_of_another_run_fails():
    with pytest.raises(draw.DrawError, match="expected 'draw_other_sky130'"):
        draw.verdicts(CASES / "draw_report.json", "draw_other_sky130", CELLS)


def test_cell_missing_from_every_check_fails():
    with pytest.raises(draw.DrawError, match="drc has no item for draw_d_sky130"):
        draw.verdicts(CASES / "draw_report.json", NAME, CELLS + ["draw_d_sky130"])


def test_config_paths_from_the_root():
    tech = technology.load("ihp-sg13g2")
    text = draw.config_text(tech, "draw_group_s2512_sg13g2", ["a_sg13g2", "b_sg13g2"],
                            draw.ROOT / "build" / "draw" / "group-s2512")
    assert text.splitlines()[:2] == ['include = "signoff/primitives_sg13g2.limits.toml"',
                                     'name = "draw_group_s2512_sg13g2"']
    assert 'layout = "build/draw/group-s2512/gds/{cell}.gds"' in text
    assert 'schematic = "build/draw/group-s2512/spice/{cell}.spice"' in text
    assert '    "b_sg13g2",' in text


def test_every_mim_array_in_a_run_of_its_own():
    def outcome(cell, primitive, state="built"):
        return {"cell": cell, "spec": {"primitive": primitive}, "state": state, "failed": {}}
    outcomes = [outcome("m1", "mim_array"), outcome("p1", "diff_pair"), outcome("m2", "mim_array"),
                outcome("c1", "cascode"), outcome("m3", "mim_array", "refused")]
    assert draw.batches("run", outcomes) == [("run", ["p1", "c1"]), ("run_mim0", ["m1"]), ("run_mim1", ["m2"])]
    assert draw.batches("run", outcomes[:1]) == [("run_mim0", ["m1"])]
    assert draw.batches("run", []) == []


def test_verdicts_of_one_run_leave_the_other_cells_alone():
    outcomes = [{"cell": cell, "spec": {"name": cell[:-7]}, "state": "built", "failed": {}} for cell in CELLS]
    outcomes.append({"cell": "draw_m_sky130", "spec": {"primitive": "mim_array"}, "state": "built", "failed": {}})
    draw.apply_verdicts(outcomes, draw.verdicts(CASES / "draw_report.json", NAME, CELLS))
    assert outcomes[-1]["failed"] == {}
    assert sorted(outcomes[1]["failed"]) == ["lvs"]
