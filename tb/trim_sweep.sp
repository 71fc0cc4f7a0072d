ANCREL trim_sweep: trim span and step
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 calrun=0 sweep=0 tcode=3u

Vsup vsup 0 {vdd}
Rsup vsup vddh 1
Vref vr0 0 1.2
Rref vr0 inp 1k
Cref inp 0 10p

* bias the core: 12 Iu into ibea, 4 Iu into ibtrm, Iu sensed by Vset
.include inc/core_bias.inc

* mode sources: with calrun = 0 the loop stays closed; with calrun = 1 the calibration entry above
Vcca scca 0 PWL(0 {vdd} 1u {vdd} 1.02u {vdd*(1-calrun)})
Vccb sccb 0 PWL(0 0 1u 0 1.02u {vdd*calrun})
Vcalb scalb 0 PWL(0 {vdd} 1.1u {vdd} 1.12u {vdd*(1-calrun)})
Vcal scal 0 PWL(0 0 1.2u 0 1.22u {vdd*calrun})
Rcca scca cca 1k
Rccb sccb ccb 1k
Rcalb scalb calb 1k
Rcal scal cal 1k
* trim code bits (t = b, tb = not b), 20 ns edges from 0 at the start
Vt5 st5 ct5 PWL(0 0 20n {vdd*b5})
Vt4 st4 ct4 PWL(0 0 20n {vdd*b4})
Vt3 st3 ct3 PWL(0 0 20n {vdd*b3})
Vt2 st2 ct2 PWL(0 0 20n {vdd*b2})
Vt1 st1 ct1 PWL(0 0 20n {vdd*b1})
Vt0 st0 ct0 PWL(0 0 20n {vdd*b0})
Vtb5 stb5 ctb5 PWL(0 0 20n {vdd*(1-b5)})
Vtb4 stb4 ctb4 PWL(0 0 20n {vdd*(1-b4)})
Vtb3 stb3 ctb3 PWL(0 0 20n {vdd*(1-b3)})
Vtb2 stb2 ctb2 PWL(0 0 20n {vdd*(1-b2)})
Vtb1 stb1 ctb1 PWL(0 0 20n {vdd*(1-b1)})
Vtb0 stb0 ctb0 PWL(0 0 20n {vdd*(1-b0)})
* with sweep = 1 the bits count from 0 to 63, one code every {tcode}: bit k toggles every 2^k codes
Vc5 ct5 0 PULSE(0 {vdd*sweep} {32*tcode} 20n 20n {32*tcode-20n} {64*tcode})
Vc4 ct4 0 PULSE(0 {vdd*sweep} {16*tcode} 20n 20n {16*tcode-20n} {32*tcode})
Vc3 ct3 0 PULSE(0 {vdd*sweep} {8*tcode} 20n 20n {8*tcode-20n} {16*tcode})
Vc2 ct2 0 PULSE(0 {vdd*sweep} {4*tcode} 20n 20n {4*tcode-20n} {8*tcode})
Vc1 ct1 0 PULSE(0 {vdd*sweep} {2*tcode} 20n 20n {2*tcode-20n} {4*tcode})
Vc0 ct0 0 PULSE(0 {vdd*sweep} {1*tcode} 20n 20n {1*tcode-20n} {2*tcode})
Vcb5 ctb5 0 PULSE(0 {-vdd*sweep} {32*tcode} 20n 20n {32*tcode-20n} {64*tcode})
Vcb4 ctb4 0 PULSE(0 {-vdd*sweep} {16*tcode} 20n 20n {16*tcode-20n} {32*tcode})
Vcb3 ctb3 0 PULSE(0 {-vdd*sweep} {8*tcode} 20n 20n {8*tcode-20n} {16*tcode})
Vcb2 ctb2 0 PULSE(0 {-vdd*sweep} {4*tcode} 20n 20n {4*tcode-20n} {8*tcode})
Vcb1 ctb1 0 PULSE(0 {-vdd*sweep} {2*tcode} 20n 20n {2*tcode-20n} {4*tcode})
Vcb0 ctb0 0 PULSE(0 {-vdd*sweep} {1*tcode} 20n 20n {1*tcode-20n} {2*tcode})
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
XRF out fb 0 rhigh w=4.24u l=305.8u
XCF out fb cap_cmim w=25.8u l=25.8u
XCWdac fb 0 cparasitic c=140f
XCL out 0 cap_cmim w=182.6u l=182.6u

.control
set noaskquit
let vc = vector(64)
let vk = vector(2)
* every code in one run from one operating point, each read over the last 0.3 us of its 3 us:
* at 1.5 us the largest step read 0.12 mV more than at 3 us
alterparam b5 = 0
alterparam sweep = 1
reset
save v(out)
tran 5n 192u 0 30n
let c = 0
while c < 64
  let t_from = c * 3e-6 + 2.7e-6
  let t_to = c * 3e-6 + 3e-6
  meas tran vo avg v(out) from=$&t_from to=$&t_to
  let vc[c] = vo
  let c = c + 1
end
destroy
alterparam sweep = 0
let shi = (vc[0] - vc[32])*1000
let slo = (vc[32] - vc[63])*1000
let lsb = (vc[0] - vc[63])*1000/63
let stmin = 1e3
let stmax = -1e3
let c = 0
while c < 63
  let st = (vc[c] - vc[c+1])*1000
  if st < stmin
    let stmin = st
  end
  if st > stmax
    let stmax = st
  end
  let c = c + 1
end
let v32 = vc[32]
let stmin_lsb = stmin / abs(lsb)
echo "span_hi_mv = $&shi"
echo "span_lo_mv = $&slo"
echo "lsb_mv = $&lsb"
echo "step_min_mv = $&stmin"
echo "step_min_lsb = $&stmin_lsb"
echo "step_max_mv = $&stmax"
echo "vout32_v = $&v32"

* calibration entry at codes 0 and 63
alterparam calrun = 1
alterparam b5 = 0
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
save v(out)
tran 5n 4u
meas tran vk0 find v(out) at=4u
let vk[0] = vk0
destroy
alterparam b5 = 1
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
save v(out)
tran 5n 4u
meas tran vk63 find v(out) at=4u
let vk[1] = vk63
let vk0 = vk[0]
echo "vcal0_v = $&vk0"
echo "vcal63_v = $&vk63"
.endc
.end
