* a reference cell in two levels, as a schematic names it (three Rset units, Rfix, Rb, the follower,
* four reference cascodes and one reference unit)
.subckt gen vddh vss vref idac ibc
XM1 nd vref vs vss sg13_hv_nmos w=4u l=1u ng=1
XR1 vs r1 vss rhigh w=4.24u l=305.8u
XR2 r2 r1 vss rhigh w=4.24u l=305.8u
XR3 r2 vss vss rhigh w=4.24u l=305.8u
XRG nd ng vss rhigh w=1u l=4u
XQ1 idac vbpc x1 vddh sg13_hv_pmos w=4u l=1u ng=1
.ends gen
.subckt dac vddh vss out fb iref ibc
XRF out fb vss rhigh w=4.24u l=305.8u
XRB ibc m vss rhigh w=1u l=158u
XFM vddh iref m vss sg13_hv_nmos w=24u l=0.5u ng=1
XCR1 iref ibc xr1 vss sg13_hv_nmos w=4u l=2u ng=1
XCR2 iref ibc xr2 vss sg13_hv_nmos w=4u l=2u ng=1
XCR3 iref ibc xr3 vss sg13_hv_nmos w=4u l=2u ng=1
XCR4 iref ibc xr4 vss sg13_hv_nmos w=4u l=2u ng=1
XMR1 xr1 m vss vss sg13_hv_nmos w=4u l=40u ng=1
.ends dac
.subckt ref vddh vss vref out fb
Xugen vddh vss vref idac ibc gen
Xdac vddh vss out fb idac ibc dac
.ends ref
