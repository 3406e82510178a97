.SUBCKT nmos_f4
M1 s g1 d b sg13_lv_nmos L=0.5u W=1u
+ AS=0.34p AD=0.19p
M2 d g2 s b sg13_lv_nmos L=0.5u
+ W=1u
M3 s g3 d b sg13_lv_nmos W=1u L=0.5u
M4 d g4 s b sg13_lv_nmos L=0.5u W=1u rfmode=0
.ENDS nmos_f4
