* the same cell as an extraction writes it: flat, devices renumbered, nets joined by '_', and two
* reference cascodes with their ends named the other way round
.subckt ref vddh vss vref out fb
X0 xugen_r2 vss vss rhigh l=305.8u w=4.24u
X1 out fb vss rhigh l=305.8u w=4.24u
X2 xugen_nd vref xugen_vs vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X3 xugen_r1 xugen_r2 vss rhigh l=305.8u w=4.24u
X4 ibc xdac_m vss rhigh l=158u w=1u
X5 xugen_vs xugen_r1 vss rhigh l=305.8u w=4.24u
X6 xugen_nd xugen_ng vss rhigh l=4u w=1u
X7 xdac_m xdac_m vss vss sg13_hv_nmos w=4u l=40u
X8 xdac_xr1 ibc idac vss sg13_hv_nmos w=4u l=2u
X9 idac ibc xdac_xr2 vss sg13_hv_nmos w=4u l=2u
X10 idac ibc xdac_xr3 vss sg13_hv_nmos w=4u l=2u
X11 xdac_xr4 ibc idac vss sg13_hv_nmos w=4u l=2u
X12 vddh idac xdac_m vss sg13_hv_nmos w=24u l=0.5u
X13 idac xugen_vbpc xugen_x1 vddh sg13_hv_pmos w=4u l=1u
C0 xugen_vs vss 1.5f
.ends ref
