.subckt cell d g s b dummy top bot
MM1 d g s b sg13_lv_nmos w=1u l=0.5u ng=1
MMD1 s b b b sg13_lv_nmos w=1u l=0.5u ng=1
CC1 top bot cap_cmim w=5u l=5u
Xsub d g s b inner
.ends
