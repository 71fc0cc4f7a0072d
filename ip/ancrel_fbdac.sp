* ancrel_fbdac: feedback current DAC with Rfix and Cff
.subckt ancrel_fbdac vddh vss out fb iref ibc s3 s2 s1 s0

* ---- Rfix and Cff
* Rfix is the Rset unit (1297 um2, 0.145 % against Rset); its substrate capacitance is about 60 fF,
* half of fb's.
XRF out fb vss rhigh w=4.24u l=305.8u               ; Rfix: the Rset unit, 100 kOhm, 1297 um2
* Cff: 26u x 26u = 676 um2 at 1.5 fF/um2 = 1.0 pF; top plate (PLUS) on fb, the bottom plate with its
* larger substrate capacitance on out, which the ea drives.
XCF fb out cap_cmim w=26u l=26u                     ; Cff, 1.0 pF, Rfix * Cff = 100 ns

* ---- Reference, its follower and the cascode bias
* Unit: w=4u l=40u (160 um2), Vov about 0.45 V at 1 uA: sigma(dVt) 0.55 mV * gm/Id 4.4 /V = 0.24 %,
* beta 0.04 %; 4 reference units against 15 sinks: 0.24 % * sqrt(1/4 + 1/15) = 0.14 %.
* The 19 gates (about 10 pF of Cgs) hang on the gate line m, which a follower drives: iref (4 Iu from
* the generator) flows into the reference cascodes' drains, the loop's only high-impedance node; the
* follower XFM takes m to where the reference units carry iref; iref sits a follower's Vgs above m
* (1.9 to 2.0 V), within the generator's copy at VDDH 3.0 V (about 2.2 V) at a slow, hot corner. m's impedance is 1/gm of the follower
* and its bias diode (about 3 kOhm), not 1/gm of the reference (57 kOhm before, a 0.5 to 0.65 us
* time constant that set code_step, the start-up's tail and the recovery after calibration).
* Loop: gm of the four reference units (about 18 uS) into Cc on iref, 1.5 pF: crossover near 2 MHz;
* the second pole, m's 10 pF against the follower's and the diode's gm (about 300 uS), is near 5 MHz.
XFM vddh iref m vss sg13_hv_nmos w=24u l=0.6u ng=1  ; follower: short and wide for a low Vgs (iref 0.2 V inside the copy's compliance at 3.0 V); l=0.5u stopped bod's op
XFB m m vss vss sg13_hv_nmos w=8u l=5u ng=1         ; follower's bias diode: W/L 16x the unit's, 10 to 15 uA; pulls m down when the sinks return charge
XCM iref vss cap_cmim w=31.6u l=31.6u               ; loop's dominant pole, 1.5 pF (1000 um2)
* Cascode bias: 2 Iu from the generator through Rb to m, 0.45 V above m whatever m's corner, so the
* unit Vds (ibc - Vgs of a cascode) is about 0.65 V, above Vov 0.45 V. Rb is rhigh like Rset, so
* 2 Iu * Rb tracks the resistor corner out.
XRB ibc m vss rhigh w=1u l=158u                     ; cascode-bias resistor, 215 kOhm, 0.45 V at 2 Iu
XCR1 iref ibc xr1 vss sg13_hv_nmos w=4u l=2u ng=1   ; reference cascode 1 (same as the sink cascodes)
XCR2 iref ibc xr2 vss sg13_hv_nmos w=4u l=2u ng=1   ; reference cascode 2
XCR3 iref ibc xr3 vss sg13_hv_nmos w=4u l=2u ng=1   ; reference cascode 3
XCR4 iref ibc xr4 vss sg13_hv_nmos w=4u l=2u ng=1   ; reference cascode 4
XMR1 xr1 m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; reference unit 1
XMR2 xr2 m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; reference unit 2
XMR3 xr3 m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; reference unit 3
XMR4 xr4 m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; reference unit 4

* ---- Sinks: unit w=4u l=40u, cascode w=4u l=2u (near weak inversion at 1 uA, Vdsat about 0.1 V;
* the long L gives a high output resistance), one cascode per unit so each runs at the unit density.
* bit 0: 1 unit
XM0A x0a m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 0 unit
XC0A d0 ibc x0a vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 0 cascode
* bit 1: 2 units
XM1A x1a m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 1 unit 1
XC1A d1 ibc x1a vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 1 cascode 1
XM1B x1b m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 1 unit 2
XC1B d1 ibc x1b vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 1 cascode 2
* bit 2: 4 units
XM2A x2a m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 2 unit 1
XC2A d2 ibc x2a vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 2 cascode 1
XM2B x2b m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 2 unit 2
XC2B d2 ibc x2b vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 2 cascode 2
XM2C x2c m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 2 unit 3
XC2C d2 ibc x2c vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 2 cascode 3
XM2D x2d m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 2 unit 4
XC2D d2 ibc x2d vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 2 cascode 4
* bit 3: 8 units
XM3A x3a m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 3 unit 1
XC3A d3 ibc x3a vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 3 cascode 1
XM3B x3b m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 3 unit 2
XC3B d3 ibc x3b vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 3 cascode 2
XM3C x3c m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 3 unit 3
XC3C d3 ibc x3c vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 3 cascode 3
XM3D x3d m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 3 unit 4
XC3D d3 ibc x3d vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 3 cascode 4
XM3E x3e m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 3 unit 5
XC3E d3 ibc x3e vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 3 cascode 5
XM3F x3f m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 3 unit 6
XC3F d3 ibc x3f vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 3 cascode 6
XM3G x3g m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 3 unit 7
XC3G d3 ibc x3g vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 3 cascode 7
XM3H x3h m vss vss sg13_hv_nmos w=4u l=40u ng=1     ; bit 3 unit 8
XC3H d3 ibc x3h vss sg13_hv_nmos w=4u l=2u ng=1    ; bit 3 cascode 8

* ---- Steering: NMOS pairs. The fb side is minimum length and 1 um wide to keep fb's capacitance
* low (R13): in triode at Vgs about 2 V its drop at 8 Iu (12 uA at fast) is a few tens of mV.
* The vddh side is the same size; it runs as a follower, so each bit's drain node sits near
* VDDH - 0.9 V when steered away, and the cascode holds the unit current.
XSF0 fb s0 d0 vss sg13_hv_nmos w=1u l=0.45u ng=1    ; bit 0 to fb
XSV0 vddh s0b d0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit 0 to vddh
XSF1 fb s1 d1 vss sg13_hv_nmos w=1u l=0.45u ng=1    ; bit 1 to fb
XSV1 vddh s1b d1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit 1 to vddh
XSF2 fb s2 d2 vss sg13_hv_nmos w=1u l=0.45u ng=1    ; bit 2 to fb
XSV2 vddh s2b d2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit 2 to vddh
XSF3 fb s3 d3 vss sg13_hv_nmos w=1u l=0.45u ng=1    ; bit 3 to fb
XSV3 vddh s3b d3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit 3 to vddh

* ---- Complements: small hv inverters on VDDH (PMOS twice as wide for a balanced edge)
XIP0 s0b s0 vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 ; inverter s0 -> s0b, pull-up
XIN0 s0b s0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; inverter s0 -> s0b, pull-down
XIP1 s1b s1 vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 ; inverter s1 -> s1b, pull-up
XIN1 s1b s1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; inverter s1 -> s1b, pull-down
XIP2 s2b s2 vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 ; inverter s2 -> s2b, pull-up
XIN2 s2b s2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; inverter s2 -> s2b, pull-down
XIP3 s3b s3 vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 ; inverter s3 -> s3b, pull-up
XIN3 s3b s3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; inverter s3 -> s3b, pull-down
.ends ancrel_fbdac
