import pytest

from tiles import area_study, tech as technology
from tiles.area_study import StudyError

from conftest import CASES


def minimum_nfet(width=420):
    return {"name": "nfet_min", "device": "sky130_fd_pr__nfet_01v8", "w": width, "l": 150, "nf": 1}


# RESULT FILE

def test_result_parses():
    kit, cells = area_study.read_magic_result(CASES / "magic_result.txt")
    assert kit == "sky130A 1.0.493"
    assert sorted(cells) == [("nmos_min_sky130", "bare"), ("nmos_min_sky130", "ring"),
                             ("pmos_ring_sky130", "bare"), ("pmos_ring_sky130", "ring")]
    bare = cells["nmos_min_sky130", "bare"]
    assert (bare["width"], bare["height"]) == (730, 990)
    assert bare["kept"] == {"w": 0.42, "l": 0.15, "nf": 1, "guard": 0, "topc": 1, "botc": 0}
    ring = cells["pmos_ring_sky130", "ring"]
    assert (ring["width"], ring["height"]) == (3590, 3190)
    assert ring["kept"]["guard"] == 1


def test_missing_result_fails(tmp_path):
    with pytest.raises(StudyError, match="wrote no result"):
        area_study.read_magic_result(tmp_path / "result.txt")


def test_garbled_line_fails():
    with pytest.raises(StudyError, match="line 4 not understood"):
        area_study.read_magic_result(CASES / "magic_result_garbled.txt")


def test_end_count_differs_fails():
    text = (CASES / "magic_result.txt").read_text().replace("end 4\n", "end 3\n")
    with pytest.raises(StudyError, match="ends at 3 cells but holds 4"):
        area_study.parse_magic_result(text)


# PLACEMENT CHECK

def check_cells(magic, mask):
    width, height = magic
    return {(area_study.MAGIC_CHECK["name"], "bare"): {"width": width, "height": height, "mask": mask}}


def test_placement_check_exact_size_passes():
    size = area_study.MAGIC_CHECK_SIZE
    assert area_study.check_magic_placement(check_cells(size["magic"], size["mask"])) == size


@pytest.mark.parametrize("view, axis", [("magic", 0), ("magic", 1), ("mask", 0), ("mask", 1)])
@pytest.mark.parametrize("step", [5, -5])
def test_placement_check_one_step_off_fails(view, axis, step):
    size = {key: list(value) for key, value in area_study.MAGIC_CHECK_SIZE.items()}
    size[view][axis] += step
    with pytest.raises(StudyError, match="placement check"):
        area_study.check_magic_placement(check_cells(tuple(size["magic"]), tuple(size["mask"])))


def test_placement_check_missing_device_fails():
    with pytest.raises(StudyError, match="no check device"):
        area_study.check_magic_placement({})


def test_result_without_end_line_fails():
    text = (CASES / "magic_result.txt").read_text().replace("end 4\n", "")
    with pytest.raises(StudyError, match="no end line"):
        area_study.parse_magic_result(text)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StudyError, match="nokit.*not found"):
        area_study.magic_rc()


# MAGIC RUNS

def test_minimum_nfet_matches_rules():
    rule = {key: value.nm for key, value in technology.load("sky130").RULES.items()}
    kit, cells = area_study.place_magic(area_study.magic_rc(), [minimum_nfet()])
    assert kit.startswith("sky130A ")
    bare = cells["nfet_min", "bare"]
    ring = cells["nfet_min", "ring"]

    # source contact, gate and drain contact in a row, poly end cap below and
    # the gate contact above; Magic keeps 60 nm from gate to contact, 5 nm over licon.11
    width = rule["gate_length"] + 2 * (rule["contact_gate_space"] + rule["contact_size"]
                                       + rule["diff_contact_enclosure_end"])
    height = (rule["gate_width"] + rule["poly_endcap"] + rule["poly_contact_ndiff_space"]
              + rule["contact_size"] + rule["poly_contact_enclosure_end"])
    assert width == 720 and height == 990
    assert abs(bare["width"] - width) <= 20
    assert abs(bare["height"] - height) <= 20

    # the GDS adds the n implant around the diffusion
    assert abs(bare["mask"][0] - (width + 2 * rule["n_implant_enclosure"])) <= 20
    assert ring["width"] > bare["width"] + 4 * rule["contact_size"]
    assert ring["kept"]["guard"] == 1 and bare["kept"]["guard"] == 0


def test_coerced_width_fails():
    with pytest.raises(StudyError, match="kept w=0.42"):
        area_study.place_magic(area_study.magic_rc(), [minimum_nfet(width=300)])
