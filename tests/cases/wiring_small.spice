* a small extracted netlist in Magic's form, with coupling and resistance-split nodes
.subckt ota_sky130 inp inn out ibias vdd vss
X0 out nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 na vss 2.5f
C1 na out 0.5f
C2 nb__label1xn3 vss 1e-15
C3 nb__label1xt2 VSUBS 0.25f
C4 nc out 4.0e-16
C5 out VSUBS 3f
R0 nb__label1xn3 nb__label1xt2 12.5
.ends
