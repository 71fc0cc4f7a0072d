ANCREL core_trim: trim span of the drawn core
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0

* supply, reference through 1 kohm with 10 pF at the pin
Vsup vsup 0 {vdd}
Rsup vsup vddh 1
Vref vr0 0 1.2
Rref vr0 inp 1k
XCref inp 0 cap_cmim w=81.65u l=81.65u

* bias: one rhigh reference from the supply, copied by PMOS mirrors
XRb pb 0 0 rhigh w=0.5u l=430u                            $ 1.17 Mohm: 2 uA at 3.3 V, typical
XMb0 pb pb vddh vddh sg13_hv_pmos w=4u l=2u ng=1           $ reference diode
XMbe ibea pb vddh vddh sg13_hv_pmos w=24u l=2u ng=2        $ ibea, 6 x: 12 uA, as the generator's 12 Iu
XMbt ibtrm pb vddh vddh sg13_hv_pmos w=8u l=2u ng=1        $ ibtrm, 2 x: 4 uA, as its 4 Iu

* logic: regulation levels through 1 kohm (cal = 0, calb = 1, cca = 1, ccb = 0)
Vlo lo 0 0
Vhi hi 0 {vdd}
Rcal lo cal 1k
Rcalb hi calb 1k
Rcca hi cca 1k
Rccb lo ccb 1k

* trim pins: t = b, tb = not b, each through 1 kohm
Vt5 st5 0 {vdd*b5}
Vt4 st4 0 {vdd*b4}
Vt3 st3 0 {vdd*b3}
Vt2 st2 0 {vdd*b2}
Vt1 st1 0 {vdd*b1}
Vt0 st0 0 {vdd*b0}
Vtb5 stb5 0 {vdd*(1-b5)}
Vtb4 stb4 0 {vdd*(1-b4)}
Vtb3 stb3 0 {vdd*(1-b3)}
Vtb2 stb2 0 {vdd*(1-b2)}
Vtb1 stb1 0 {vdd*(1-b1)}
Vtb0 stb0 0 {vdd*(1-b0)}
Rt5 st5 t5 1k
Rt4 st4 t4 1k
Rt3 st3 t3 1k
Rt2 st2 t2 1k
Rt1 st1 t1 1k
Rt0 st0 t0 1k
Rtb5 stb5 tb5 1k
Rtb4 stb4 tb4 1k
Rtb3 stb3 tb3 1k
Rtb2 stb2 tb2 1k
Rtb1 stb1 tb1 1k
Rtb0 stb0 tb0 1k

Xcore vddh 0 inp fb out cal calb cca ccb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ibea ibtrm ancrel_core

* next stage as the fbdac: Rfix, Cff (top plate on fb), its switches' load on fb; 50 pF at out
* With no DAC current the loop is a follower, so VOUT moves by the input-referred trim.
XRF out fb 0 rhigh w=4.24u l=305.8u
XCF fb out cap_cmim w=26u l=26u
XCWdac fb 0 cparasitic c=140f                              $ fbdac switches at code 0, estimate
XCL out 0 cap_cmim w=182.6u l=182.6u

.control
set noaskquit
save v(out) v(ibea) v(ibtrm)
* vectors made before the first analysis stay visible from every later plot
let vmid = 0
let vlo = 0
let vhi = 0
let vibea = 0
let side_up_mv = 0
let side_down_mv = 0
let span_mv = 0

* read VOUT at code 32 (100000)
op
let vmid = v(out)
let vibea = v(ibea)

* read VOUT at code 0 (every unit to tp)
alterparam b5=0
reset
op
let vlo = v(out)

* read VOUT at code 63 (every unit to tn)
alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let vhi = v(out)

* take the smaller side as the span
let side_up_mv = (vlo - vmid) * 1e3
let side_down_mv = (vmid - vhi) * 1e3
let span_mv = side_up_mv
if side_down_mv < side_up_mv
  let span_mv = side_down_mv
end
echo "vout32_v = $&vmid"
echo "vibea_v = $&vibea"
echo "side_up_mv = $&side_up_mv"
echo "side_down_mv = $&side_down_mv"
echo "span_mv = $&span_mv"
.endc
.end
