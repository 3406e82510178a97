# Device values of M2b for tests/test_linear.py, as ngspice prints them for the
# SG13G2 PSP model by OSDI: cgs and every other intrinsic cxy off the diagonal
# is -dQx/dVy, so positive where BSIM4's is negative. The overlaps and
# junctions are apart, and there is no gate-bulk overlap. SI units (A, S, F).
# The same device is in linear_sky130.toml in BSIM4's signs.

[device.M2b]
ids = 200e-6
gm = 3e-3
gds = 30e-6
vth = 0.4
vdss = 0.1
cgg = 250e-15
cgs = 200e-15
cgd = 1e-15
cdd = 1e-15
cgsol = 25e-15
cgdol = 26e-15
cjd = 16e-15
cjs = 17e-15
gmb = 0.6e-3
cgb = 49e-15
cdg = 80e-15
cdb = 10e-15
csd = 2e-15
cbg = 40e-15
cbd = 3e-15
cbs = 6e-15
