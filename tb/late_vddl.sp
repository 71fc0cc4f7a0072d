ANCREL late_vddl: VDDL late
.include ../ip/ancrel.sp
* Define the random-state sequencer before the fragment: ngspice keeps the first model of a name.
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_random.vvp"]
.include inc/seq_logic.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel

* supplies: VDDL from 30 us, RST_N released 1.5 us after VDDL is in range; CLK from 31 us, as its
* oscillator runs from VDDL too
vddh_src vddh_s 0 pwl 0 0 10u {vdd}
rvddh vddh_s vddh 1
vddl_src vddl_s 0 pwl 0 0 30u 0 31u {vddl}
rvddl vddl_s vddl 1
* CLK with 10 ns edges: it reaches only the bridge's threshold, and each edge is a breakpoint
* after which the steps restart short: with 2 ns edges power_up took 20 % more time points
vclk clk_src 0 pulse 0 {vddl} 31u 10n 10n 40n 100n
vrst rstn_src 0 pwl 0 0 32.5u 0 32.502u {vddl}
vref_src vref_s 0 dc 1.2
rvref vref_s vref 1k
xcref vref 0 cap_cmim w=81.65u l=81.65u

* code 8: VSEL3 follows VDDH
vsel_src vsel_s 0 pwl 0 0 10u {vdd}
rs3 vsel_s vsel3 1k
rs2 vsel2 0 1k
rs1 vsel1 0 1k
rs0 vsel0 0 1k

* 50 pF, no load
xcl vout 0 cap_cmim w=182.6u l=182.6u

* KLU, and ngspice's analog time-step tolerance restored beside the co-simulated logic, for run time
.options klu
.control
set xtrtol=7
save v(vout) v(pgood) v(cal_l) v(vddl) v(trim_l5) v(trim_l4) v(trim_l3) v(trim_l2) v(trim_l1) v(trim_l0)
* stop 2.1 us after the error's window ends: the stop moves with the calibration's length
tran 5n 93u 0 25n
echo "late_vddl: transient done"
meas tran vddl_run find v(vddl) at=40u
let vhalf = vddl_run / 2

* before VDDL: untrimmed regulation, PGOOD low
meas tran vout_pre avg v(vout) from=27u to=29.9u
let vout_err_pre_mv = (vout_pre - 2.0) * 1e3
print vout_err_pre_mv
meas tran t_cal when v(cal_l)=$&vhalf rise=1 td=32.5u
meas tran pgood_pre_max_v max v(pgood) from=0 to=$&t_cal

* VDDL arrival up to calibration
meas tran vout_hi max v(vout) from=30u to=$&t_cal
meas tran vout_lo min v(vout) from=30u to=$&t_cal
let dev_arrive_mv = abs(vout_hi - 2.0) * 1e3
let dev_low_mv = abs(2.0 - vout_lo) * 1e3
if dev_low_mv > dev_arrive_mv
  let dev_arrive_mv = dev_low_mv
end
print dev_arrive_mv

* calibration, PGOOD from VDDL's arrival at 30 us, error and trim code 1 to 3 us after PGOOD
meas tran t_pg when v(pgood)=$&vhalf rise=1 td=$&t_cal
let t_pgood_us = (t_pg - 30u) * 1e6
print t_pgood_us
let ta = t_pg + 1u
let tb = t_pg + 3u
meas tran vout_set avg v(vout) from=$&ta to=$&tb
let err_after_mv = abs(vout_set - 2.0) * 1e3
print err_after_mv
meas tran b5 find v(trim_l5) at=$&tb
meas tran b4 find v(trim_l4) at=$&tb
meas tran b3 find v(trim_l3) at=$&tb
meas tran b2 find v(trim_l2) at=$&tb
meas tran b1 find v(trim_l1) at=$&tb
meas tran b0 find v(trim_l0) at=$&tb
let trim_code = 32*(b5 gt vhalf) + 16*(b4 gt vhalf) + 8*(b3 gt vhalf) + 4*(b2 gt vhalf) + 2*(b1 gt vhalf) + (b0 gt vhalf)
print trim_code
.endc
.end
