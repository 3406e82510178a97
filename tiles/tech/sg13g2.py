# Rule values come from the kit's KLayout rule files at import time, so no value
# is typed here twice. Each entry below only names the rule.

import json
import os
import re
from pathlib import Path

from tiles.tech import KitError, Rule, to_nm

KIT = "ihp-sg13g2"
SUFFIX = "sg13g2"
SUPPLY = 1.2
PROCESS = "ihp-sg13g2"

# DEVICES
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIM = "cap_cmim"
DEVICE_UNIT = "u"   # W and L written with the u suffix

# LAYERS
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "contact": (6, 0),
    "p_implant": (14, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "mim": (36, 0),
    "mim_contact": (129, 0),   # Vmim
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
    # read only by the rule checks (tiles/checks/ihp_rules.py)
    "n_implant_block": (7, 21),   # nSD:block
    "pwell_block": (46, 21),      # PWell:block
    "digisub": (60, 0),
    "inductor": (27, 0),          # IND
}
LABELS = {
    "metal1": (8, 25),
    "metal2": (10, 25),
    "metal3": (30, 25),
    "metal4": (50, 25),
    "metal5": (67, 25),
}
PINS = {
    "metal1": (8, 2),
    "metal2": (10, 2),
    "metal3": (30, 2),
    "metal4": (50, 2),
    "metal5": (67, 2),
}

TAP_LAYER = "tap"
# latch-up distances are measured to the tie's edge (LU.a, LU.b)
TIE_REACH_TO = "edge"
# N+ is Activ that no pSD covers, so nothing is drawn for it
N_IMPLANT = False
MIM_BOTTOM_METAL = "metal5"


DECKS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"


def _read(name):
    path = DECKS / name
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise KitError(f"SG13G2 rule file not found at {path} (is PDK_ROOT set?)")
    return path.read_text()


_VALUES = json.loads(_read("sg13g2_tech_default.json"))["drc_rules"]
_DECK = _read("sg13g2_maximal.drc")


def _deck_rule(name):
    # The endcap enclosures of upper metals are typed in the deck's rule text
    # only, so the value is taken from the message the deck prints for the rule.
    found = re.search(r'output\("' + re.escape(name) + r'", "[^"]*= ([0-9.]+)"\)', _DECK)
    if not found:
        raise KitError(f"rule {name} missing from the SG13G2 deck")
    return Rule(name, to_nm(float(found.group(1))))


def _rule(key, factor=1.0):
    # the JSON keys spell the rule names with '_' for '.'
    if key not in _VALUES:
        raise KitError(f"rule {key} missing from the SG13G2 rule file")
    name = key.replace("_", ".", 1)
    return Rule(name, to_nm(_VALUES[key] * factor))


def _area(key):
    # areas are in um2 in the file and in nm2 here
    return Rule(key.replace("_", ".", 1), int(round(_VALUES[key] * 1e6)))


# RULES
GRID = _rule("grid")
RULES = {
    "gate_length": _rule("Gat_a1"),
    "gate_width": _rule("Act_a"),
    "diff_width": _rule("Act_a"),
    "diff_space": _rule("Act_b"),
    "poly_width": _rule("Gat_a"),
    "poly_space": _rule("Gat_b"),
    "poly_endcap": _rule("Gat_c"),
    "diff_extension": _rule("Act_c"),
    "poly_diff_space": _rule("Gat_d"),
    "poly_tap_space": _rule("Gat_d"),
    "contact_size": _rule("Cnt_a"),
    "contact_space": _rule("Cnt_b"),
    "diff_contact_enclosure": _rule("Cnt_c"),
    "diff_contact_enclosure_end": _rule("Cnt_c"),
    "tap_contact_enclosure": _rule("Cnt_c"),
    "contact_gate_space": _rule("Cnt_f"),
    "poly_contact_enclosure": _rule("Cnt_d"),
    "poly_contact_enclosure_end": _rule("Cnt_d"),
    "poly_contact_ndiff_space": _rule("Cnt_e"),
    "poly_contact_pdiff_space": _rule("Cnt_e"),
    "p_implant_enclosure": _rule("pSD_c"),
    "p_implant_tap_enclosure": _rule("pSD_c1"),
    "p_implant_gate_enclosure": _rule("pSD_i"),
    "p_implant_ndiff_space": _rule("pSD_d"),
    "p_implant_ngate_space": _rule("pSD_j"),
    "p_implant_ntap_space": _rule("pSD_d1"),
    "p_implant_contact_enclosure": _rule("Cnt_g2"),
    "implant_width": _rule("pSD_a"),
    "implant_space": _rule("pSD_b"),
    "nwell_width": _rule("NW_a"),
    "nwell_space": _rule("NW_b1"),   # wells on different nets
    "nwell_pdiff_enclosure": _rule("NW_c"),
    "nwell_ntap_enclosure": _rule("NW_e"),
    "nwell_ndiff_space": _rule("NW_d"),
    "nwell_ptap_space": _rule("NW_f"),
    "ndiff_tie_distance": _rule("LU_b"),
    "pdiff_tie_distance": _rule("LU_a"),
}

# CONTACT AND VIA LEVELS
CUTS = [
    {"name": "via1", "below": "metal1", "above": "metal2",
     "size": _rule("V1_a"), "space": _rule("V1_b"),
     "array_space": _rule("V1_b1"), "array_count": int(_VALUES["V1_b1_nr"]),
     "below_enclosure": _rule("V1_c"), "below_enclosure_end": _rule("V1_c1"),
     "above_enclosure": _rule("Mn_c"), "above_enclosure_end": _deck_rule("M2.c1")},
]
for _level in (2, 3, 4):
    CUTS.append(
        {"name": f"via{_level}", "below": f"metal{_level}", "above": f"metal{_level + 1}",
         "size": _rule("Vn_a"), "space": _rule("Vn_b"),
         "array_space": _rule("Vn_b1"), "array_count": int(_VALUES["Vn_b1_nr"]),
         "below_enclosure": _rule("Vn_c"), "below_enclosure_end": _rule("Vn_c1"),
         "above_enclosure": _rule("Mn_c"), "above_enclosure_end": _deck_rule(f"M{_level + 1}.c1")})

METALS = {
    "metal1": {"width": _rule("M1_a"), "space": _rule("M1_b"), "area": _area("M1_d"),
               "wide_space": _rule("M1_e"), "wide_width": _rule("M1_e_w")},
}
for _level in (2, 3, 4, 5):
    METALS[f"metal{_level}"] = {"width": _rule("Mn_a"), "space": _rule("Mn_b"), "area": _area("Mn_d"),
                                "wide_space": _rule("Mn_e"), "wide_width": _rule("Mn_e_w")}

# SPACE BESIDE WIDE LINES
# The space applies where a line wider than "width" runs beside another for more
# than "run". TM2.bR is a recommended rule of the kit and is not checked under IND.
WIDE_SPACE = {
    "M1.e": {"layers": ["metal1"], "space": _rule("M1_e"), "width": _rule("M1_e_w"), "run": _rule("M1_e_cr")},
    "M1.f": {"layers": ["metal1"], "space": _rule("M1_f"), "width": _rule("M1_f_w"), "run": _rule("M1_f_cr")},
    "Mn.e": {"layers": ["metal2", "metal3", "metal4", "metal5"],
             "space": _rule("Mn_e"), "width": _rule("Mn_e_w"), "run": _rule("Mn_e_cr")},
    "Mn.f": {"layers": ["metal2", "metal3", "metal4", "metal5"],
             "space": _rule("Mn_f"), "width": _rule("Mn_f_w"), "run": _rule("Mn_f_cr")},
    "TM2.bR": {"layers": ["topmetal2"], "space": _rule("TM2_bR"), "width": _rule("TM2_bR_w"),
               "run": _rule("TM2_bR_cr"), "except_under": "inductor"},
}

# the layer that contacts land on, and its enclosure of them
CONTACT_METAL = {"layer": "metal1", "enclosure": _rule("M1_c"), "enclosure_end": _rule("M1_c1")}

# CURRENT LIMITS
# Maximum DC currents of the SG13G2 process specification (section 2.15, 11 years
# at 105 C). Narrow Metal1 to Metal5 lines have a fixed current, wider ones a density.
CURRENT = {
    "celsius": 105,
    "source": "SG13G2 process specification, Maximum Current Densities",
    "metal": {
        "metal1": [(0, "mA", 0.36), (361, "mA/um", 1.0)],
        **{f"metal{level}": [(0, "mA", 0.6), (301, "mA/um", 2.0)] for level in (2, 3, 4, 5)},
    },
    "cut": {"contact": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4},
}

# SHEET RESISTANCE, ohm per square, typical values of the process specification
SHEET = {"poly": 7.0, "metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088}

# MIM CAPACITOR
# MIM sits on its Metal5 bottom plate. The top plate is reached through Vmim from
# TopMetal1 and the bottom plate through Via4 from Metal4 outside MIM. Vmim takes
# the TopVia1 rules inside MIM (layout rules, section 6.11).


def _mim(key):
    return Rule(key.replace("Mim_", "MIM."), to_nm(_VALUES[key]))


MIM_LAYERS = {"bottom": "metal5", "top": "topmetal1", "top_cut": "mim_contact", "riser_cut": "topvia1",
              "lower": "metal4", "lower_cut": "via4"}
MIM_RULES = {
    "width": _mim("Mim_a"),
    "min_area": Rule("MIM.f", _area("Mim_f").nm),
    "max_area": Rule("MIM.g", _area("Mim_g").nm),
    "space": _mim("Mim_b"),
    "plate_space": _rule("Mn_f"),
    "plate_enclosure": _mim("Mim_c"),
    "cut_enclosure": _mim("Mim_d"),
    "cut_size": _rule("TV1_a"),
    "cut_space": _rule("TV1_b"),
    "top_enclosure": _rule("TV1_d"),
    "top_width": _rule("TM1_a"),
    "top_space": _rule("TM1_b"),
    "top_mim_space": _mim("Mim_e"),
    "riser_size": _rule("TV1_a"),
    "riser_space": _rule("TV1_b"),
    "riser_bottom_enclosure": _rule("TV1_c"),
    "riser_top_enclosure": _rule("TV1_d"),
    # The layout rules dropped MIM.i, but the kit's Magic deck keeps Via4 this far
    # from MIM, and a Via4 under MIM would overlap the capacitor's type in Magic.
    "lower_cut_space": Rule("MIM.i", 815),
}
# the kit's ngspice model: cap_carea and CJSW of cmim_core
MIM_CAPACITANCE = {"area": 1.5e-15, "perimeter": 0.04e-15, "shrink": 0}   # F/um2, F/um, nm
