# Device values for tests/test_operating.py, as ngspice prints them for the
# sky130 BSIM4 model inside its wrapper: intrinsic cgs and cgd negative,
# overlaps and junctions apart. Every device has its own round numbers, so a
# device taken for another moves the node values. SI units (A, S, F).

[device.M1b]
id = 100e-6
gm = 1.2e-3
gds = 10e-6
vth = 0.5
vdsat = 0.1
cgg = 500e-15
cgs = -300e-15
cgd = -2e-15
cdd = 1e-15
cgso = 20e-15
cgdo = 21e-15
cgbo = 0.5e-15
capbd = 40e-15
capbs = 41e-15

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

[device.M3b]
id = 200e-6
gm = 2e-3
gds = 40e-6
vth = 0.5
vdsat = 0.12
cgg = 400e-15
cgs = -320e-15
cgd = -3e-15
cdd = 2e-15
cgso = 35e-15
cgdo = 36e-15
cgbo = 0.5e-15
capbd = 30e-15
capbs = 31e-15

[device.M4]
id = 450e-6
gm = 6e-3
gds = 200e-6
vth = 0.4
vdsat = 0.1
cgg = 60e-15
cgs = -40e-15
cgd = -4e-15
cdd = 3e-15
cgso = 9e-15
cgdo = 10e-15
cgbo = 1e-15
capbd = 12e-15
capbs = 13e-15

[device.M5]
id = 450e-6
gm = 4e-3
gds = 300e-6
vth = 0.5
vdsat = 0.2
cgg = 700e-15
cgs = -500e-15
cgd = -5e-15
cdd = 4e-15
cgso = 43e-15
cgdo = 44e-15
cgbo = 0.5e-15
capbd = 45e-15
capbs = 46e-15

[device.M6b]
id = 300e-6
gm = 3.5e-3
gds = 20e-6
vth = 0.6
vdsat = 0.15
cgg = 900e-15
cgs = -700e-15
cgd = -6e-15
cdd = 5e-15
cgso = 22e-15
cgdo = 23e-15
cgbo = 0.5e-15
capbd = 24e-15
capbs = 25e-15

[device.M7b]
id = 200e-6
gm = 2.5e-3
gds = 50e-6
vth = 0.5
vdsat = 0.15
cgg = 1200e-15
cgs = -900e-15
cgd = -7e-15
cdd = 6e-15
cgso = 47e-15
cgdo = 48e-15
cgbo = 0.5e-15
capbd = 49e-15
capbs = 50e-15
