ANCREL power_up: power-up and brown-out
.include ../ip/ancrel.sp
.include inc/seq_logic.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 pwl 0 0 10u {vdd} 95u {vdd} 96u 2.5 100u 2.5 101u {vdd}
rvddh vddh_s vddh 1
vddl_src vddl_s 0 pwl 0 0 1u {vddl}
rvddl vddl_s vddl 1
vref_src vref_s 0 dc 1.2
rvref vref_s vref 1k
xcref vref 0 cap_cmim w=81.65u l=81.65u
* CLK with 10 ns edges: it reaches only the bridge's threshold, and each edge is a breakpoint
* after which the steps restart short: with 2 ns edges power_up took 20 % more time points
vclk clk_src 0 pulse 0 {vddl} 100n 10n 10n 40n 100n
vrst rstn_src 0 pwl 0 0 2u 0 2.002u {vddl}
* VSEL at VDDH level through 1 kohm, 10 ns edges; vsel3 follows VDDH while it ramps and dips
vs3 vsel3_s 0 pwl 0 0 10u {vdd} 90u {vdd} 90.01u 0 95u 0 95.01u {vdd} 96u 2.5 100u 2.5 101u {vdd}
+ 172u {vdd} 172.01u 0
vs2 vsel2_s 0 pwl 0 0 85u 0 85.01u {vdd} 90u {vdd} 90.01u 0 167u 0 167.01u {vdd} 172u {vdd} 172.01u 0
vs1 vsel1_s 0 pwl 0 0 85u 0 85.01u {vdd} 90u {vdd} 90.01u 0 167u 0 167.01u {vdd} 172u {vdd} 172.01u 0
vs0 vsel0_s 0 pwl 0 0 85u 0 85.01u {vdd} 90u {vdd} 90.01u 0 167u 0 167.01u {vdd} 172u {vdd} 172.01u 0
rs0 vsel0_s vsel0 1k
rs1 vsel1_s vsel1 1k
rs2 vsel2_s vsel2 1k
rs3 vsel3_s vsel3 1k
xcl vout 0 cap_cmim w=182.6u l=182.6u
iload vout 0 pwl 0 0 86u 0 86.01u 500u 90u 500u 90.01u 0 168u 0 168.01u 500u 172u 500u 172.01u 0
* KLU, and ngspice's analog time-step tolerance restored beside the co-simulated logic, for run time
.options klu
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
* vectors made before the first analysis live in the constants plot, seen from every later plot
let measured = vector(6)
let ideal = vector(6)
let k = 0
let mk = 0
let ik = 0
let vhalf = 0
save v(vout) v(pgood) v(vref) v(cal_l) v(vddl) v(vddh)
tran 5n 177u 0 25n
* logic threshold: half the VDDL of this corner (braces are not expanded in .control)
meas tran vddl_run find v(vddl) at=50u
let vhalf = vddl_run / 2
meas tran t_pg when v(pgood)=$&vhalf rise=1
meas tran t_pg2 when v(pgood)=$&vhalf rise=2
* the sixth fall of cal ends the calibration: the loop closes after every trial
meas tran t_calx when v(cal_l)=$&vhalf fall=6
* PGOOD's fall timed from VDDH passing the top of the falling-trip window
meas tran t_trip when v(vddh)=2.81 fall=1
meas tran t_pgfall when v(pgood)=$&vhalf fall=1
let t_pgood_us = t_pg * 1e6
let t_recover_us = (t_pg2 - 101u) * 1e6
let pgood_drop_us = (t_pgfall - t_trip) * 1e6
print t_pgood_us t_recover_us pgood_drop_us
let tx0 = t_calx - 0.2u
let tx1 = t_calx + 3u
meas tran vref_hi max v(vref) from=$&tx0 to=$&tx1
meas tran vref_lo min v(vref) from=$&tx0 to=$&tx1
let vref_dist_mv = abs(vref_hi - 1.2) * 1e3
let vref_low_mv = abs(1.2 - vref_lo) * 1e3
if vref_low_mv > vref_dist_mv
  let vref_dist_mv = vref_low_mv
end
print vref_dist_mv
meas tran va avg v(vout) from=83u to=84.8u
meas tran vb avg v(vout) from=89u to=89.9u
meas tran vc avg v(vout) from=94u to=94.9u
meas tran vd avg v(vout) from=165u to=166.9u
meas tran ve avg v(vout) from=171u to=171.9u
meas tran vf avg v(vout) from=176u to=176.9u
let measured[0] = va
let measured[1] = vb
let measured[2] = vc
let measured[3] = vd
let measured[4] = ve
let measured[5] = vf
let ideal[0] = 2.0
let ideal[1] = 2.7
let ideal[2] = 1.2
let ideal[3] = 2.0
let ideal[4] = 2.7
let ideal[5] = 1.2
echo "index measured ideal" > $inputdir/levels.txt
while k < 6
  let mk = measured[k]
  let ik = ideal[k]
  echo "$&k $&mk $&ik" >> $inputdir/levels.txt
  let k = k + 1
end
linearize v(vout)
wrdata $inputdir/wave.txt v(vout)
.endc
.end
