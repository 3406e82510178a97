import pytest

from tiles.ota import headroom, sizing

KIT = "ihp-sg13g2"
OUTPUT = """\
ac tt: idd_ma=1.567, gain_db=66.611, ugbw_mhz=77.826, pm_deg=70.094, crossings=1, gm_db=12.263
op tt: vdsat_margin_mv=50.4
ac ff_hot_low: idd_ma=1.653, gain_db=59.757, ugbw_mhz=64.786, pm_deg=67.09, crossings=1, gm_db=12.799
op ff_hot_low: vdsat_margin_mv=-38.9
row dc_gain, missed on the schematic: 59.7573 dB (at least 60) at ff_hot_low
"""


def test_a_variant_changes_only_its_entries():
    design = headroom.changed(sizing.DESIGN[KIT], {"signal": {"M4": (0.5, 8.0)}, "bias": {"MB9": (10, 2, 2)}})
    assert design["signal"]["M4"] == (0.5, 8.0) and design["bias"]["MB9"] == (10, 2, 2)
    assert design["signal"]["M7"] == sizing.DESIGN[KIT]["signal"]["M7"]
    assert sizing.DESIGN[KIT]["signal"]["M4"] == (0.5, 9.5)


def test_an_unknown_entry_is_refused():
    with pytest.raises(headroom.StudyError, match="no signal entry M9"):
        headroom.changed(sizing.DESIGN[KIT], {"signal": {"M9": (0.5, 8.0)}})


def test_figures_by_bench_and_corner():
    assert headroom.figures_of(OUTPUT, "op") == {"tt": {"vdsat_margin_mv": 50.4},
                                                 "ff_hot_low": {"vdsat_margin_mv": -38.9}}
    assert headroom.figures_of(OUTPUT, "ac")["ff_hot_low"]["gain_db"] == 59.757


def test_device_from_the_op_log():
    assert headroom.device_of("smallest margin: M3a with the output at vcm + 0.25 V\n") == ("M3a", 0.25)
    with pytest.raises(headroom.StudyError, match="no device"):
        headroom.device_of("vdsat_margin_mv = -38.9\n")


ROWS = [("tt", 66.61, 70.1, 50.4, "M6b", 0.25), ("ss_hot", 61.81, 71.4, 53.5, "M8", 0.0),
        ("ff_hot_low", 59.76, 67.1, -38.9, "M3a", 0.25), ("ss_cold_low", 67.99, 71.0, 21.1, "M6a", 0.0)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]], ids=["in_order", "reversed"])
def test_summary_takes_the_least_in_either_order(rows):
    assert headroom.summary("committed", rows) == \
        "| committed | 50.4 (tt, M6b) | -38.9 (ff_hot_low, M3a) | 59.76 (ff_hot_low) | 67.1 (ff_hot_low) |"


def test_committed_sizes_are_written_back_after_a_failed_run(monkeypatch):
    texts = []
    monkeypatch.setattr(headroom, "written", lambda kit, text: texts.append(text))

    def failing(kit, folder, corners):
        raise headroom.StudyError("signoff sim printed no figures at tt")
    monkeypatch.setattr(headroom, "measure", failing)
    monkeypatch.setitem(headroom.VARIANTS, KIT, (("M4 at gm/Id 8", {"signal": {"M4": (0.5, 8.0)}}),))
    committed = (headroom.ROOT / "tiles" / "ota" / "sizes_sg13g2.toml").read_text()
    with pytest.raises(headroom.StudyError):
        headroom.study(KIT, report=lambda line: None)
    assert len(texts) == 2 and texts[0] != committed and texts[-1] == committed


def test_missing_figures_fail(monkeypatch, tmp_path):
    class Run:
        stdout = OUTPUT
    monkeypatch.setattr(headroom.subprocess, "run", lambda *args, **kwargs: Run())
    with pytest.raises(headroom.StudyError, match="no figures at ss_hot"):
        headroom.measure(KIT, tmp_path, ("tt", "ss_hot", "ff_hot_low"))


def test_a_missing_phase_margin_fails(monkeypatch, tmp_path):
    class Run:
        stdout = OUTPUT.replace(", pm_deg=67.09", "")
    monkeypatch.setattr(headroom.subprocess, "run", lambda *args, **kwargs: Run())
    with pytest.raises(headroom.StudyError, match="no figures at ff_hot_low"):
        headroom.measure(KIT, tmp_path, ("tt", "ff_hot_low"))
