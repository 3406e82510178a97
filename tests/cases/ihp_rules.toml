# Cases for tiles/checks/ihp_rules.py. Each case is drawn as one GDS cell, its
# rectangles written in the order given here and once more in reverse, and both
# must give the same result. Rectangles are [layer, x1, y1, x2, y2] in um.
# A substrate tie is Activ under pSD, and N+ is Activ without pSD.
# Margins are in um: the limit minus the distance for LU.b, the space minus the
# required space for the others. A status of "none" means nothing to judge.

[layers]
Activ = [1, 0]
pSD = [14, 0]
NWell = [31, 0]
Metal1 = [8, 0]
Metal2 = [10, 0]
Metal3 = [30, 0]
Metal4 = [50, 0]
Metal5 = [67, 0]
TopMetal2 = [134, 0]
IND = [27, 0]

# LATCH-UP, LU.b

[[case]]
name = "lu_inside"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", 0, 0, 1, 1], ["Activ", 2, 0, 20.995, 1]]
expect = [{ rule = "LU.b", status = "pass", value = 19.995, margin = 0.005 }]

[[case]]
name = "lu_past"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", 0, 0, 1, 1], ["Activ", 2, 0, 21.005, 1]]
expect = [{ rule = "LU.b", status = "FAIL", value = 20.005, margin = -0.005 }]

# far corner (13, 17) is 12 and 16 um from the tie corner (1, 1)
[[case]]
name = "lu_corner_at_limit"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", 0, 0, 1, 1], ["Activ", 3, 7, 13, 17]]
expect = [{ rule = "LU.b", status = "pass", value = 20.0, margin = 0.0, where = [13, 17] }]

[[case]]
name = "lu_corner_past"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", 0, 0, 1, 1], ["Activ", 3.005, 7, 13.005, 17]]
expect = [{ rule = "LU.b", status = "FAIL", where = [13.005, 17] }]

[[case]]
name = "lu_two_areas"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", 0, 0, 1, 1], ["Activ", 2, 0, 6, 1], ["Activ", 0, 3, 1, 13]]
expect = [{ rule = "LU.b", status = "pass", value = 12.0, margin = 8.0 }]

[[case]]
name = "lu_two_areas_swapped"
shapes = [["Activ", 0, 3, 1, 13], ["Activ", 2, 0, 6, 1], ["pSD", 0, 0, 1, 1], ["Activ", 0, 0, 1, 1]]
expect = [{ rule = "LU.b", status = "pass", value = 12.0, margin = 8.0 }]

# the worst point is the middle of the area, 15 um from every tie in x and y,
# while no corner or edge of the area is more than 15 um from a tie
[[case]]
name = "lu_worst_inside_area"
shapes = [
    ["Activ", 0, 0, 30, 30],
    ["Activ", -1, -1, 0, 0], ["pSD", -1, -1, 0, 0],
    ["Activ", 30, -1, 31, 0], ["pSD", 30, -1, 31, 0],
    ["Activ", -1, 30, 0, 31], ["pSD", -1, 30, 0, 31],
    ["Activ", 30, 30, 31, 31], ["pSD", 30, 30, 31, 31],
]
expect = [{ rule = "LU.b", status = "FAIL", where = [15, 15] }]

# the worst point is halfway between two ties, on no corner of the area
[[case]]
name = "lu_between_ties"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", 0, 0, 1, 1], ["Activ", 41, 0, 42, 1], ["pSD", 41, 0, 42, 1],
          ["Activ", 1.5, 0, 40.5, 1]]
expect = [{ rule = "LU.b", status = "pass", value = 20.0, margin = 0.0 }]

[[case]]
name = "lu_between_ties_past"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", 0, 0, 1, 1], ["Activ", 41.01, 0, 42.01, 1], ["pSD", 41.01, 0, 42.01, 1],
          ["Activ", 1.5, 0, 40.5, 1]]
expect = [{ rule = "LU.b", status = "FAIL", value = 20.005, margin = -0.005 }]

# N+ inside the n-well is an n-tap and is not judged
[[case]]
name = "lu_ntap_ignored"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", 0, 0, 1, 1], ["Activ", 2, 0, 6, 1],
          ["NWell", 30, 0, 60, 10], ["Activ", 50, 2, 51, 3]]
expect = [{ rule = "LU.b", status = "pass", value = 5.0, margin = 15.0 }]

[[case]]
name = "lu_no_tie"
shapes = [["Activ", 0, 0, 5, 1]]
expect = [{ rule = "LU.b", status = "FAIL", note = "no substrate tie" }]

[[case]]
name = "lu_nothing"
shapes = [["Metal1", 0, 0, 5, 1], ["NWell", 10, 0, 20, 10], ["Activ", 12, 2, 13, 3]]
expect = [{ rule = "LU.b", status = "none", note = "no N+ area" }]

# METAL1, 0.22 um BESIDE A LINE WIDER THAN 0.3 um

[[case]]
name = "m1e_past"
shapes = [["Metal1", 0, 0, 1.01, 0.31], ["Metal1", -1, 0.525, 2, 0.685]]
expect = [{ rule = "M1.e", status = "FAIL", value = 0.215, margin = -0.005 }]

[[case]]
name = "m1e_inside"
shapes = [["Metal1", 0, 0, 1.01, 0.31], ["Metal1", -1, 0.53, 2, 0.69]]
expect = [{ rule = "M1.e", status = "pass", value = 0.22, margin = 0.0 }]

# the kit's M1.e also asks for a parallel run of more than 1 um
[[case]]
name = "m1e_run_not_over"
shapes = [["Metal1", 0, 0, 1.0, 0.31], ["Metal1", -1, 0.525, 2, 0.685]]
expect = [{ rule = "M1.e", status = "none", note = "no neighbour" }]

[[case]]
name = "m1e_width_not_over"
shapes = [["Metal1", 0, 0, 2, 0.3], ["Metal1", -1, 0.515, 3, 0.675]]
expect = [{ rule = "M1.e", status = "none", note = "no line wider" }]

[[case]]
name = "m1f_past"
shapes = [["Metal1", 0, 0, 10.01, 10.01], ["Metal1", -1, 10.605, 11, 10.805]]
expect = [{ rule = "M1.f", status = "FAIL", value = 0.595, margin = -0.005 },
          { rule = "M1.e", status = "pass", value = 0.595, margin = 0.375 }]

[[case]]
name = "m1f_inside"
shapes = [["Metal1", 0, 0, 10.01, 10.01], ["Metal1", -1, 10.61, 11, 10.81]]
expect = [{ rule = "M1.f", status = "pass", value = 0.6, margin = 0.0 },
          { rule = "M1.e", status = "pass", value = 0.6, margin = 0.38 }]

[[case]]
name = "m1f_width_under"
shapes = [["Metal1", 0, 0, 10.01, 9.99], ["Metal1", -1, 10.585, 11, 10.785]]
expect = [{ rule = "M1.f", status = "none", note = "no line wider" },
          { rule = "M1.e", status = "pass", value = 0.595, margin = 0.375 }]

[[case]]
name = "m1f_run_under"
shapes = [["Metal1", 0, 0, 10.01, 10.01], ["Metal1", 0, 10.605, 9.99, 10.805]]
expect = [{ rule = "M1.f", status = "none", note = "no neighbour" },
          { rule = "M1.e", status = "pass", value = 0.595, margin = 0.375 }]

# METAL2 TO METAL5, 0.24 um BESIDE A LINE WIDER THAN 0.39 um

[[case]]
name = "m2e_past"
shapes = [["Metal2", 0, 0, 1.01, 0.40], ["Metal2", -1, 0.635, 2, 0.835]]
expect = [{ rule = "Mn.e", status = "FAIL", value = 0.235, margin = -0.005, note = "M2.e" }]

[[case]]
name = "m2e_inside"
shapes = [["Metal2", 0, 0, 1.01, 0.40], ["Metal2", -1, 0.64, 2, 0.84]]
expect = [{ rule = "Mn.e", status = "pass", value = 0.24, margin = 0.0, note = "M2.e" }]

[[case]]
name = "m2e_run_not_over"
shapes = [["Metal2", 0, 0, 1.0, 0.40], ["Metal2", -1, 0.635, 2, 0.835]]
expect = [{ rule = "Mn.e", status = "none", note = "no neighbour" }]

[[case]]
name = "m2e_width_not_over"
shapes = [["Metal2", 0, 0, 2, 0.39], ["Metal2", -1, 0.625, 3, 0.825]]
expect = [{ rule = "Mn.e", status = "none", note = "no line wider" }]

[[case]]
name = "m3e_past"
shapes = [["Metal3", 0, 0, 1.01, 0.40], ["Metal3", -1, 0.635, 2, 0.835]]
expect = [{ rule = "Mn.e", status = "FAIL", value = 0.235, margin = -0.005, note = "M3.e" }]

[[case]]
name = "m3e_inside"
shapes = [["Metal3", 0, 0, 1.01, 0.40], ["Metal3", -1, 0.64, 2, 0.84]]
expect = [{ rule = "Mn.e", status = "pass", value = 0.24, margin = 0.0, note = "M3.e" }]

[[case]]
name = "m4e_past"
shapes = [["Metal4", 0, 0, 1.01, 0.40], ["Metal4", -1, 0.635, 2, 0.835]]
expect = [{ rule = "Mn.e", status = "FAIL", value = 0.235, margin = -0.005, note = "M4.e" }]

[[case]]
name = "m5e_past"
shapes = [["Metal5", 0, 0, 1.01, 0.40], ["Metal5", -1, 0.635, 2, 0.835]]
expect = [{ rule = "Mn.e", status = "FAIL", value = 0.235, margin = -0.005, note = "M5.e" }]

[[case]]
name = "m5e_inside"
shapes = [["Metal5", 0, 0, 1.01, 0.40], ["Metal5", -1, 0.64, 2, 0.84]]
expect = [{ rule = "Mn.e", status = "pass", value = 0.24, margin = 0.0, note = "M5.e" }]

# two wide lines: the kit deck's shielded check does not flag this pair
[[case]]
name = "m2e_both_wide"
shapes = [["Metal2", 0, 0, 3, 0.5], ["Metal2", 0, 0.735, 3, 1.235]]
expect = [{ rule = "Mn.e", status = "FAIL", value = 0.235, margin = -0.005 }]

[[case]]
name = "m2e_both_wide_inside"
shapes = [["Metal2", 0, 0, 3, 0.5], ["Metal2", 0, 0.74, 3, 1.24]]
expect = [{ rule = "Mn.e", status = "pass", value = 0.24, margin = 0.0 }]

[[case]]
name = "m2e_two_pairs"
shapes = [["Metal2", 0, 0, 2, 0.5], ["Metal2", 0, 0.8, 2, 1.0],
          ["Metal2", 10, 0, 12, 0.5], ["Metal2", 10, 0.76, 12, 0.96]]
expect = [{ rule = "Mn.e", status = "pass", value = 0.26, margin = 0.02 }]

[[case]]
name = "m2e_two_pairs_swapped"
shapes = [["Metal2", 10, 0.76, 12, 0.96], ["Metal2", 10, 0, 12, 0.5],
          ["Metal2", 0, 0.8, 2, 1.0], ["Metal2", 0, 0, 2, 0.5]]
expect = [{ rule = "Mn.e", status = "pass", value = 0.26, margin = 0.02 }]

# 0.6 um WHERE WIDTH AND RUN BOTH PASS 10 um

[[case]]
name = "m2f_past"
shapes = [["Metal2", 0, 0, 10.01, 10.01], ["Metal2", -1, 10.605, 11, 10.805]]
expect = [{ rule = "Mn.f", status = "FAIL", value = 0.595, margin = -0.005, note = "M2.f" },
          { rule = "Mn.e", status = "pass", value = 0.595, margin = 0.355 }]

[[case]]
name = "m2f_inside"
shapes = [["Metal2", 0, 0, 10.01, 10.01], ["Metal2", -1, 10.61, 11, 10.81]]
expect = [{ rule = "Mn.f", status = "pass", value = 0.6, margin = 0.0 }]

[[case]]
name = "m2f_width_under"
shapes = [["Metal2", 0, 0, 10.01, 9.99], ["Metal2", -1, 10.585, 11, 10.785]]
expect = [{ rule = "Mn.f", status = "none", note = "no line wider" },
          { rule = "Mn.e", status = "pass", value = 0.595, margin = 0.355 }]

[[case]]
name = "m2f_run_under"
shapes = [["Metal2", 0, 0, 10.01, 10.01], ["Metal2", 0, 10.605, 9.99, 10.805]]
expect = [{ rule = "Mn.f", status = "none", note = "no neighbour" },
          { rule = "Mn.e", status = "pass", value = 0.595, margin = 0.355 }]

# TOPMETAL2, 5 um BESIDE A LINE WIDER THAN 5 um OVER A RUN OF MORE THAN 50 um

[[case]]
name = "tm2_past"
shapes = [["TopMetal2", 0, 0, 50.01, 5.01], ["TopMetal2", -1, 10.005, 51, 12.005]]
expect = [{ rule = "TM2.bR", status = "FAIL", value = 4.995, margin = -0.005 }]

[[case]]
name = "tm2_inside"
shapes = [["TopMetal2", 0, 0, 50.01, 5.01], ["TopMetal2", -1, 10.01, 51, 12.01]]
expect = [{ rule = "TM2.bR", status = "pass", value = 5.0, margin = 0.0 }]

[[case]]
name = "tm2_width_under"
shapes = [["TopMetal2", 0, 0, 50.01, 4.99], ["TopMetal2", -1, 9.985, 51, 11.985]]
expect = [{ rule = "TM2.bR", status = "none", note = "no line wider" }]

[[case]]
name = "tm2_run_under"
shapes = [["TopMetal2", 0, 0, 50.01, 5.01], ["TopMetal2", 0, 10.005, 49.99, 12.005]]
expect = [{ rule = "TM2.bR", status = "none", note = "no neighbour" }]

[[case]]
name = "tm2_under_inductor"
shapes = [["TopMetal2", 0, 0, 50.01, 5.01], ["TopMetal2", -1, 10.005, 51, 12.005], ["IND", -2, -1, 52, 6]]
expect = [{ rule = "TM2.bR", status = "none", note = "no line wider" }]
