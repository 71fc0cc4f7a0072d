ANCREL probe_m: the DAC's gate line through code steps and a calibration trial
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout step3 step2 step1 step0
+ trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 cal_p cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 dc 0

* code, trim and cal through 1 kohm each; the fragment's own sources drive nets that the macro
* does not use
* probe sources

.control
set wr_singlescale
set wr_vecnames
* the fb-side switches' channel currents are saved by name, as the extraction numbers them
* probe saves
let t_stop = 1u
* at most 10 ns a step, as in cal_trial, for the reclose from the low rail
tran 5n $&t_stop 0 10n

* the vectors that tb/measure.py reads; ifb is the current that the four fb-side switches draw
* from fb, and the charge printed as q_fb_pc is its integral, from the event to the window's end,
* less its final value (negative where the DAC draws less than it settles to)
* probe vectors
wrdata probe.txt m fb ifb d0 d1 d2 d3
.endc
.end
