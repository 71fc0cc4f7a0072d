ANCREL vref_absent: VREF absent, low or late
.param tvref=30u vlow=0
* a late VREF's run stops 2.2 us after the error's window ends at fast, the latest PGOOD: it moves with the calibration's length
.param tstop={tvref < 1m ? 93u : 20u}
.include ../ip/ancrel.sp
.include inc/seq_logic.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel

* supplies, RST_N released once VDDL is in range
vddh_src vddh_s 0 pwl 0 0 10u {vdd}
rvddh vddh_s vddh 1
vddl_src vddl_s 0 pwl 0 0 1u {vddl}
rvddl vddl_s vddl 1
* CLK with 10 ns edges: it reaches only the bridge's threshold, and each edge is a breakpoint
* after which the steps restart short: with 2 ns edges power_up took 20 % more time points
vclk clk_src 0 pulse 0 {vddl} 100n 10n 10n 40n 100n
vrst rstn_src 0 pwl 0 0 2u 0 2.002u {vddl}

* VREF at vlow until tvref, then 1.2 V with a 1 us edge at the source
vref_src vref_s 0 pwl 0 {vlow} {tvref} {vlow} {tvref + 1u} 1.2
rvref vref_s vref 1k
xcref vref 0 cap_cmim w=81.65u l=81.65u

* code 15: VSEL follows VDDH
vsel_src vsel_s 0 pwl 0 0 10u {vdd}
rs0 vsel_s vsel0 1k
rs1 vsel_s vsel1 1k
rs2 vsel_s vsel2 1k
rs3 vsel_s vsel3 1k

* 50 pF, 500 uA from 12 to 17 us
xcl vout 0 cap_cmim w=182.6u l=182.6u
iload vout 0 pwl 0 0 12u 0 12.01u 500u 17u 500u 17.01u 0

* Iu: a bench copy of one generator unit, cascoded like the others, into an ammeter. Its gates
* take the generator's nd and vbpc by their names in the reference's extraction (xugen_nd), which
* every configuration running this bench simulates: signoff rewrites a schematic path only for a
* cell instantiated in the deck itself. A name that is not there would leave the gates floating,
* so the bench also prints how far nd sits below VDDH (nd_drop_v), which the copy's row needs.
xpiu xiu xdut.xloop.xref.xugen_nd vddh vddh sg13_hv_pmos w=10u l=40u ng=1
xqiu niu xdut.xloop.xref.xugen_vbpc xiu vddh sg13_hv_pmos w=4u l=1u ng=1
vmiu niu 0 0

.tran 5n {tstop} 0 25n
* KLU, and ngspice's analog time-step tolerance restored beside the co-simulated logic, for run time
.options klu
.control
set xtrtol=7
save v(vout) v(pgood) v(vref) v(cal_l) v(vddl) v(xdut.xloop.ok) i(vmiu) v(vddh) v(xdut.xloop.xref.xugen_nd)
run
echo "vref_absent: transient done"

* figures while VREF is absent; ok once VDDH is up, and over the ramp apart
meas tran vddl_run find v(vddl) at=15u
let vhalf = vddl_run / 2
meas tran vref_low find v(vref) at=15u
let vlow_hi = vref_low + 0.1
let vref_end = v(vref)[length(v(vref)) - 1]
let t_absent = 19.9u
if vref_end > 1.0
  meas tran t_vref when v(vref)=$&vlow_hi rise=1
  let t_absent = t_vref
end
meas tran vout_max_v max v(vout) from=0 to=$&t_absent
meas tran ok_ramp_max_v max v(xdut.xloop.ok) from=0 to=10u
meas tran ok_max_v max v(xdut.xloop.ok) from=10u to=$&t_absent
meas tran pgood_max_v max v(pgood) from=0 to=$&t_absent
meas tran iu_avg avg i(vmiu) from=18u to=19.5u
let nd_drop = v(vddh) - v(xdut.xloop.xref.xugen_nd)
meas tran nd_drop_v avg nd_drop from=18u to=19.5u
let iu_ua = iu_avg * 1e6
* a floating copy gate near VDDH would read no current: no value then
if nd_drop_v < 0.4
  let iu_ua = 0/0
end
print iu_ua

* late VREF: arrival, PGOOD and the settled error
if vref_end > 1.0
  meas tran t_cal when v(cal_l)=$&vhalf rise=1
  meas tran vout_arrive_v max v(vout) from=$&t_vref to=$&t_cal
  meas tran t_pg when v(pgood)=$&vhalf rise=1
  let t_pgood_us = (t_pg - t_vref) * 1e6
  print t_pgood_us
  * settled error, 1 to 3 us after PGOOD
  let ta = t_pg + 1u
  let tb = t_pg + 3u
  meas tran vout_set avg v(vout) from=$&ta to=$&tb
  let err_after_mv = abs(vout_set - 2.7) * 1e3
  print err_after_mv
end
.endc
.end
