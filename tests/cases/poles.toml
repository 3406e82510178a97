# Cases for tiles/ota/poles.py, SI units (S, ohm, F).

# Cm = 2 pF against a 6 pF load, so the two readings of (34) part. gm2, gm3,
# gm4, c_b, Cm and c_load are the design review's case. The rest are chosen
# for a folded cascode at these currents: gm2 r_a and gm3 r_c of 40 keep p1
# within a few percent of (22), and node capacitances of 0.1 pF on A and C
# keep p2 and z1 within 10 % of (33) and (35).
[case.cm_below_load]
gm1 = 1.5e-3
gm2 = 2e-3
gm3 = 2e-3
gm4 = 4e-3
r_a = 20e3
r_b = 500e3
r_c = 20e3
r_load = 20e3
c_a = 0.1e-12
c_b = 0.15e-12
c_c = 0.1e-12
c_load = 6e-12
cm_a = 1e-12
cm_c = 1e-12

# Table 1 of the paper with gm1 raised from 4.45 to 7.8 mA/V, which puts the
# first unity crossing at 249 MHz. The peak of the lightly damped pair then
# lifts the gain back above unity near 800 MHz.
[case.r2_250mhz]
gm1 = 7.8e-3
gm2 = 3.72e-3
gm3 = 3.04e-3
gm4 = 8.54e-3
r_a = 2.27e3
r_b = 37.6e3
r_c = 1.55e3
r_load = 2.35e3
c_a = 0.35e-12
c_b = 0.25e-12
c_c = 0.25e-12
c_load = 6e-12
cm_a = 3e-12
cm_c = 3e-12
