ANCREL iq: quiescent current
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
.param code=15
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 dc 0
.control
save i(vddh_src) i(vddl_src) v(vout)
tran 10n 20u
meas tran ih avg i(vddh_src) from=10u to=20u
meas tran il avg i(vddl_src) from=10u to=20u
meas tran vo avg v(vout) from=10u to=20u
let ivddh_ua = -ih * 1e6
let ivddl_ua = -il * 1e6
print ivddh_ua ivddl_ua
.endc
.end
