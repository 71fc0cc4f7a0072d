* ancrel_ugen: unit-current generator
.subckt ancrel_ugen vddh vss vref idac ibc ibea ibtrm ibbod

* ---- OTA: NMOS pair, PMOS mirror load, output ng. Non-inverting input vref, inverting input vs.
* Pair 48u x 8u = 384 um2 each: sigma(Vt) = 7 mV um / sqrt(384 um2) = 0.36 mV a device, 0.51 mV the
* pair, 0.04 % of VREF and so of the gain; weak inversion at 0.5 uA.
XM1 na vref tail vss sg13_hv_nmos w=48u l=8u ng=1   ; pair, vref side: 384 um2, sigma(Vt) 0.36 mV a device
XM2 ng vs tail vss sg13_hv_nmos w=48u l=8u ng=1     ; pair, Rset side: matched to XM1
* Load in strong inversion (Vov about 0.45 V): gm about 0.15 of the pair's, so its 1.0 mV sigma
* adds 0.15 mV at the input; 20 um2 keeps the mirror pole (about 4 MHz) above the loop crossover.
XM3 na na vddh vddh sg13_hv_pmos w=2u l=10u ng=1    ; mirror diode, long L for low gm and high ro
XM4 ng na vddh vddh sg13_hv_pmos w=2u l=10u ng=1    ; mirror output, matched to XM3
XMT tail vbn vss vss sg13_hv_nmos w=2u l=8u ng=1    ; tail, 1 Iu from the vbn diode (same size)
* Dominant pole at ng: 1.5 pF (1000 um2 at 1.5 fF/um2) puts the crossover near 1.5 MHz, below the
* mirror pole and far below the follower-source pole (tens of MHz).
XCC ng vss cap_cmim w=31.6u l=31.6u                 ; compensation, 1.5 pF
* Gate resistor, about 5.7 kOhm: with the follower's ~10 fF gate its pole is above 1 GHz. It splits
* ng from the follower gate ngf so that the ugen_ac bench can place its loop probe across it.
XRG ng ngf vss rhigh w=1u l=4u                      ; loop-probe point, electrically inert

* ---- Follower and Rset
XMF nd ngf vs vss sg13_hv_nmos w=4u l=1u ng=1       ; follower: small (gate ~10 fF), weak inversion, gm ~30 uS
* Unit 4.24u x 305.8u (1297 um2): 5 %um / sqrt(1297 um2) = 0.14 % a unit, so Rfix against the twelve
* is 0.145 %, the gain's largest part; a larger Rfix would put fb over its capacitance budget.
XR1 vs r1 vss rhigh w=4.24u l=305.8u                ; Rset unit 1 of 12: the Rfix unit, 100 kOhm, 1297 um2
XR2 r1 r2 vss rhigh w=4.24u l=305.8u                ; Rset unit 2
XR3 r2 r3 vss rhigh w=4.24u l=305.8u                ; Rset unit 3
XR4 r3 r4 vss rhigh w=4.24u l=305.8u                ; Rset unit 4
XR5 r4 r5 vss rhigh w=4.24u l=305.8u                ; Rset unit 5
XR6 r5 r6 vss rhigh w=4.24u l=305.8u                ; Rset unit 6
XR7 r6 r7 vss rhigh w=4.24u l=305.8u                ; Rset unit 7
XR8 r7 r8 vss rhigh w=4.24u l=305.8u                ; Rset unit 8
XR9 r8 r9 vss rhigh w=4.24u l=305.8u                ; Rset unit 9
XR10 r9 r10 vss rhigh w=4.24u l=305.8u              ; Rset unit 10
XR11 r10 r11 vss rhigh w=4.24u l=305.8u             ; Rset unit 11
XR12 r11 vss vss rhigh w=4.24u l=305.8u             ; Rset unit 12, to ground

* ---- PMOS units: W/L 1/4, Vov about 0.55 V at 1 uA, gm/Id about 3.5 /V, so
*      sigma = sqrt((4.5 mV um * 3.5/V)^2 + (0.4 %um)^2) / sqrt(W L).
* The master and the four idac units set the gain (idac against Iu): w=10u l=40u (400 um2),
* 0.081 % a unit, idac against the diode 0.091 %. Not larger: the 24 gates on nd (about 8 pF with
* these units) are charged by the master's gm alone, and its time constant sets how far the
* copies lag Iu after a supply ramp; with 576 um2 units ugen_startup read 1.12 % at 3.0 V, ss,
* 85 C (schematic), 0.20 % with 400 um2. The bias copies need a few percent only:
* w=2.9u l=12u (35 um2), 0.3 % a unit, whose small gates keep the load on nd, and so the
* generator's settling, low. 2.9 um in place of 3 um takes out the 3.4 % that the short length adds.
* Cascode: w=4u l=1u, near weak inversion at 1 uA (Vdsat about 0.15 V), one per unit so that all
* cascodes run at the same current density and every unit drain xN sits at the same voltage.
* Diode (master), its gate nd from the cascode drain:
XP0 x0 nd vddh vddh sg13_hv_pmos w=10u l=40u ng=1   ; master unit, carries Iu: precision unit, 400 um2
XQ0 nd vbpc x0 vddh sg13_hv_pmos w=4u l=1u ng=1     ; master cascode
* idac = 4 Iu: the precision copy (fbdac reference)
XP1 x1 nd vddh vddh sg13_hv_pmos w=10u l=40u ng=1   ; idac unit 1: precision unit, 400 um2
XQ1 idac vbpc x1 vddh sg13_hv_pmos w=4u l=1u ng=1   ; idac cascode 1
XP2 x2 nd vddh vddh sg13_hv_pmos w=10u l=40u ng=1   ; idac unit 2: precision unit, 400 um2
XQ2 idac vbpc x2 vddh sg13_hv_pmos w=4u l=1u ng=1   ; idac cascode 2
XP3 x3 nd vddh vddh sg13_hv_pmos w=10u l=40u ng=1   ; idac unit 3: precision unit, 400 um2
XQ3 idac vbpc x3 vddh sg13_hv_pmos w=4u l=1u ng=1   ; idac cascode 3
XP4 x4 nd vddh vddh sg13_hv_pmos w=10u l=40u ng=1   ; idac unit 4: precision unit, 400 um2
XQ4 idac vbpc x4 vddh sg13_hv_pmos w=4u l=1u ng=1   ; idac cascode 4
* ibea = 12 Iu: the amplifier's bias (its slew sets code_step at slow)
XP5 x5 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1   ; ibea unit 1
XQ5 ibea vbpc x5 vddh sg13_hv_pmos w=4u l=1u ng=1   ; ibea cascode 1
XP6 x6 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1   ; ibea unit 2
XQ6 ibea vbpc x6 vddh sg13_hv_pmos w=4u l=1u ng=1   ; ibea cascode 2
XP7 x7 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1   ; ibea unit 3
XQ7 ibea vbpc x7 vddh sg13_hv_pmos w=4u l=1u ng=1   ; ibea cascode 3
XP8 x8 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1   ; ibea unit 4
XQ8 ibea vbpc x8 vddh sg13_hv_pmos w=4u l=1u ng=1   ; ibea cascode 4
XP9 x9 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1   ; ibea unit 5
XQ9 ibea vbpc x9 vddh sg13_hv_pmos w=4u l=1u ng=1   ; ibea cascode 5
XP10 x10 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibea unit 6
XQ10 ibea vbpc x10 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibea cascode 6
XP11 x11 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibea unit 7
XQ11 ibea vbpc x11 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibea cascode 7
XP12 x12 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibea unit 8
XQ12 ibea vbpc x12 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibea cascode 8
XP13 x13 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibea unit 9
XQ13 ibea vbpc x13 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibea cascode 9
XP14 x14 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibea unit 10
XQ14 ibea vbpc x14 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibea cascode 10
XP24 x24 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibea unit 11
XQ24 ibea vbpc x24 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibea cascode 11
XP25 x25 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibea unit 12
XQ25 ibea vbpc x25 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibea cascode 12
* ibtrm = 4 Iu
XP15 x15 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibtrm unit 1
XQ15 ibtrm vbpc x15 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibtrm cascode 1
XP16 x16 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibtrm unit 2
XQ16 ibtrm vbpc x16 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibtrm cascode 2
XP17 x17 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibtrm unit 3
XQ17 ibtrm vbpc x17 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibtrm cascode 3
XP18 x18 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibtrm unit 4
XQ18 ibtrm vbpc x18 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibtrm cascode 4
* ibbod = 2 Iu
XP19 x19 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibbod unit 1
XQ19 ibbod vbpc x19 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibbod cascode 1
XP20 x20 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibbod unit 2
XQ20 ibbod vbpc x20 vddh sg13_hv_pmos w=4u l=1u ng=1 ; ibbod cascode 2
* ibc = 2 Iu: the DAC's cascode bias (through its Rb)
XP22 x22 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibc unit 1
XQ22 ibc vbpc x22 vddh sg13_hv_pmos w=4u l=1u ng=1  ; ibc cascode 1
XP23 x23 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1 ; ibc unit 2
XQ23 ibc vbpc x23 vddh sg13_hv_pmos w=4u l=1u ng=1  ; ibc cascode 2
* Internal bias copy: 1 Iu into the NMOS diode vbn (OTA tail and cascode-bias sink)
XP21 x21 nd vddh vddh sg13_hv_pmos w=2.9u l=12u ng=1  ; bias unit: Iu into the vbn diode
XQ21 vbn vbpc x21 vddh sg13_hv_pmos w=4u l=1u ng=1  ; bias cascode
XNB vbn vbn vss vss sg13_hv_nmos w=2u l=8u ng=1     ; NMOS bias diode, Vov about 0.3 V at 1 uA

* ---- Cascode bias: a long PMOS diode at Iu; |Vgs| of XPB minus |Vgs| of a cascode sets the
* units' Vds at about 0.75 V, above their 0.6 V Vov, and tracks the units over corners.
XPB vbpc vbpc vddh vddh sg13_hv_pmos w=1u l=17u ng=1 ; cascode-bias diode, Vov about 1.1 V at 1 uA
XNS vbpc vbn vss vss sg13_hv_nmos w=2u l=8u ng=1    ; its 1 Iu sink, a copy of the vbn diode

* ---- Start-up: a bounded current, on while vs (Iu * Rset) is low. A weak pull-up feeds the diode
* XSC, so su sits near 0.8 V; XS3 and XS4 mirror it (about 10x and 2x the pull-up current). XS3 pulls
* the diode node nd down with about 3 uA, which the master unit supplies at a normal Vsg, so nd (the
* follower's drain) keeps its headroom; the PMOS copies then bias the OTA tail through vbn and the
* OTA drives the follower on. XS4 biases the cascode-bias diode before its own Iu sink runs. Once vs
* passes the sense device's threshold (0.6 to 0.75 V) XSD pulls su to ground and both turn off; the
* OTA takes vs to Vref. XSD2 turns the start-up down once the copies themselves run, so without Vref
* (vs held at 0 V) every copy stays near 0.45 to 0.55 uA instead of 5 Iu (F5). That level is kept
* well below Iu (about 0.7 uA at slow): when a late Vref arrives, the follower draws the current that
* charges Rset's capacitance from nd, and from 0.59 uA this took the copies 9 % above Iu for 10 us.
* No capacitor holds state: after a dip su returns at once (R7).
XSP su vss vddh vddh sg13_hv_pmos w=0.5u l=100u ng=1 ; weak pull-up, 0.2 to 0.5 uA over corners
XSC su su vss vss sg13_hv_nmos w=1u l=10u ng=1       ; clamp diode, the start-up current's reference
XSD su vs vss vss sg13_hv_nmos w=1u l=2u ng=1        ; sense: at vs = Vref it sinks >> the pull-up
XSD2 su vbn vss vss sg13_hv_nmos w=1u l=4.5u ng=1   ; copy sense, 0.89 the W/L of XNB: copies near 0.45 uA at slow without Vref
XS3 nd su vss vss sg13_hv_nmos w=10u l=10u ng=1      ; 10x XSC: about 3 uA from nd, bounded
XS4 vbpc su vss vss sg13_hv_nmos w=2u l=10u ng=1     ; 2x XSC: biases the cascode-bias diode XPB
.ends ancrel_ugen
