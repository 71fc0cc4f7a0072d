ANCREL ea_ol: core in its follower loop
.param code=0 iload=0 istep=0

* supplies and reference, with real source impedances
Vsup vsup 0 {vdd}
Rsup vsup vddh 1
Viq vddh vddc 0
Vref vr0 0 1.2
Rref vr0 inp 1k
Cref inp 0 10p

* bias the core: 12 Iu into ibea, 4 Iu into ibtrm, Iu sensed by Vset
.include inc/core_bias.inc

* logic: regulation (cal = 0, calb = 1, cca = 1, ccb = 0), trim at reset 100000, static levels through 1 kohm
Vlo lo 0 0
Vhi hi 0 {vdd}
Rcal lo cal 1k
Rcalb hi calb 1k
Rcca hi cca 1k
Rccb lo ccb 1k
Rt5 hi t5 1k
Rt4 lo t4 1k
Rt3 lo t3 1k
Rt2 lo t2 1k
Rt1 lo t1 1k
Rt0 lo t0 1k
Rtb5 lo tb5 1k
Rtb4 hi tb4 1k
Rtb3 hi tb3 1k
Rtb2 hi tb2 1k
Rtb1 hi tb1 1k
Rtb0 hi tb0 1k

Xcore vddc 0 inp fbc out cal calb cca ccb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ibea ibtrm ancrel_core

* loop-gain probe at the fb pin: Vinj (voltage injection) and Iinj (current injection)
Vinj fbc fbn DC 0 AC 1
Iinj 0 fbn DC 0 AC 0
* feedback network: Rfix || Cff, DAC stand-in (code x Iu) with its capacitance estimate
XRF out fbn 0 rhigh w=4.24u l=305.8u
XCF out fbn cap_cmim w=25.8u l=25.8u
Fdac fbn 0 Vset {code}
XCWdac fbn 0 cparasitic c=140f
* load: 50 pF cap_cmim, DC load for the loop gain, 10 ns step for the transient
XCL out 0 cap_cmim w=182.6u l=182.6u
Iload out 0 {iload}
Istep out 0 PWL(0 0 3u 0 3.01u {istep} 6u {istep})

.control
set noaskquit
let pmv = vector(4)
let ugv = vector(4)
let cfbs = vector(2)
let k = 0
foreach cfg 0 1 2 3
  if $cfg = 0
    alterparam code=0
    alterparam iload=0
  end
  if $cfg = 1
    alterparam code=15
    alterparam iload=0
  end
  if $cfg = 2
    alterparam code=0
    alterparam iload=500u
  end
  if $cfg = 3
    alterparam code=15
    alterparam iload=500u
  end
  reset
  alter Vinj acmag=1
  alter Iinj acmag=0
  ac dec 40 1k 1g
  set pv = $curplot
  if $cfg = 0
    let icore = -i(Vinj)
    let cin = imag(icore/v(fbc))/(2*pi*frequency)
    meas ac cfbc find cin at=100k
    let cfbs[0] = cfbc*1e15
  end
  alter Vinj acmag=0
  alter Iinj acmag=1
  ac dec 40 1k 1g
  let tv = -{$pv}.v(fbn)/{$pv}.v(fbc)
  let ti = (1 + i(Vinj))/(-i(Vinj))
  let tt = (tv*ti - 1)/(tv + ti + 2)
  let tmag = abs(tt)
  let tph = 180/pi*cph(tt)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  let pmv[k] = 180 + phu
  let ugv[k] = fu/1e6
  let k = k + 1
  destroy $pv
end
let pm0 = pmv[0]
let pm15 = pmv[1]
let pm0l = pmv[2]
let pm15l = pmv[3]
let pmmin = pm0
if pm15 < pmmin
  let pmmin = pm15
end
if pm0l < pmmin
  let pmmin = pm0l
end
if pm15l < pmmin
  let pmmin = pm15l
end
let ug0 = ugv[0]
let ug15 = ugv[1]
echo "pm0_deg = $&pm0"
echo "pm15_deg = $&pm15"
echo "pm0_load_deg = $&pm0l"
echo "pm15_load_deg = $&pm15l"
echo "pm_deg = $&pmmin"
echo "ugb_mhz = $&ug0"
echo "ugb15_mhz = $&ug15"
let cfb = cfbs[0]
echo "cfb_core_ff = $&cfb"

* error at code 0, no load (transient: a failed .op must not pass for a settled one)
alterparam code=0
alterparam iload=0
alterparam istep=0
reset
tran 2n 3u
meas tran v0 avg v(out) from=2.5u to=3u
let e0 = (v0 - 1.2)*1000
echo "err0_mv = $&e0"

* code 15: error, Iq, pin voltages, then the 0 -> 500 uA step at 3 us
alterparam code=15
alterparam istep=500u
reset
tran 1n 6u
meas tran v15 avg v(out) from=2.5u to=2.99u
meas tran iqa avg i(Viq) from=2.5u to=2.99u
meas tran vibea avg v(ibea) from=2.5u to=2.99u
meas tran vibtrm avg v(ibtrm) from=2.5u to=2.99u
meas tran vmin min v(out) from=3u to=4u
meas tran vfin avg v(out) from=5.5u to=6u
let e15 = (v15 - 1.2 - 1.5)*1000
let iq = iqa*1e6
let droop = (v15 - vmin)*1000
let dev = abs(v(out) - vfin)
meas tran tlast when dev=0.01 cross=last from=3u to=6u
let tset = (tlast - 3u)*1e9
echo "err15_mv = $&e15"
echo "iq_ua = $&iq"
echo "vibea_v = $&vibea"
echo "vibtrm_v = $&vibtrm"
echo "droop_mv = $&droop"
echo "settle_ns = $&tset"
.endc
.end
