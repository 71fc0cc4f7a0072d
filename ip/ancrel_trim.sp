* ancrel_trim: 6-bit offset-trim current DAC of the ANCREL error amplifier (first cut).
* ib (4 Iu = 4 uA typical, entering the pin) sinks into a diode of 43 unit devices, so one unit
* carries 4/43 Iu = 93 nA typical. Bit k is one kit device of 2^k units (m = 2^k) whose current
* is steered by a pair of NMOS switches: t_k = 1 sends it to tn (mirror-branch folding node,
* lowers VOUT), tb_k = 1 to tp (output-branch folding node, raises VOUT). The 63 units always
* flow, so the folding branches keep their current at every code. Input-referred step
* 2 x 93 nA / gm1 (0.12 mS) ~ 1.75 mV; span +-63 x 93 nA / gm1 ~ +-55 mV typical (the count 43
* was set in trim_sweep: 38 gave +-62 mV).
* Rising code lowers VOUT in cal; reset code 100000 gives -1 unit (about -0.9 mV), the middle.
* Current drawn: 4 uA (ib) + 63 units = 5.9 uA typical, from tp/tn (the ea's folding branches).
.subckt ancrel_trim vddh vss ib t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 tp tn
XMD  ib ib vss vss sg13_hv_nmos w=1.5u l=20u ng=1 m=43   $ reference diode, 43 units: 4 uA in, Vgs ~0.75 V
* unit: w=1.5u l=20u (30 um2): 93 nA at Vov ~0.15 V, sigma(I) ~1 % per unit; saturated down to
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
