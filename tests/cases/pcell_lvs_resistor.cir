.SUBCKT nmos_min
M1 s g d b sg13_lv_nmos L=0.13u W=0.15u
R1 s d 100
.ENDS nmos_min
