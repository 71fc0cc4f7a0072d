* ancrel_trim: offset-trim current DAC
.subckt ancrel_trim vddh vss ib t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 tp tn
XMD  ib ib vss vss sg13_hv_nmos w=1.5u l=20u ng=1 m=45   $ reference diode, 45 units: 4 uA in, Vgs ~0.75 V; 45 keeps the step under 2.1 mV fast and hot at 3.0 V
* unit: w=1.5u l=20u (30 um2): 89 nA at Vov ~0.15 V, sigma(I) ~1 % per unit; saturated down to
* ~0.25 V so it works from the folding nodes at ~0.35 V; L=20u keeps the diode/unit Vds error small
XMU0 n0 ib vss vss sg13_hv_nmos w=1.5u l=20u ng=1 m=1    $ bit 0, 1 unit
XMU1 n1 ib vss vss sg13_hv_nmos w=1.5u l=20u ng=1 m=2    $ bit 1, 2 units
XMU2 n2 ib vss vss sg13_hv_nmos w=1.5u l=20u ng=1 m=4    $ bit 2, 4 units
XMU3 n3 ib vss vss sg13_hv_nmos w=1.5u l=20u ng=1 m=8    $ bit 3, 8 units
XMU4 n4 ib vss vss sg13_hv_nmos w=1.5u l=20u ng=1 m=16   $ bit 4, 16 units
XMU5 n5 ib vss vss sg13_hv_nmos w=1.5u l=20u ng=1 m=32   $ bit 5, 32 units
* steering switches: minimum hv NMOS (gate at VDDH, source near 0.35 V: drop < 10 mV at 3 uA);
* small so that tp and tn keep little capacitance (folding poles stay far above the UGB)
XSN0 tn t0 n0 vss sg13_hv_nmos w=1u l=0.45u ng=1         $ bit 0 to tn (t0 = 1)
XSP0 tp tb0 n0 vss sg13_hv_nmos w=1u l=0.45u ng=1        $ bit 0 to tp (tb0 = 1)
XSN1 tn t1 n1 vss sg13_hv_nmos w=1u l=0.45u ng=1         $ bit 1 to tn
XSP1 tp tb1 n1 vss sg13_hv_nmos w=1u l=0.45u ng=1        $ bit 1 to tp
XSN2 tn t2 n2 vss sg13_hv_nmos w=1u l=0.45u ng=1         $ bit 2 to tn
XSP2 tp tb2 n2 vss sg13_hv_nmos w=1u l=0.45u ng=1        $ bit 2 to tp
XSN3 tn t3 n3 vss sg13_hv_nmos w=1u l=0.45u ng=1         $ bit 3 to tn
XSP3 tp tb3 n3 vss sg13_hv_nmos w=1u l=0.45u ng=1        $ bit 3 to tp
XSN4 tn t4 n4 vss sg13_hv_nmos w=1u l=0.45u ng=1         $ bit 4 to tn
XSP4 tp tb4 n4 vss sg13_hv_nmos w=1u l=0.45u ng=1        $ bit 4 to tp
XSN5 tn t5 n5 vss sg13_hv_nmos w=1u l=0.45u ng=1         $ bit 5 to tn
XSP5 tp tb5 n5 vss sg13_hv_nmos w=1u l=0.45u ng=1        $ bit 5 to tp
.ends ancrel_trim
