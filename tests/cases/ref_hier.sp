* a reference cell in two levels, as a schematic names it (three Rset units, Rfix, Rb)
.subckt gen vddh vss vref idac
XM1 nd vref vs vss sg13_hv_nmos w=4u l=1u ng=1
XR1 vs r1 vss rhigh w=4.24u l=305.8u
XR2 r2 r1 vss rhigh w=4.24u l=305.8u
XR3 r2 vss vss rhigh w=4.24u l=305.8u
XRG nd ng vss rhigh w=1u l=4u
.ends gen
.subckt dac vddh vss out fb iref
XRF out fb vss rhigh w=4.24u l=305.8u
XRB iref m vss rhigh w=1u l=72u
XMR1 m m vss vss sg13_hv_nmos w=4u l=40u ng=1
.ends dac
.subckt ref vddh vss vref out fb
Xugen vddh vss vref idac gen
Xdac vddh vss out fb idac dac
.ends ref
