import shutil

import pytest

from tiles import tech as technology
from tiles.checks import pcell_lvs
from tiles.checks.layout import CheckError
from tiles.checks.pcell_lvs import Case, Outcome, compare

from conftest import CASES

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
F4 = [(NMOS, 1000, 500)] * 4


def both_orders(left, right):
    return [compare(left, right), compare(right, left)]


# COMPARISON

def test_equal_devices_agree():
    assert compare(F4, list(F4)) == []
    assert compare([(PMOS, 150, 130)], [(PMOS, 150, 130)]) == []


def test_width_one_nanometre_off_fails():
    for differences in both_orders([(NMOS, 150, 130)], [(NMOS, 151, 130)]):
        assert differences and differences[0].startswith("w ")


def test_total_width_one_nanometre_a_finger_off_fails():
    wider = [(NMOS, 1001, 500)] * 4
    assert compare(wider, F4) == ["w 4.004 ours, 4.000 kit"]
    assert compare(F4, wider) == ["w 4.000 ours, 4.004 kit"]


def test_length_differing_fails():
    for differences in both_orders([(NMOS, 1000, 500)], [(NMOS, 1000, 505)]):
        assert [difference.split()[0] for difference in differences] == ["l"]


def test_finger_count_differing_at_equal_total_width_fails():
    halves = [(NMOS, 2000, 500)] * 2
    assert compare(F4, halves) == ["ng 4 ours, 2 kit"]
    assert compare(halves, F4) == ["ng 2 ours, 4 kit"]


def test_type_differing_fails():
    assert compare([(NMOS, 150, 130)], [(PMOS, 150, 130)]) == [f"type {NMOS} ours, {PMOS} kit"]
    assert compare([(PMOS, 150, 130)], [(NMOS, 150, 130)]) == [f"type {PMOS} ours, {NMOS} kit"]


def test_extra_device_of_other_size_fails():
    extra = F4 + [(NMOS, 150, 130)]
    unlike = ["fingers of unlike widths (150, 1000)", "fingers of unlike lengths (130, 500)"]
    assert compare(extra, F4) == [f"ours: {difference}" for difference in unlike]
    assert compare(F4, extra) == [f"kit: {difference}" for difference in unlike]


def test_extra_device_of_other_type_fails():
    extra = F4 + [(PMOS, 1000, 500)]
    for differences in both_orders(extra, F4):
        assert len(differences) == 1 and "fingers of unlike types" in differences[0]


def test_extra_finger_fails():
    extra = F4 + [(NMOS, 1000, 500)]
    assert compare(extra, F4) == ["w 5.000 ours, 4.000 kit", "ng 5 ours, 4 kit"]
    assert compare(F4, extra) == ["w 4.000 ours, 5.000 kit", "ng 4 ours, 5 kit"]


def test_empty_list_fails():
    assert compare([], F4) == ["ours: no device extracted"]
    assert compare(F4, []) == ["kit: no device extracted"]
    assert compare([], []) == ["ours: no device extracted", "kit: no device extracted"]


# EXTRACTED NETLIST

@pytest.fixture
def run_dir_with_case(tmp_path):
    def copy(case):
        shutil.copy(CASES / case, tmp_path / "cell_extracted.cir")
        return tmp_path
    return copy


def test_extracted_fingers_read(run_dir_with_case):
    assert pcell_lvs.read_extraction(run_dir_with_case("pcell_lvs_f4_extracted.cir")) == F4


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="0 extracted netlist files"):
        pcell_lvs.read_extraction(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("pcell_lvs_garbled.cir", "not a readable netlist"),
    ("pcell_lvs_truncated.cir", "cut short"),
    ("pcell_lvs_no_width.cir", "gives no W"),
    ("pcell_lvs_resistor.cir", "is no MOS of the kit"),
])
def test_garbled_extracted_netlist_fails(run_dir_with_case, case, message):
    with pytest.raises(CheckError, match=message):
        pcell_lvs.read_extraction(run_dir_with_case(case))


# REPORT AND EXIT

def outcomes(*differences, error=""):
    case = Case("nmos_f4", "nmos", 1000, 500, 4)
    found = [Outcome(case, F4, F4, list(difference)) for difference in differences]
    if error:
        found.append(Outcome(case, error=error))
    return found


@pytest.mark.parametrize("found, status", [
    (outcomes([]), 0),
    (outcomes([], ["ng 4 ours, 2 kit"]), 1),
    (outcomes([], error="no extracted netlist"), 2),
])
def test_exit_status(monkeypatch, capsys, tmp_path, found, status):
    monkeypatch.setattr(pcell_lvs, "run_cases", lambda *arguments: found)
    assert pcell_lvs.main(["--build", str(tmp_path)]) == status
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(found) + 1
    assert printed[0].startswith("pass nmos_f4")
    assert f"ours {NMOS} w 4.000 l 0.500 ng 4 | kit {NMOS} w 4.000 l 0.500 ng 4" in printed[0]


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert pcell_lvs.main(["--build", str(tmp_path)]) == 2


def test_missing_klayout_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert pcell_lvs.main(["--build", str(tmp_path)]) == 2


# REAL FLOW

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    tech = technology.load(pcell_lvs.KIT)
    chosen = [case for case in pcell_lvs.cases(tech) if case.name in ("nmos_min", "nmos_f4")]
    # A finger under 0.3 um off the 10 nm step, which the PCell draws without contacts.
    chosen.append(Case("nmos_uncontacted", "nmos", 155, 130, 1))
    found = pcell_lvs.run_cases(tech, chosen, tmp_path_factory.mktemp("pcell_lvs"))
    return {outcome.case.name: outcome for outcome in found}


def test_smallest_nmos_agrees(real):
    outcome = real["nmos_min"]
    assert outcome.error == ""
    assert outcome.differences == []
    assert outcome.ours == outcome.kit == [(NMOS, 150, 130)]
    assert pcell_lvs.line(outcome).startswith("pass nmos_min")


def test_four_fingers_by_hand(real):
    outcome = real["nmos_f4"]
    assert outcome.error == ""
    for side in (outcome.ours, outcome.kit):
        found = pcell_lvs.figures(side)
        assert found["w"] == "4.000"   # 4 x 1 um
        assert found["ng"] == "4"
        assert found["l"] == "0.500"


def test_pcell_without_contacts_is_listed(real):
    outcome = real["nmos_uncontacted"]
    assert outcome.error == ""
    assert outcome.ours == outcome.kit == [(NMOS, 155, 130)]
    assert outcome.differences == ["kit: 2 of 2 source and drain regions have no contact"]
    assert pcell_lvs.line(outcome).startswith("FAIL nmos_uncontacted")
