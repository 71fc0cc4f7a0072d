ANCREL cal_trial, timed decisions from either rail
.include ../ip/ancrel.sp
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel

* supplies through their source impedance
vddh_src vddh_s 0 dc {vdd}
rvddh vddh_s vddh 1
vddl_src vddl_s 0 dc {vddl}
rvddl vddl_s vddl 1

* reference through 1 kohm, 10 pF at the pin
vref_src vref_s 0 dc 1.2
rvref vref_s vref 1k
xcref vref 0 cap_cmim w=81.65u l=81.65u

* VSEL at VDDH level and trim, cal at VDDL level, each through 1 kohm; the load current
* trial sources

* the logic's inputs load cmp_l and ok_l
xbcmp cmp_b cmp_l vddl 0 sg13g2_buf_1
xbok ok_b ok_l vddl 0 sg13g2_buf_1

* 50 pF
xcl vout 0 cap_cmim w=182.6u l=182.6u

.control
* the input-pair half on inp and its offset, written in by tb/cal_trial.py
set pair = ( )
let d_set = 0
foreach dev $pair
  alter $dev delvto = $&d_set
end
save v(vout) v(cmp_l) v(vddl)
let t_stop = 1u
* at most 10 ns a step: with 25 ns the step collapsed at the generator's OTA as the loop reclosed from the low rail
tran 5n $&t_stop 0 10n

* read cmp_l where the sequencer samples it
meas tran vddl_run find v(vddl) at=100n
* trial reads
.endc
.end
