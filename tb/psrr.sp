ANCREL psrr: supply rejection
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
.param code=8
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd} ac 1
iload vout 0 dc 0
.control
save v(vout)
ac dec 10 1k 100meg
meas ac g1m find vdb(vout) at=1meg
let psrr_db = -g1m
print psrr_db
.endc
.end
