ANCREL model_loop: offset, trim step and loop settling
.param trim=32 iload=0 tstep=1
.func bit(x, k) {floor(x / pwr(2, k)) - 2 * floor(x / pwr(2, k + 1))}

* supply and reference through their source impedances
Vdd vdd_src 0 {vdd}
Rdd vdd_src vddh 1
Vr vref_src 0 1.2
Rr vref_src vref 1k
XCr vref 0 cap_cmim w=81.65u l=81.65u

* generator, DAC and core as they sit in the loop; the bod's bias into a stand-in of its diode
Xref vddh 0 vref out fb s3 s2 s1 s0 ibea ibtrm ibbod ancrel_ref
XLB1 ibbod ibbod 0 0 sg13_hv_nmos w=2u l=4u ng=1
XLB2 ibbod ibbod 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xcore vddh 0 vref fb out cal calb cca ccb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ibea ibtrm
+ ancrel_core

* regulation levels, as the shifters drive them, through 1 kohm (cal = 0, calb = 1, cca = 1, ccb = 0)
Vlo lo 0 0
Vhi hi 0 {vdd}
Rcal lo cal 1k
Rcalb hi calb 1k
Rcca hi cca 1k
Rccb lo ccb 1k

* trim pins: t = bit, tb = its complement, through 1 kohm
Vt5 st5 0 {vdd*bit(trim, 5)}
Vt4 st4 0 {vdd*bit(trim, 4)}
Vt3 st3 0 {vdd*bit(trim, 3)}
Vt2 st2 0 {vdd*bit(trim, 2)}
Vt1 st1 0 {vdd*bit(trim, 1)}
Vt0 st0 0 {vdd*bit(trim, 0)}
Vtb5 stb5 0 {vdd*(1-bit(trim, 5))}
Vtb4 stb4 0 {vdd*(1-bit(trim, 4))}
Vtb3 stb3 0 {vdd*(1-bit(trim, 3))}
Vtb2 stb2 0 {vdd*(1-bit(trim, 2))}
Vtb1 stb1 0 {vdd*(1-bit(trim, 1))}
Vtb0 stb0 0 {vdd*(1-bit(trim, 0))}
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

* code pins: code 7 to 8 at 1 us (a small step), 8 to 0 at 3 us, 0 to 15 at 5 us (a large one);
* with tstep = 0 they stay at code 0; 10 ns edges through 1 kohm
Vs0 s0src 0 PWL(0 {tstep*vdd} 1u {tstep*vdd} 1.01u 0 5u 0 5.01u {tstep*vdd})
Vs1 s1src 0 PWL(0 {tstep*vdd} 1u {tstep*vdd} 1.01u 0 5u 0 5.01u {tstep*vdd})
Vs2 s2src 0 PWL(0 {tstep*vdd} 1u {tstep*vdd} 1.01u 0 5u 0 5.01u {tstep*vdd})
Vs3 s3src 0 PWL(0 0 1u 0 1.01u {tstep*vdd} 3u {tstep*vdd} 3.01u 0 5u 0 5.01u {tstep*vdd})
Rs0 s0src s0 1k
Rs1 s1src s1 1k
Rs2 s2src s2 1k
Rs3 s3src s3 1k

* load: 50 pF cap_cmim and the load current
XCL out 0 cap_cmim w=182.6u l=182.6u
Iload out 0 {iload}

.control
set noaskquit
save v(out) v(vref)
let vmid = 0
let vlo = 0

* offset at trim 32 and code 0, and the trim's two ends
alterparam tstep=0
reset
op
let vmid = v(out)
let vos_v = v(out) - v(vref)
echo "vos_v = $&vos_v"
alterparam trim=0
reset
op
let vlo = v(out)
alterparam trim=63
reset
op
let trim_step_v = (vlo - v(out)) / 63
let trim_step_lo_v = (vlo - vmid) / 32
let trim_step_hi_v = (vmid - v(out)) / 31
echo "trim_step_v = $&trim_step_v"
echo "trim_step_lo_v = $&trim_step_lo_v"
echo "trim_step_hi_v = $&trim_step_hi_v"

* output resistance: 500 uA at code 0, trim 32
alterparam trim=32
alterparam iload=500u
reset
op
let rout_ohm = (vmid - v(out)) / 500u
echo "rout_ohm = $&rout_ohm"

* code steps at trim 32, no load
alterparam iload=0
alterparam tstep=1
reset
tran 5n 8u 0 10n
meas tran v7 find v(out) at=0.99u
meas tran v8 find v(out) at=2.99u
let lev63 = v7 + 0.632 * (v8 - v7)
meas tran t63 when v(out)=$&lev63 rise=1 from=1u
let tau_ns = (t63 - 1.005u) * 1e9
echo "tau_ns = $&tau_ns"
meas tran v0 find v(out) at=4.99u
meas tran v15 find v(out) at=7.99u
let lev10 = v0 + 0.1 * (v15 - v0)
let lev90 = v0 + 0.9 * (v15 - v0)
meas tran t10 when v(out)=$&lev10 rise=1 from=5u
meas tran t90 when v(out)=$&lev90 rise=1 from=5u
let slew_v_per_us = 0.8 * (v15 - v0) / (t90 - t10) * 1e-6
echo "slew_v_per_us = $&slew_v_per_us"
.endc
.end
