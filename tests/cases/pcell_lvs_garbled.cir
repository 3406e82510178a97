.SUBCKT nmos_min
M1 s g sg13_lv_nmos L=0.13u W=0.15u
.ENDS nmos_min
