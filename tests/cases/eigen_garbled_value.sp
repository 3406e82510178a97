* Two-stage amplifier with a garbled resistor value
.subckt amp in out vss
G1 a vss in vss 1m
R1 a vss 100k
C1 a vss 1p
G2 out vss a vss 10m
R2 out vss 10kk
C2 out vss 5p
Cc a out 1p
.ends amp

Vin inp 0 dc 0 ac 1
Xamp inp out 0 amp

.control
ac dec 10 1 10g
.endc
.end
