ANCREL code_steps: a code step between two codes
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
.param code_from=15 code_to=0
xdut vddh 0 vddl vref vout step3 step2 step1 step0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}

* step every pin at once through 1 kohm, rail to rail, as code_step does
vst0 vstep0 0 pwl 0 {vdd * bit(code_from, 0)} 2u {vdd * bit(code_from, 0)} 2.01u {vdd * bit(code_to, 0)}
vst1 vstep1 0 pwl 0 {vdd * bit(code_from, 1)} 2u {vdd * bit(code_from, 1)} 2.01u {vdd * bit(code_to, 1)}
vst2 vstep2 0 pwl 0 {vdd * bit(code_from, 2)} 2u {vdd * bit(code_from, 2)} 2.01u {vdd * bit(code_to, 2)}
vst3 vstep3 0 pwl 0 {vdd * bit(code_from, 3)} 2u {vdd * bit(code_from, 3)} 2.01u {vdd * bit(code_to, 3)}
rst0 vstep0 step0 1k
rst1 vstep1 step1 1k
rst2 vstep2 step2 1k
rst3 vstep3 step3 1k
iload vout 0 dc 0

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 1n 6u
wrdata $inputdir/step.txt v(vout)
.endc
.end
