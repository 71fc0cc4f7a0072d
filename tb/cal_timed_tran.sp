ANCREL cal_timed, timed calibration
.include ../ip/ancrel.sp
* Define the short-bias sequencer before the fragment: ngspice keeps the first model of a name.
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/ancrel_seq_bias20.vvp"]
.include inc/seq_logic.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel

* supplies up from the operating point, RST_N released at 1 us
vddh_src vddh_s 0 dc {vdd}
rvddh vddh_s vddh 1
vddl_src vddl_s 0 dc {vddl}
rvddl vddl_s vddl 1
* CLK with 10 ns edges: it reaches only the bridge's threshold, and each edge is a breakpoint
* after which the steps restart short: with 2 ns edges power_up took 20 % more time points
vclk clk_src 0 pulse 0 {vddl} 100n 10n 10n 40n 100n
vrst rstn_src 0 pwl 0 0 1u 0 1.002u {vddl}

* reference through 1 kohm, 10 pF at the pin
vref_src vref_s 0 dc 1.2
rvref vref_s vref 1k
xcref vref 0 cap_cmim w=81.65u l=81.65u

* the output code, written in by tb/cal_timed.py
.param vcode=15
.func bit(x, k) {floor(x / pwr(2, k)) - 2 * floor(x / pwr(2, k + 1))}
vs0 vsel0_s 0 dc {vdd * bit(vcode, 0)}
vs1 vsel1_s 0 dc {vdd * bit(vcode, 1)}
vs2 vsel2_s 0 dc {vdd * bit(vcode, 2)}
vs3 vsel3_s 0 dc {vdd * bit(vcode, 3)}
rs0 vsel0_s vsel0 1k
rs1 vsel1_s vsel1 1k
rs2 vsel2_s vsel2 1k
rs3 vsel3_s vsel3 1k

* 50 pF, no load current
xcl vout 0 cap_cmim w=182.6u l=182.6u

* ngspice's analog time-step tolerance restored beside the co-simulated logic, for run time. No KLU
* here: with it the operating point at typ above code 48 failed in every method, Sparse found it
.control
set xtrtol=7
* the input-pair half on inp and its offset, written in by tb/cal_timed.py
set pair = ( )
let d_set = 0
let vcode_ctl = 15
let vhalf = 0
let timed_code = 0
foreach dev $pair
  alter $dev delvto = $&d_set
end
save v(vout) v(pgood) v(vddl) v(cal_l) v(trim_l5) v(trim_l4) v(trim_l3) v(trim_l2) v(trim_l1) v(trim_l0)
tran 5n 40u 0 25n

* the code that the sequencer found, read at the pins after calibration
meas tran vddl_run find v(vddl) at=20u
let vhalf = vddl_run / 2
meas tran t_calx when v(cal_l)=$&vhalf fall=6
meas tran b5 find v(trim_l5) at=39u
meas tran b4 find v(trim_l4) at=39u
meas tran b3 find v(trim_l3) at=39u
meas tran b2 find v(trim_l2) at=39u
meas tran b1 find v(trim_l1) at=39u
meas tran b0 find v(trim_l0) at=39u
let timed_code = 32 * (b5 gt vhalf) + 16 * (b4 gt vhalf) + 8 * (b3 gt vhalf) + 4 * (b2 gt vhalf) + 2 * (b1 gt vhalf) + (b0 gt vhalf)
let t_cal_exit_us = t_calx * 1e6
print timed_code t_cal_exit_us

* settled error at the code once PGOOD is up
meas tran t_pg when v(pgood)=$&vhalf rise=1
let t_pgood_us = t_pg * 1e6
let settled_from = 38.5u
let settled_from_us = settled_from * 1e6
print t_pgood_us settled_from_us
meas tran vout_run avg v(vout) from=$&settled_from to=40u
let vset = 1.2 + 0.1 * vcode_ctl
let err_mv = abs(vout_run - vset) * 1e3
print err_mv
.endc
.end
