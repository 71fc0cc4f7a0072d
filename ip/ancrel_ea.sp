* ancrel_ea: error amplifier
.subckt ancrel_ea vddh vss inp fb out cal calb cca ccb tp tn ib

* ---- bias from ib (12 uA entering the pin: 12 Iu, for the slew of a code step) ----
XMNB  ib ib vss vss sg13_hv_nmos w=16u l=2u ng=2        $ ib diode, 0.75 uA/sq: Vgs ~0.75 V, L=2u for ro and matching of all NMOS mirrors
XMNB1 vbp1 ib vss vss sg13_hv_nmos w=8u l=2u ng=1       $ 6 uA into the PMOS bias diode (ratio 1/2)
XMPB  vbp1 vbp1 vddh vddh sg13_hv_pmos w=10u l=2u ng=1  $ PMOS bias diode, 6 uA (1.2 uA/sq); all PMOS current sources L=2u
XMNB2 vbp2 ib vss vss sg13_hv_nmos w=4u l=2u ng=1        $ 3 uA into the PMOS cascode bias (vbp2)
XMPC  vbp2 vbp2 rc vddh sg13_hv_pmos w=8u l=0.5u ng=1   $ cascode-bias diode, same current density as the load cascodes XMP6m/p
XMPD  rc vbp2 vddh vddh sg13_hv_pmos w=8u l=6u ng=1     $ triode PMOS: sets ~0.25 V on the mirror sources XMP5m/p (wide-swing)
XMPB2 vbn2 vbp1 vddh vddh sg13_hv_pmos w=5u l=2u ng=1   $ 3 uA into the NMOS cascode bias (vbn2)
XMNA  vbn2 vbn2 qn vss sg13_hv_nmos w=4u l=0.5u ng=1    $ cascode-bias diode, about the current density of the cascodes XMN4m/p
XMNBT qn vbn2 vss vss sg13_hv_nmos w=1u l=4u ng=1       $ triode NMOS: puts the folding nodes near 0.34 V, 0.3 V below the NMOS out gate

* ---- input mux (R8: cal/calb non-overlapping) ----
XMS1 fb calb inm vss sg13_hv_nmos w=1u l=0.45u ng=1     $ inm <- fb in regulation; minimum size: keeps fb capacitance small (R13)
XMS2 inp cal inm vss sg13_hv_nmos w=1u l=0.45u ng=1     $ inm <- inp in cal; gate current only, 1.2 V passes with a 3 V gate

* ---- input stage ----
XMPT  cs vbp1 vddh vddh sg13_hv_pmos w=20u l=2u ng=2    $ tail 12 uA (2x the bias diode): slews 3.5 V/us into the 2.9 pF of Cc
XMP1m tn inm cs vddh sg13_hv_pmos w=60u l=0.4u ng=6     $ input pair, 6.4 uA each (0.04 uA/sq): gm/Id 22, gm1 0.12 mS; WL 24 um2 keeps fb load small
XMP1p tp inp cs vddh sg13_hv_pmos w=60u l=0.4u ng=6     $ (matched to XMP1m); sigma(Vt) ~0.9 mV each, trimmed anyway
XMN3m tn ib vss vss sg13_hv_nmos w=12.8u l=2u ng=2      $ folding sink 9.6 uA (0.8x ib): Is - It/2 + Itrim/2 = 7.2 uA per branch
XMN3p tp ib vss vss sg13_hv_nmos w=12.8u l=2u ng=2      $ (matched to XMN3m), Vdsat ~0.15 V at 0.75 uA/sq
XMN4m a vbn2 tn vss sg13_hv_nmos w=10u l=0.5u ng=1      $ NMOS cascode, 7.2 uA weak inversion: Vdsat ~0.1 V, gn may sit near 0.55 V
XMN4p gn vbn2 tp vss sg13_hv_nmos w=10u l=0.5u ng=1     $ (matched), drain = NMOS output gate
XMP5m vdda x vddh vddh sg13_hv_pmos w=10u l=1u ng=1        $ mirror source 7.2 uA, moderate inversion (Vdsat ~0.15 V); gate from x (low-voltage cascode mirror)
XMP5p y x vddh vddh sg13_hv_pmos w=10u l=1u ng=1        $ (matched to XMP5m)
XMP6m x vbp2 vdda vddh sg13_hv_pmos w=20u l=0.5u ng=2   $ PMOS cascode, weak inversion: Vdsat ~0.1 V, gp may sit 0.5 V below vddh
XMP6p gp vbp2 y vddh sg13_hv_pmos w=20u l=0.5u ng=2     $ (matched), drain = PMOS output gate

* ---- Monticelli class-AB control ----
XMPS1 vbnab vbp1 vddh vddh sg13_hv_pmos w=6u l=2u ng=1    $ 3.6 uA into the NMOS translinear stack
XMNR2 vbnab vbnab kn vss sg13_hv_nmos w=4u l=1u ng=1      $ replica of XMNAB (diode), 3.6 uA: Vgs(XMNO) = Vgs(XMNR1), same body effect
XMNR1 kn kn vss vss sg13_hv_nmos w=12.4u l=0.5u ng=1      $ replica of XMNO, 1/32 (set in simulation: ~200 uA at rest, code 0)
XMPR1 kp kp vddh vddh sg13_hv_pmos w=31u l=0.4u ng=2       $ replica of XMPO, 1/32
XMPR2 vbpab vbpab kp vddh sg13_hv_pmos w=10u l=1u ng=1    $ replica of XMPAB (diode), 3.6 uA
XMNS1 vbpab ib vss vss sg13_hv_nmos w=4.8u l=2u ng=1      $ 3.6 uA out of the PMOS translinear stack
XMNAB gp vbnab gn vss sg13_hv_nmos w=4u l=1u ng=1         $ class-AB pair, NMOS half: about 3.5 uA at rest
XMPAB gn vbpab gp vddh sg13_hv_pmos w=10u l=1u ng=1       $ class-AB pair, PMOS half: about 2.9 uA at rest
XMNF  x vbnab a vss sg13_hv_nmos w=4u l=1u ng=1           $ floating source in the mirror branch: copies the class-AB pair
XMPF  a vbpab x vddh sg13_hv_pmos w=10u l=1u ng=1         $ so both cascode branches see the same drain loads

* ---- output stage ----
XMPO out gp vddh vddh sg13_hv_pmos w=1000u l=0.4u ng=40   $ about 200 uA at rest (0.08 uA/sq): gm/Id ~19; 650 uA at 0.3 V drop still saturated
XMNO out gn vss vss sg13_hv_nmos w=400u l=0.5u ng=16      $ about 200 uA at rest (0.25 uA/sq): gm/Id ~21; gm2 ~7.5 mS summed

* ---- Miller compensation, switched (open in cal) ----
XCCp out ccp cap_cmim w=31u l=31u                       $ Cc to the PMOS gate, ~1.44 pF: 2.9 pF total >= 2 x C1 (1.25 pF); UGB = gm1/(2pi 2.9 pF) ~7 MHz; smaller than 3.4 pF for code_step's slew
XRZp ccp rzp vss rhigh w=2u l=11u                           $ nulling Rz ~7.5 kohm: with the switch, zero near 2 UGB
XTGpn rzp cca gp vss sg13_hv_nmos w=4u l=0.45u ng=1         $ transmission gate, NMOS half (weak at gp ~2.7 V)
XTGpp rzp ccb gp vddh sg13_hv_pmos w=8u l=0.4u ng=1         $ transmission gate, PMOS half: ~1 kohm at gp
XCCn out ccn cap_cmim w=31u l=31u                       $ Cc to the NMOS gate, ~1.44 pF
XRZn ccn rzn vss rhigh w=2u l=11u                           $ nulling Rz ~7.5 kohm
XTGnn rzn cca gn vss sg13_hv_nmos w=4u l=0.45u ng=1         $ transmission gate, NMOS half: ~1 kohm at gn ~0.6 V
XTGnp rzn ccb gn vddh sg13_hv_pmos w=8u l=0.4u ng=1         $ transmission gate, PMOS half (weak at gn)
* in cal the Cc-Rz branches are held at the replica gate voltages (kp ~ gp, kn ~ gn at rest): no
* floating node, and the capacitors reconnect with about the charge they carry in regulation
XPCp rzp calb kp vddh sg13_hv_pmos w=1u l=0.4u ng=1           $ precharge to kp while calb = 0 (minimum size, loads kp only in cal)
XPCn rzn cal kn vss sg13_hv_nmos w=1u l=0.45u ng=1           $ precharge to kn while cal = 1
.ends ancrel_ea
