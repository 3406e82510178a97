.SUBCKT nmos_f4
M1 s g1 d b sg13_lv_nmos L=0.5u W=1u
M2 d g2 s b sg13_lv_nmos L=0.5u W=1u
