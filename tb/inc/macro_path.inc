* ANCREL bench fragment: the macro without its sequencer, driven along a path
* Each state of the bench stands at a whole number of the path source. The pins ramp linearly
* between states, so that a DC sweep along the path starts each point from the last one's
* solution: a cold operating point takes about 6 s on this macro, a point continued from its
* neighbour a few milliseconds.
.func bit(x, k) {floor(x / pwr(2, k)) - 2 * floor(x / pwr(2, k + 1))}
.param trim_held=32
vpath path 0 dc 0

* supplies through their source impedance
vddh_src vddh_s 0 dc {vdd}
rvddh vddh_s vddh 1
vddl_src vddl_s 0 dc {vddl}
rvddl vddl_s vddl 1

* reference: 1.2 V through 1 kohm, 10 pF at the pin (cap_cmim 81.65 um square)
vref_src vref_s 0 dc 1.2
rvref vref_s vref 1k
xcref vref 0 cap_cmim w=81.65u l=81.65u

* output code, trim code and cal through 1 kohm, and the load current, along the path
.include trim_dc_path.inc
rs0 vsel0_s vsel0 1k
rs1 vsel1_s vsel1 1k
rs2 vsel2_s vsel2 1k
rs3 vsel3_s vsel3 1k

rt0 trim0_s trim_l0 1k
rt1 trim1_s trim_l1 1k
rt2 trim2_s trim_l2 1k
rt3 trim3_s trim_l3 1k
rt4 trim4_s trim_l4 1k
rt5 trim5_s trim_l5 1k
rcal cal_s cal_l 1k

* the logic's inputs load cmp_l and ok_l (kit buffers, as in the sequencer's benches)
xbcmp cmp_b cmp_l vddl 0 sg13g2_buf_1
xbok ok_b ok_l vddl 0 sg13g2_buf_1

* output load: 50 pF cap_cmim (182.6 um square)
xcl vout 0 cap_cmim w=182.6u l=182.6u
