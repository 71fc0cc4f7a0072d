ANCREL gain_parts: parts of the code-15 gain error
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
.control
* Rset, Rfix and Rb currents are the flow vectors of the rhigh devices, which ngspice keeps only
* when saved by name.
save v(vout) v(vref) v(xdut.fb) v(xdut.xloop.xugen.vs)
save v(xdut.xloop.xugen.r1) v(xdut.xloop.xugen.r2) v(xdut.xloop.xugen.r3) v(xdut.xloop.xugen.r4)
save v(xdut.xloop.xugen.r5) v(xdut.xloop.xugen.r6) v(xdut.xloop.xugen.r7) v(xdut.xloop.xugen.r8)
save v(xdut.xloop.xugen.r9) v(xdut.xloop.xugen.r10) v(xdut.xloop.xugen.r11)
save n.xdut.xloop.xugen.xr1.nr1#flow(b_re1) n.xdut.xloop.xugen.xr2.nr1#flow(b_re1)
save n.xdut.xloop.xugen.xr3.nr1#flow(b_re1) n.xdut.xloop.xugen.xr4.nr1#flow(b_re1)
save n.xdut.xloop.xugen.xr5.nr1#flow(b_re1) n.xdut.xloop.xugen.xr6.nr1#flow(b_re1)
save n.xdut.xloop.xugen.xr7.nr1#flow(b_re1) n.xdut.xloop.xugen.xr8.nr1#flow(b_re1)
save n.xdut.xloop.xugen.xr9.nr1#flow(b_re1) n.xdut.xloop.xugen.xr10.nr1#flow(b_re1)
save n.xdut.xloop.xugen.xr11.nr1#flow(b_re1) n.xdut.xloop.xugen.xr12.nr1#flow(b_re1)
save n.xdut.xloop.xdac.xrf.nr1#flow(b_re1) n.xdut.xloop.xdac.xrb.nr1#flow(b_re1)

* regulate at code 15, no load
alterparam cal=0
alterparam code=15
alterparam trim=32
reset
op

* add up the Rset units, R = V / I of each
let vs = v(xdut.xloop.xugen.vs)
let iu = n.xdut.xloop.xugen.xr1.nr1#flow(b_re1)
let rset = (vs - v(xdut.xloop.xugen.r1)) / iu
let rset = rset + (v(xdut.xloop.xugen.r1) - v(xdut.xloop.xugen.r2)) / n.xdut.xloop.xugen.xr2.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r2) - v(xdut.xloop.xugen.r3)) / n.xdut.xloop.xugen.xr3.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r3) - v(xdut.xloop.xugen.r4)) / n.xdut.xloop.xugen.xr4.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r4) - v(xdut.xloop.xugen.r5)) / n.xdut.xloop.xugen.xr5.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r5) - v(xdut.xloop.xugen.r6)) / n.xdut.xloop.xugen.xr6.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r6) - v(xdut.xloop.xugen.r7)) / n.xdut.xloop.xugen.xr7.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r7) - v(xdut.xloop.xugen.r8)) / n.xdut.xloop.xugen.xr8.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r8) - v(xdut.xloop.xugen.r9)) / n.xdut.xloop.xugen.xr9.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r9) - v(xdut.xloop.xugen.r10)) / n.xdut.xloop.xugen.xr10.nr1#flow(b_re1)
let rset = rset + (v(xdut.xloop.xugen.r10) - v(xdut.xloop.xugen.r11)) / n.xdut.xloop.xugen.xr11.nr1#flow(b_re1)
let rset = rset + v(xdut.xloop.xugen.r11) / n.xdut.xloop.xugen.xr12.nr1#flow(b_re1)

* read Rfix, idac and the code-15 sink
let vrfix = v(vout) - v(xdut.fb)
let isink = n.xdut.xloop.xdac.xrf.nr1#flow(b_re1)
let rfix = vrfix / isink
let idac = n.xdut.xloop.xdac.xrb.nr1#flow(b_re1)

* print the four parts and their sum
let rfix_rset_pct = (rfix / (rset / 12) - 1) * 100
let ugen_vos_pct = (vs / v(vref) - 1) * 100
let copy_pct = (idac / (4 * iu) - 1) * 100
let dac_pct = (isink / (3.75 * idac) - 1) * 100
let gain_err_pct = (vrfix / 1.5 - 1) * 100
let parts_sum_pct = rfix_rset_pct + ugen_vos_pct + copy_pct + dac_pct
let vref_v = v(vref)
let iu_ua = iu * 1e6
echo "rfix_rset_pct = $&rfix_rset_pct"
echo "ugen_vos_pct = $&ugen_vos_pct"
echo "copy_pct = $&copy_pct"
echo "dac_pct = $&dac_pct"
echo "gain_err_pct = $&gain_err_pct"
echo "parts_sum_pct = $&parts_sum_pct"
echo "vref_v = $&vref_v"
echo "iu_ua = $&iu_ua"
.endc
.end
