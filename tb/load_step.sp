ANCREL load_step: 0 -> 500 uA load step with 10 ns edges at code 15
* Bench for the rows load_droop and load_settle (figures load_step.droop_mv, load_step.settle_ns),
* run at vdd = 3.0 V (the row's at). Code 15 (VOUT 2.7 V, 0.3 V below VDDH), trim at its mid code,
* regulation mode. The transient starts from the operating point; the step comes at 2 us, and
* tb/measure.py takes the droop (mean of the last 0.2 us before the step less the lowest value
* after it) and the settling into 10 mV of the final value, from the step (post script).
.include ../ip/ancrel_core.sp
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
.param code=15
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 pwl 0 0 2u 0 2.01u 500u
.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 1n 5u
wrdata $inputdir/step.txt v(vout)
.endc
.end
