.SUBCKT nmos_min
M1 s g d b sg13_lv_nmos L=0.13u
+ AS=0.1p AD=0.1p
.ENDS nmos_min
