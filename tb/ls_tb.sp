ANCREL ls_tb: level shifters

.param hon=1 lon=1

* ---- supplies ----
Vh vhs 0 PWL(0 0 1u {vdd*hon})
Rh vhs vh 1
Vmh vh vddh 0
Vl vls 0 PWL(0 0 1u {vddl*lon})
Rl vls vl 1
Vml vl vddl 0

* ---- 1.2 V logic inputs, 1 ns edges through 1 kohm ----
Vtr trs 0 PULSE(0 {vddl*lon} 3u 1n 1n 1u 100u)
Rtr5 trs trim_l5 1k
Rtr4 trs trim_l4 1k
Rtr3 trs trim_l3 1k
Rtr2 trs trim_l2 1k
Rtr1 trs trim_l1 1k
Rtr0 trs trim_l0 1k
Vcal cals 0 PULSE(0 {vddl*lon} 5u 1n 1n 5u 100u)
Rcal cals cal_l 1k

* ---- VOUT stand-in (VDDH level) and the bod's ok output stage ----
Vout outs 0 PULSE(0 {vdd*hon} 7u 10n 10n 5u 100u)
Rout outs out 1k
Vok oks 0 PULSE({vdd*hon} 0 1.5u 1n 1n 11.5u 100u)
Rok oks okin 1k
XOKP ok okin vh vh sg13_hv_pmos w=4u l=0.4u ng=1
XOKN ok okin 0 0 sg13_hv_nmos w=2u l=0.45u ng=1

XDUT vddh vddl 0 trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l out ok
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb cca ccb cmp_l ok_l ancrel_ls

* ---- loads: next-stage gates ----
XLC1 0 cal 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XLC2 0 calb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XLC3 0 cca 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XLC4 vh ccb vh vh sg13_hv_pmos w=2u l=0.4u ng=1
XLT5 0 t5 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLT4 0 t4 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLT3 0 t3 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLT2 0 t2 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLT1 0 t1 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLT0 0 t0 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLB5 0 tb5 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLB4 0 tb4 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLB3 0 tb3 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLB2 0 tb2 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLB1 0 tb1 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLB0 0 tb0 0 0 sg13_hv_nmos w=2u l=1u ng=1
XLM 0 cmp_l 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XLO 0 ok_l 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
save v(trim_l0) v(t0) v(tb0) v(cal) v(calb) v(cca) v(ccb) v(cmp_l) v(ok_l) i(vmh) i(vml) v(vh)
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(vl)
tran 2n 14u
meas tran vdh find v(vh) at=2.5u
meas tran vdl find v(vl) at=2.5u
let hh = vdh/2
let hl = vdl/2
* up-shifter delay, trim_l0 -> t0
meas tran tir when v(trim_l0)=hl rise=1 td=2u
meas tran tor when v(t0)=hh rise=1 td=2u
meas tran tif when v(trim_l0)=hl fall=1 td=2u
meas tran tof when v(t0)=hh fall=1 td=2u
meas tran tbf when v(tb0)=hh fall=1 td=2u
let tpd_up_ns = (tor - tir)*1e9
let tpd_dn_ns = (tof - tif)*1e9
let tpd_up_b_ns = (tbf - tir)*1e9
echo "tpd_up_ns = $&tpd_up_ns"
echo "tpd_dn_ns = $&tpd_dn_ns"
echo "tpd_upb_ns = $&tpd_up_b_ns"
* non-overlap at the cal entry (calb falls, then cal rises) and exit (cal falls, then calb rises)
meas tran t_bf when v(calb)=hh fall=1 td=4u
meas tran t_cr when v(cal)=hh rise=1 td=4u
meas tran t_cf when v(cal)=hh fall=1 td=4u
meas tran t_br when v(calb)=hh rise=1 td=4u
meas tran t_af when v(cca)=hh fall=1 td=4u
meas tran t_ar when v(cca)=hh rise=1 td=4u
meas tran t_calr when v(cal)=0.1*vdh rise=1 td=4u
meas tran t_calbf when v(calb)=0.1*vdh fall=1 td=4u
meas tran t_calf when v(cal)=0.1*vdh fall=1 td=4u
meas tran t_calbr when v(calb)=0.1*vdh rise=1 td=4u
let gap_on_ns = (t_calr - t_calbf)*1e9
let gap_off_ns = (t_calbr - t_calf)*1e9
let cca_lead_ns = (t_cr - t_af)*1e9
let cca_lag_ns = (t_ar - t_br)*1e9
echo "gap_on_ns = $&gap_on_ns"
echo "gap_off_ns = $&gap_off_ns"
echo "cca_lead_ns = $&cca_lead_ns"
echo "cca_lag_ns = $&cca_lag_ns"
* cmp_l levels (V)
meas tran cmp_l_hi find v(cmp_l) at=9.5u
meas tran cmp_l_outlo find v(cmp_l) at=6.8u
meas tran cmp_l_callo find v(cmp_l) at=11.5u
echo "cmp_l_hi = $&cmp_l_hi"
echo "cmp_l_outlo = $&cmp_l_outlo"
echo "cmp_l_callo = $&cmp_l_callo"
meas tran ok_l_hi find v(ok_l) at=2.5u
meas tran ok_l_lo find v(ok_l) at=13.8u
echo "ok_l_hi = $&ok_l_hi"
echo "ok_l_lo = $&ok_l_lo"
* static currents (uA), positive into the block
meas tran ih_reg avg i(vmh) from=2u to=2.8u
meas tran il_reg avg i(vml) from=2u to=2.8u
meas tran ih_cal avg i(vmh) from=6u to=6.8u
meas tran il_cal avg i(vml) from=6u to=6.8u
meas tran ih_calh avg i(vmh) from=8.5u to=9.5u
meas tran il_calh avg i(vml) from=8.5u to=9.5u
let idd_h_reg_ua = ih_reg*1e6
let idd_l_reg_ua = il_reg*1e6
let idd_h_cal_ua = ih_cal*1e6
let idd_l_cal_ua = il_cal*1e6
let idd_h_calh_ua = ih_calh*1e6
let idd_l_calh_ua = il_calh*1e6
echo "idd_h_reg_ua = $&idd_h_reg_ua"
echo "idd_l_reg_ua = $&idd_l_reg_ua"
echo "idd_h_cal_ua = $&idd_h_cal_ua"
echo "idd_l_cal_ua = $&idd_l_cal_ua"
echo "idd_h_calh_ua = $&idd_h_calh_ua"
echo "idd_l_calh_ua = $&idd_l_calh_ua"
let idd_h_ua = max(idd_h_reg_ua, max(idd_h_cal_ua, idd_h_calh_ua))
let idd_l_ua = max(idd_l_reg_ua, max(idd_l_cal_ua, idd_l_calh_ua))
echo "idd_h_ua = $&idd_h_ua"
echo "idd_l_ua = $&idd_l_ua"

* ---- part 2: VDDH absent ----
alterparam hon=0
reset
tran 5n 4u
meas tran ok_l_novddh find v(ok_l) at=3.5u
echo "ok_l_novddh = $&ok_l_novddh"

* ---- part 3: VDDL absent ----
alterparam hon=1
alterparam lon=0
reset
tran 5n 4u
meas tran cal_novddl find v(cal) at=3.5u
meas tran calb_novddl find v(calb) at=3.5u
meas tran cca_novddl find v(cca) at=3.5u
meas tran ccb_novddl find v(ccb) at=3.5u
echo "cal_novddl = $&cal_novddl"
echo "calb_novddl = $&calb_novddl"
echo "cca_novddl = $&cca_novddl"
echo "ccb_novddl = $&ccb_novddl"
meas tran v5 find v(t5) at=3.5u
meas tran v4 find v(t4) at=3.5u
meas tran v3 find v(t3) at=3.5u
meas tran v2 find v(t2) at=3.5u
meas tran v1 find v(t1) at=3.5u
meas tran v0 find v(t0) at=3.5u
meas tran vhe find v(vh) at=3.5u
let vh2 = vhe/2
let code_novddl = 32*(v5 gt vh2) + 16*(v4 gt vh2) + 8*(v3 gt vh2) + 4*(v2 gt vh2) + 2*(v1 gt vh2) + (v0 gt vh2)
echo "code_novddl = $&code_novddl"
.endc
.end
