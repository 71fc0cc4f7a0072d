ANCREL code_step: code 0 to 15
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
* the code pins step together (a binary code register's outputs)
vst vstep 0 pwl 0 0 2u 0 2.01u {vdd}
rst0 vstep vsel0 1k
rst1 vstep vsel1 1k
rst2 vstep vsel2 1k
rst3 vstep vsel3 1k
iload vout 0 dc 0
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 1n 6u
wrdata $inputdir/step.txt v(vout)
.endc
.end
