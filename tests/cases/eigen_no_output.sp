* Two-stage amplifier whose output node is named o
.subckt amp in o vss
G1 a vss in vss 1m
R1 a vss 100k
C1 a vss 1p
G2 o vss a vss 10m
R2 o vss 10k
C2 o vss 5p
Cc a o 1p
.ends amp

Vin inp 0 dc 0 ac 1
Xamp inp o 0 amp

.control
ac dec 10 1 10g
.endc
.end
