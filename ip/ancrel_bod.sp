* ancrel_bod: brown-out detector
.subckt ancrel_bod vddh vss vref ib ok

* ---- bias: the ib pin sinks into an NMOS diode of two units (2 um x 4 um, 1 uA each) ----
XMB1 ib ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ diode unit 1 of 2: Vgs about 0.85 V at 2 uA, keeps the pin <= 1.5 V at 2.5 V slow
XMB2 ib ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ diode unit 2 of 2: separate instance so each unit draws its own mismatch
XCW1 ib vss cparasitic c=20f $ wire load estimate: the ib line from the generator

* ---- divider: 40 identical rhigh units, body to vss ----
XRH1 vddh h vss rhigh w=4u l=150u $ hysteresis unit: shorted by XMH while ok = 1 (2.5 % of the string: 71 mV at VDDH)
XRT1 h dt1 vss rhigh w=4u l=150u $ top string unit 1 of 22: 4 um wide so the 0.01 um width error is 0.25 % a unit
XRT2 dt1 dt2 vss rhigh w=4u l=150u $ top unit 2: same geometry as every unit (ratio-metric trip)
XRT3 dt2 dt3 vss rhigh w=4u l=150u $ top unit 3
XRT4 dt3 dt4 vss rhigh w=4u l=150u $ top unit 4
XRT5 dt4 dt5 vss rhigh w=4u l=150u $ top unit 5
XRT6 dt5 dt6 vss rhigh w=4u l=150u $ top unit 6
XRT7 dt6 dt7 vss rhigh w=4u l=150u $ top unit 7
XRT8 dt7 dt8 vss rhigh w=4u l=150u $ top unit 8
XRT9 dt8 dt9 vss rhigh w=4u l=150u $ top unit 9
XRT10 dt9 dt10 vss rhigh w=4u l=150u $ top unit 10
XRT11 dt10 dt11 vss rhigh w=4u l=150u $ top unit 11
XRT12 dt11 dt12 vss rhigh w=4u l=150u $ top unit 12
XRT13 dt12 dt13 vss rhigh w=4u l=150u $ top unit 13
XRT14 dt13 dt14 vss rhigh w=4u l=150u $ top unit 14
XRT15 dt14 dt15 vss rhigh w=4u l=150u $ top unit 15
XRT16 dt15 dt16 vss rhigh w=4u l=150u $ top unit 16
XRT17 dt16 dt17 vss rhigh w=4u l=150u $ top unit 17
XRT18 dt17 dt18 vss rhigh w=4u l=150u $ top unit 18
XRT19 dt18 dt19 vss rhigh w=4u l=150u $ top unit 19
XRT20 dt19 dt20 vss rhigh w=4u l=150u $ top unit 20
XRT21 dt20 dt21 vss rhigh w=4u l=150u $ top unit 21
XRT22 dt21 tap vss rhigh w=4u l=150u $ top unit 22: 22 + 17 = 39 units, 17/39 = 0.4359 = 1.2 V / 2.753 V
XRB1 tap db1 vss rhigh w=4u l=150u $ bottom string unit 1 of 17: 600 um2 a unit, 0.2 % sheet sigma each
XRB2 db1 db2 vss rhigh w=4u l=150u $ bottom unit 2
XRB3 db2 db3 vss rhigh w=4u l=150u $ bottom unit 3
XRB4 db3 db4 vss rhigh w=4u l=150u $ bottom unit 4
XRB5 db4 db5 vss rhigh w=4u l=150u $ bottom unit 5
XRB6 db5 db6 vss rhigh w=4u l=150u $ bottom unit 6
XRB7 db6 db7 vss rhigh w=4u l=150u $ bottom unit 7
XRB8 db7 db8 vss rhigh w=4u l=150u $ bottom unit 8
XRB9 db8 db9 vss rhigh w=4u l=150u $ bottom unit 9
XRB10 db9 db10 vss rhigh w=4u l=150u $ bottom unit 10
XRB11 db10 db11 vss rhigh w=4u l=150u $ bottom unit 11
XRB12 db11 db12 vss rhigh w=4u l=150u $ bottom unit 12
XRB13 db12 db13 vss rhigh w=4u l=150u $ bottom unit 13
XRB14 db13 db14 vss rhigh w=4u l=150u $ bottom unit 14
XRB15 db14 db15 vss rhigh w=4u l=150u $ bottom unit 15
XRB16 db15 db16 vss rhigh w=4u l=150u $ bottom unit 16
XRB17 db16 vss vss rhigh w=4u l=150u $ bottom unit 17
XMH h okb vddh vddh sg13_hv_pmos w=8u l=0.4u ng=1 $ hysteresis switch: about 1 kOhm on (0.05 % of the 2 MOhm string, 1 mV of trip)
XCW2 tap vss cparasitic c=20f $ wire load estimate: the tap line across the resistor array

* ---- comparator: tap against vref ----
XMT ntail ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ tail: one diode unit, 1 uA typical (0.69 uA slow, 1.53 uA fast)
XMI1 o1a tap ntail vss sg13_hv_nmos w=10u l=4u ng=1 $ input (tap): 40 um2, sigma(Vt) 1.1 mV a device, 1.57 mV the pair; weak inversion at 0.5 uA for gm/Id
XMI2 o1 vref ntail vss sg13_hv_nmos w=10u l=4u ng=1 $ input (vref): matched to XMI1
XML1 o1a o1a vddh vddh sg13_hv_pmos w=2u l=4u ng=1 $ mirror diode: 8 um2, its mismatch x gm_p/gm_n (about 0.2) is 0.35 mV; small C for speed
XML2 o1 o1a vddh vddh sg13_hv_pmos w=2u l=4u ng=1 $ mirror output: o1 high when tap > vref
XMCL o1 vd vss vss sg13_hv_nmos w=1u l=1u ng=1 $ clamp: vd high (ib or Vref absent) pulls o1 low, so o2 is high and cmp = 0, a defined state
XM2P o2 o1 vddh vddh sg13_hv_pmos w=2u l=4u ng=1 $ second stage: load geometry, 0.5 uA at the balance point
XM2N o2 ib vss vss sg13_hv_nmos w=2u l=8u ng=1 $ second-stage sink: half a diode unit, 0.5 uA typical
XI1P cmp o2 vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ inverter: cmp = 1 when tap > vref
XI1N cmp o2 vss vss sg13_hv_nmos w=1u l=1u ng=1 $ inverter NMOS: L = 1 um lowers the threshold toward the weak sink's swing

* ---- Vref present (R5): threshold from an NMOS Vgs, not from Vref ----
XRV vddh vd vss rhigh w=0.5u l=1000u $ 3 MOhm pull-up: 1.1 uA with Vref present at 3.3 V
XMV1 vd vref xv vss sg13_hv_nmos w=0.5u l=3u ng=1 $ sense: W/L 1/6 sinks the 0.55 uA mid-supply pull-up current at Vref about 0.9 V
XMV2 xv ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ ib copy in series: limits to about 1 uA; vd stays high when ib is absent
XMV3 xv ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ second unit: the copy (2 uA) exceeds the pull-up current at every corner
XI2P vpres vd vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ inverter: vpres = 1 when vd is low (Vref present, ib flowing)
XI2N vpres vd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ inverter NMOS
XCW3 vref vss cparasitic c=20f $ wire load estimate: the vref line to this block

* ---- ok = cmp AND vpres; okb drives the hysteresis switch ----
XG1P okb cmp vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND pull-up A
XG2P okb vpres vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND pull-up B
XG1N okb cmp xg vss sg13_hv_nmos w=2u l=0.45u ng=1 $ NAND series NMOS A: twice the width for the two-high stack
XG2N xg vpres vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ NAND series NMOS B
XO1P ok okb vddh vddh sg13_hv_pmos w=4u l=0.4u ng=1 $ output driver: ok to the level shifter (about 30 fF with the wire)
XO1N ok okb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ output driver NMOS
XCW4 ok vss cparasitic c=20f $ wire load estimate: the ok line to the level shifter

* ---- wire load estimates on the internal nets (without them the trip's edge had no time scale:
* ngspice's step fell to 1e-19 s in the bod bench, slow sample 6, and with only the first six at
* the rising trip, typ samples 3 to 5) ----
XCW5 o1 vss cparasitic c=5f $ wire load estimate: first-stage output to the second stage (about 25 um)
XCW6 o2 vss cparasitic c=5f $ wire load estimate: second-stage output to the inverter
XCW7 cmp vss cparasitic c=5f $ wire load estimate: cmp to the NAND
XCW8 h vss cparasitic c=10f $ wire load estimate: the string's top to the hysteresis switch (about 50 um)
XCW9 okb vss cparasitic c=5f $ wire load estimate: okb to the output driver and the hysteresis switch
XCW10 vd vss cparasitic c=5f $ wire load estimate: the Vref-present sense node to its inverter
XCW11 vpres vss cparasitic c=5f $ wire load estimate: vpres to the NAND (about 25 um)
XCW12 xg vss cparasitic c=2f $ wire load estimate: the NAND's stack node
XCW13 o1a vss cparasitic c=5f $ wire load estimate: the mirror's gate line
XCW14 ntail vss cparasitic c=5f $ wire load estimate: the pair's tail
XCW15 xv vss cparasitic c=2f $ wire load estimate: the Vref-present stack node
.ends ancrel_bod
