# Device values of M2b for tests/test_linear.py, as ngspice prints them for the
# sky130 BSIM4 model inside its wrapper: every intrinsic cxy is dQx/dVy, so
# cgs, cgd and cgb are negative, and the overlaps and junctions are apart.
# SI units (A, S, F). The same device is in linear_sg13g2.toml in PSP's signs.

[device.M2b]
id = 200e-6
gm = 3e-3
gds = 30e-6
vth = 0.6
vdsat = 0.1
cgg = 250e-15
cgs = -200e-15
cgd = -1e-15
cdd = 1e-15
cgso = 25e-15
cgdo = 26e-15
cgbo = 0.5e-15
capbd = 16e-15
capbs = 17e-15
gmbs = 0.6e-3
cgb = -49e-15
cdg = -80e-15
cdb = -10e-15
csd = -2e-15
cbg = -40e-15
cbd = -3e-15
cbs = -6e-15
