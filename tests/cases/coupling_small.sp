* a small extraction: one pair written as two capacitors, the supplies, and a continuation line
.subckt small vddh vss fb out
X0 out fb vss rhigh l=305.8u w=4.24u
Cw0 xdac_m vss 4.5e-13
Cw1 xdac_m out 2e-15
Cw2 idac xdac_m 1.5f
Cw3 out xdac_m 1.5e-15
Cw4 xdac_m s0
+ 0.25f
Cw5 idac vddh 3e-15
Cw6 fb out 2.2e-15
.ends small
