ANCREL ugen_start: generator start-up

.param tramp=10u
.param t1={1u + tramp}
.param tdip={t1 + 80u}
.param tdipend={tdip + 7u}
.param tstop={tdipend + 120u}

Vdd vdd_src 0 pwl(0 0 1u 0 {t1} {vdd} {tdip} {vdd} {tdip + 1u} 1.5 {tdip + 6u} 1.5 {tdipend} {vdd} {tstop} {vdd})
Rdd vdd_src vddh 1
Vr vref_src 0 1.2
Rr vref_src vref 1k
Cr vref 0 10p

* the reference half at code 15: the DAC's reference diode is the idac load, and the code-15 sink
* at fb reads idac (15/4 of it); out and fb held by bench sources (the amplifier's side), the bias
* outputs loaded by diodes like their next stages
Xdut vddh 0 vref out fb s3 s2 s1 s0 ibea ibtrm ibbod ancrel_ref
Vout out 0 2.7
Vfb fb 0 1.2
Rs3 vddh s3 1k
Rs2 vddh s2 1k
Rs1 vddh s1 1k
Rs0 vddh s0 1k
XLE ibea ibea 0 0 sg13_hv_nmos w=10u l=2u ng=1
XLT ibtrm ibtrm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XLB ibbod ibbod 0 0 sg13_hv_nmos w=2u l=2u ng=1

* bench copy of Rset at v(vs), for Iu
Erep rep 0 xdut.xugen.vs 0 1
Vmrep rep rp0 0
XQ1 rp0 rp1 0 rhigh w=4.24u l=305.8u
XQ2 rp1 rp2 0 rhigh w=4.24u l=305.8u
XQ3 rp2 rp3 0 rhigh w=4.24u l=305.8u
XQ4 rp3 rp4 0 rhigh w=4.24u l=305.8u
XQ5 rp4 rp5 0 rhigh w=4.24u l=305.8u
XQ6 rp5 rp6 0 rhigh w=4.24u l=305.8u
XQ7 rp6 rp7 0 rhigh w=4.24u l=305.8u
XQ8 rp7 rp8 0 rhigh w=4.24u l=305.8u
XQ9 rp8 rp9 0 rhigh w=4.24u l=305.8u
XQ10 rp9 rp10 0 rhigh w=4.24u l=305.8u
XQ11 rp10 rp11 0 rhigh w=4.24u l=305.8u
XQ12 rp11 0 0 rhigh w=4.24u l=305.8u

* coarse steps where nothing moves: the maximum step follows the ramp (tramp / 200, at most 1 us)
.csparam tmax={min(tramp / 200, 1u)}
.csparam tramp_end={t1}
.csparam tdip_end={tdipend}
.csparam tfinal={tstop}

.control
save vmrep#branch vfb#branch vout#branch vref xdut.xugen.vs
tran 0.1u $&tfinal 0 $&tmax
* idac from the code-15 sink: what fb's and out's sources deliver, over 15/4
let idac = (-i(vfb) - i(vout)) / 3.75

* settled values, and 20 us after the ramp and after the dip
let tfrom = tfinal - 10u
let tr = tramp_end + 20u
let td = tdip_end + 20u
meas tran iu_fin avg i(vmrep) from=$&tfrom to=$&tfinal
meas tran idac_fin avg idac from=$&tfrom to=$&tfinal
meas tran iu_ramp find i(vmrep) at=$&tr
meas tran idac_ramp find idac at=$&tr
meas tran iu_dip find i(vmrep) at=$&td
meas tran idac_dip find idac at=$&td

* against the settled values
let iu_ua = iu_fin * 1e6
let settle_err_pct = abs(iu_ramp - iu_fin) / iu_fin * 100
let idac_err = abs(idac_ramp - idac_fin) / idac_fin * 100
if idac_err > settle_err_pct
  let settle_err_pct = idac_err
end
let dip_err_pct = abs(iu_dip - iu_fin) / iu_fin * 100
let idac_err = abs(idac_dip - idac_fin) / idac_fin * 100
if idac_err > dip_err_pct
  let dip_err_pct = idac_err
end
echo "iu_ua = $&iu_ua"
echo "settle_err_pct = $&settle_err_pct"
echo "dip_err_pct = $&dip_err_pct"

* Rset as twelve times Rfix, the same unit in the same row (drawn device currents can't be read):
* Rfix is the voltage across it over out's current, settled (0.15 % one sigma against Rset/12)
meas tran irfix_end avg i(vout) from=$&tfrom to=$&tfinal
let rset = 12 * (2.7 - 1.2) / (-irfix_end)
let rset_kohm = rset / 1000
let irset = v(xdut.xugen.vs) / rset
echo "rset_kohm = $&rset_kohm"

* Iu in Rset and idac / 4 against VREF / Rset
meas tran vref_ramp find v(vref) at=$&tr
meas tran irset_ramp find irset at=$&tr
meas tran vref_dip find v(vref) at=$&td
meas tran irset_dip find irset at=$&td
let iu_vref = vref_ramp / rset
let settle_vref_err_pct = abs(irset_ramp / iu_vref - 1) * 100
let idac_err = abs(idac_ramp / (4 * iu_vref) - 1) * 100
if idac_err > settle_vref_err_pct
  let settle_vref_err_pct = idac_err
end
let iu_vref = vref_dip / rset
let dip_vref_err_pct = abs(irset_dip / iu_vref - 1) * 100
let idac_err = abs(idac_dip / (4 * iu_vref) - 1) * 100
if idac_err > dip_vref_err_pct
  let dip_vref_err_pct = idac_err
end
echo "settle_vref_err_pct = $&settle_vref_err_pct"
echo "dip_vref_err_pct = $&dip_vref_err_pct"
.endc
.end
