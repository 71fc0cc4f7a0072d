ANCREL function: whole circuit with its sequencer
.param t0=72u slot=3u
.include ../ip/ancrel.sp
.include inc/seq_logic.inc

xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel

* supplies through their source impedance
vddh_src vddh_s 0 pwl 0 0 10u {vdd}
rvddh vddh_s vddh 1
vddl_src vddl_s 0 pwl 0 0 1u {vddl}
rvddl vddl_s vddl 1
* reference: 1.2 V through 1 kohm, 10 pF at the pin (cap_cmim 81.6 um square = 10 pF)
vref_src vref_s 0 dc 1.2
rvref vref_s vref 1k
xcref vref 0 cap_cmim w=81.65u l=81.65u
* sequencer clock 10 MHz, RST_N released at 2 us; CLK has 10 ns edges: it reaches only the
* bridge's threshold, and each edge is a breakpoint after which the steps restart short (with 2 ns
* edges power_up took 20 % more time points)
vclk clk_src 0 pulse 0 {vddl} 100n 10n 10n 40n 100n
vrst rstn_src 0 pwl 0 0 2u 0 2.002u {vddl}
* VSEL: code counts 0..15 from t0, one code per slot (bit k toggles every 2^k slots), 10 ns edges
vs0 vsel0_s 0 pulse 0 {vdd} {t0+slot} 10n 10n {slot-10n} {2*slot}
vs1 vsel1_s 0 pulse 0 {vdd} {t0+2*slot} 10n 10n {2*slot-10n} {4*slot}
vs2 vsel2_s 0 pulse 0 {vdd} {t0+4*slot} 10n 10n {4*slot-10n} {8*slot}
vs3 vsel3_s 0 pulse 0 {vdd} {t0+8*slot} 10n 10n {8*slot-10n} {16*slot}
rs0 vsel0_s vsel0 1k
rs1 vsel1_s vsel1 1k
rs2 vsel2_s vsel2 1k
rs3 vsel3_s vsel3 1k
* output load: 50 pF cap_cmim (182.6 um square) and 0 / 500 uA in the second half of each slot
xcl vout 0 cap_cmim w=182.6u l=182.6u
iload vout 0 pulse 0 500u {t0+slot/2} 10n 10n {slot/2-10n} {slot}

* KLU, and ngspice's analog time-step tolerance restored beside the co-simulated logic, for run time
.options klu
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
* vectors made before the first analysis live in the constants plot, seen from every later plot
let measured = vector(32)
let ideal = vector(32)
let t0 = 72u
let slot = 3u
let n = 0
let k = 0
let mk = 0
let ik = 0
let vhalf = 0
let trim_code = 0
save v(vout) v(pgood) v(vddl) v(trim_l5) v(trim_l4) v(trim_l3) v(trim_l2) v(trim_l1) v(trim_l0)
tran 5n 120u 0 25n
* logic threshold: half the VDDL of this corner (braces are not expanded in .control)
meas tran vddl_run find v(vddl) at=50u
let vhalf = vddl_run / 2
meas tran t_pgood_s when v(pgood)=$&vhalf rise=1
let t_pgood_us = t_pgood_s * 1e6
print t_pgood_us
* the trim code that the sequencer found, read from the trim pins at 71 us
meas tran b5 find v(trim_l5) at=71u
meas tran b4 find v(trim_l4) at=71u
meas tran b3 find v(trim_l3) at=71u
meas tran b2 find v(trim_l2) at=71u
meas tran b1 find v(trim_l1) at=71u
meas tran b0 find v(trim_l0) at=71u
let trim_code = 32 * (b5 gt vhalf) + 16 * (b4 gt vhalf) + 8 * (b3 gt vhalf) + 4 * (b2 gt vhalf) + 2 * (b1 gt vhalf) + (b0 gt vhalf)
print trim_code
while n < 16
  let ta = t0 + n * slot + slot / 2 - 0.3u
  let tb = t0 + n * slot + slot / 2 - 0.02u
  meas tran vnl avg v(vout) from=$&ta to=$&tb
  let ta = t0 + (n + 1) * slot - 0.3u
  let tb = t0 + (n + 1) * slot - 0.02u
  meas tran vfl avg v(vout) from=$&ta to=$&tb
  let measured[2 * n] = vnl
  let measured[2 * n + 1] = vfl
  let ideal[2 * n] = 1.2 + 0.1 * n
  let ideal[2 * n + 1] = 1.2 + 0.1 * n
  let n = n + 1
end
echo "index measured ideal" > $inputdir/levels.txt
let k = 0
while k < 32
  let mk = measured[k]
  let ik = ideal[k]
  echo "$&k $&mk $&ik" >> $inputdir/levels.txt
  let k = k + 1
end
* the waveform, for the datasheet's plot (scripts/plot_function.py); not a figure
linearize v(vout) v(pgood)
wrdata $inputdir/wave.txt v(vout) v(pgood)
.endc
.end
