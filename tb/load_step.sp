ANCREL load_step: load step and release
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
.param code=15
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 pwl 0 0 2u 0 2.01u 500u 5u 500u 5.01u 0
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 1n 8u
wrdata $inputdir/step.txt v(vout)
.endc
.end
