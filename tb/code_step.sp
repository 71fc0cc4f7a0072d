ANCREL code_step: code 0 to 15
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout step3 step2 step1 step0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
* the code pins step together (a binary code register's outputs); the fragment's own code sources
* drive nets that the macro does not use, so each pin sees one 1 kohm source, rail to rail
vst vstep 0 pwl 0 0 2u 0 2.01u {vdd}
rst0 vstep step0 1k
rst1 vstep step1 1k
rst2 vstep step2 1k
rst3 vstep step3 1k
iload vout 0 dc 0
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 1n 6u
wrdata $inputdir/step.txt v(vout)
.endc
.end
