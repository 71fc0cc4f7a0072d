ANCREL gain_parts: parts of the code-15 gain error
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
.control
* Rset and Rfix currents are the flow vectors of the rhigh devices, which ngspice keeps only when
* saved by name (before the reset); idac is the drain current of the four reference cascodes, read
* from the devices after the op. The devices are found by their nets in the cells' netlist
* (schematic or extraction), and Rset is added up as R = V / I of each unit.
* saves: the line from tb/gain_parts.py

* regulate at code 15, no load
alterparam cal=0
alterparam code=15
alterparam trim=32
reset
op
* parts: lines from tb/gain_parts.py

* Rfix from the code-15 sink in it
let vrfix = v(vout) - v(xdut.fb)
let rfix = vrfix / isink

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
