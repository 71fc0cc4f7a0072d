* ANCREL bench fragment: the macro without its sequencer
.param code=0 trim=32 cal=0 iload=0
.func bit(x, k) {floor(x / pwr(2, k)) - 2 * floor(x / pwr(2, k + 1))}
* supplies through their source impedance
rvddh vddh_s vddh 1
vddl_src vddl_s 0 dc {vddl}
rvddl vddl_s vddl 1
* reference: 1.2 V through 1 kohm, 10 pF at the pin (cap_cmim 81.65 um square)
vref_src vref_s 0 dc 1.2
rvref vref_s vref 1k
xcref vref 0 cap_cmim w=81.65u l=81.65u
* output code at VDDH level through 1 kohm
vs0 vsel0_s 0 dc {vdd * bit(code, 0)}
vs1 vsel1_s 0 dc {vdd * bit(code, 1)}
vs2 vsel2_s 0 dc {vdd * bit(code, 2)}
vs3 vsel3_s 0 dc {vdd * bit(code, 3)}
rs0 vsel0_s vsel0 1k
rs1 vsel1_s vsel1 1k
rs2 vsel2_s vsel2 1k
rs3 vsel3_s vsel3 1k
* trim code and cal at VDDL level through 1 kohm
vt0 trim0_s 0 dc {vddl * bit(trim, 0)}
vt1 trim1_s 0 dc {vddl * bit(trim, 1)}
vt2 trim2_s 0 dc {vddl * bit(trim, 2)}
vt3 trim3_s 0 dc {vddl * bit(trim, 3)}
vt4 trim4_s 0 dc {vddl * bit(trim, 4)}
vt5 trim5_s 0 dc {vddl * bit(trim, 5)}
vcal cal_s 0 dc {vddl * cal}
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
