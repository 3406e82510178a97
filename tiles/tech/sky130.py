# Values typed from the kit's KLayout deck (sky130A_mr.drc) and, where that deck
# has no rule, from the Magic tech file, which signoff's full DRC also runs.

from tiles.tech import Rule

KIT = "sky130"
SUFFIX = "sky130"
SUPPLY = 1.8
PROCESS = "sky130A"

# DEVICES
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DEVICE_UNIT = "um"   # W and L in um without a suffix

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "contact": (66, 44),
    "npc": (95, 20),
    "n_implant": (93, 44),
    "p_implant": (94, 20),
    "local": (67, 20),
    "local_contact": (67, 44),
    "metal1": (68, 20),
    "via1": (68, 44),
    "metal2": (69, 20),
    "via2": (69, 44),
    "metal3": (70, 20),
    "via3": (70, 44),
    "metal4": (71, 20),
    "mim": (89, 44),
}
LABELS = {
    "local": (67, 5),
    "metal1": (68, 5),
    "metal2": (69, 5),
    "metal3": (70, 5),
    "metal4": (71, 5),
}
PINS = {
    "local": (67, 16),
    "metal1": (68, 16),
    "metal2": (69, 16),
    "metal3": (70, 16),
    "metal4": (71, 16),
}

# latch-up distances are measured to the tap contact's centre (Magic's LU rules)
TIE_REACH_TO = "contact"

# the diffusion of a tap is its own layer here
TAP_LAYER = "tap"
# n-type diffusion and n-taps carry their own implant
N_IMPLANT = True
MIM_BOTTOM_METAL = "metal3"

# RULES
GRID = Rule("x.1b", 5)
RULES = {
    # KLAYOUT DECK
    "gate_length": Rule("poly.1a", 150),
    "diff_width": Rule("difftap.1", 150),
    "diff_space": Rule("difftap.3", 270),
    "poly_width": Rule("poly.1a", 150),
    "poly_space": Rule("poly.2", 210),
    "contact_size": Rule("licon.1", 170),
    "contact_space": Rule("licon.2", 170),
    "npc_diff_contact_space": Rule("licon.4", 90),
    "npc_space": Rule("npc.2", 270),
    "implant_width": Rule("nsdm.2", 380),
    "implant_space": Rule("nsdm.1", 380),
    "nwell_width": Rule("nwell.1", 840),
    "nwell_space": Rule("nwell.2a", 1270),

    # MAGIC FULL RULES, NOT IN THE KLAYOUT DECK
    "gate_width": Rule("difftap.2", 420),   # Magic: transistor width, diff/tap.2
    "poly_endcap": Rule("poly.8", 130),
    "diff_extension": Rule("poly.7", 250),
    "poly_diff_space": Rule("poly.4", 75),
    "poly_tap_space": Rule("poly.5", 55),
    "diff_contact_enclosure": Rule("licon.5a", 40),
    "diff_contact_enclosure_end": Rule("licon.5c", 60),
    "tap_contact_enclosure": Rule("licon.7", 120),
    "contact_gate_space": Rule("licon.11", 55),
    "poly_contact_enclosure": Rule("licon.8", 50),
    "poly_contact_enclosure_end": Rule("licon.8a", 80),
    "poly_contact_ndiff_space": Rule("licon.14", 190),
    "poly_contact_pdiff_space": Rule("licon.9", 235),   # Magic: licon.9 + psdm.5a
    "npc_enclosure": Rule("NPC", 100),   # Magic grows NPC this far around poly contacts
    "n_implant_enclosure": Rule("nsd.5a", 125),
    "p_implant_enclosure": Rule("psd.5a", 125),
    "p_implant_tap_enclosure": Rule("psd.5b", 125),
    "p_implant_gate_enclosure": Rule("psd.5a", 125),
    "p_implant_ndiff_space": Rule("psd.5a", 125),
    "p_implant_ngate_space": Rule("psd.5a", 125),
    "p_implant_ntap_space": Rule("nsd.5b", 125),
    "nwell_pdiff_enclosure": Rule("difftap.8", 180),
    "nwell_ntap_enclosure": Rule("difftap.10", 180),
    "nwell_ndiff_space": Rule("difftap.9", 340),
    "nwell_ptap_space": Rule("difftap.11", 130),

    # MAGIC LATCH-UP RULES, from the tap contact's centre
    "ndiff_tie_distance": Rule("LU.2", 15000),
    "pdiff_tie_distance": Rule("LU.3", 15000),
}

# the layer that contacts land on, and its enclosure of them
CONTACT_METAL = {"layer": "local", "enclosure": Rule("li.5", 0), "enclosure_end": Rule("li.5", 80)}

# CONTACT AND VIA LEVELS
# the first level joins local interconnect to metal1, then one level a via
CUTS = [
    {"name": "local_contact", "below": "local", "above": "metal1",
     "size": Rule("ct.1", 170), "space": Rule("ct.2", 190),
     "below_enclosure": Rule("ct.4", 0), "below_enclosure_end": Rule("ct.4", 0),
     "above_enclosure": Rule("m1.4", 30), "above_enclosure_end": Rule("m1.5", 60)},
    {"name": "via1", "below": "metal1", "above": "metal2",
     "size": Rule("via.1a", 150), "space": Rule("via.2", 170),
     "below_enclosure": Rule("via.4a", 55), "below_enclosure_end": Rule("via.5a", 85),
     "above_enclosure": Rule("m2.4", 55), "above_enclosure_end": Rule("m2.5", 85)},
    {"name": "via2", "below": "metal2", "above": "metal3",
     "size": Rule("via2.1a", 200), "space": Rule("via2.2", 200),
     "below_enclosure": Rule("via2.4", 40), "below_enclosure_end": Rule("via2.5", 85),
     "above_enclosure": Rule("m3.4", 65), "above_enclosure_end": Rule("m3.4", 65)},
    {"name": "via3", "below": "metal3", "above": "metal4",
     "size": Rule("via3.1", 200), "space": Rule("via3.2", 200),
     "below_enclosure": Rule("via3.4", 60), "below_enclosure_end": Rule("via3.5", 90),
     "above_enclosure": Rule("m4.3", 65), "above_enclosure_end": Rule("m4.3", 65)},
]

METALS = {
    "local": {"width": Rule("li.1", 170), "space": Rule("li.3", 170), "area": Rule("li.6", 56100)},
    "metal1": {"width": Rule("m1.1", 140), "space": Rule("m1.2", 140), "area": Rule("m1.6", 83000),
               "wide_space": Rule("m1.3ab", 280), "wide_width": Rule("m1.3ab", 3000)},
    "metal2": {"width": Rule("m2.1", 140), "space": Rule("m2.2", 140), "area": Rule("m2.6", 67600),
               "wide_space": Rule("m2.3ab", 280), "wide_width": Rule("m2.3ab", 3000)},
    "metal3": {"width": Rule("m3.1", 300), "space": Rule("m3.2", 300), "area": Rule("m3.6", 240000)},
    "metal4": {"width": Rule("m4.1", 300), "space": Rule("m4.2", 300), "area": Rule("m4.4a", 240000)},
}

# CURRENT LIMITS
# DC average limits of the kit's technology LEF (sky130_fd_sc_hd), at 90 C.
# A metal entry is a list of (from width in nm, unit, value), read at the widest
# bin that the line reaches. Cuts are in mA per cut.
CURRENT = {
    "celsius": 90,
    "source": "sky130A technology LEF, DCCURRENTDENSITY AVERAGE",
    "metal": {
        "metal1": [(0, "mA/um", 2.8)],
        "metal2": [(0, "mA/um", 2.8)],
        "metal3": [(0, "mA/um", 6.8)],
        "metal4": [(0, "mA/um", 6.8)],
    },
    "cut": {"local_contact": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48},
}

# SHEET RESISTANCE, ohm per square
# metal from the technology LEF, poly from the Magic extraction rules
SHEET = {"poly": 48.2, "local": 12.8, "metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047}

# MIM CAPACITOR
# capm sits on its met3 bottom plate. The top plate is reached through via3 on
# capm from met4 and the bottom plate through via2 from met2 outside capm.
MIM_LAYERS = {"bottom": "metal3", "top": "metal4", "top_cut": "via3", "riser_cut": "via3",
              "lower": "metal2", "lower_cut": "via2"}
MIM_RULES = {
    "width": Rule("capm.1", 1000),
    # the deck has no upper bound, so the kit's Magic device generator's wmax and lmax stand in
    "max_width": Rule("wmax", 30000),
    "space": Rule("capm.2a", 840),
    "plate_space": Rule("capm.2b", 1200),
    "plate_enclosure": Rule("capm.3", 140),
    "cut_enclosure": Rule("capm.4", 140),
    "cut_size": Rule("via3.1", 200),
    "cut_space": Rule("via3.2", 200),
    "top_enclosure": Rule("m4.3", 65),
    "top_width": Rule("m4.1", 300),
    "top_space": Rule("m4.2", 300),
    "riser_size": Rule("via3.1", 200),
    "riser_space": Rule("via3.2", 200),
    "riser_bottom_enclosure": Rule("via3.5", 90),
    "riser_top_enclosure": Rule("m4.3", 65),
    # Magic full rules: via2 under capm and met3 of another plate near capm
    "lower_cut_space": Rule("capm.8", 140),
    "unrelated_space": Rule("capm.11", 1340),
}
# typical values of the kit's ngspice models (camimc, cpmimc and m3_dw)
MIM_CAPACITANCE = {"area": 2.0e-15, "perimeter": 0.19e-15, "shrink": 25}   # F/um2, F/um, nm
