ANCREL ugen_ac: generator loop gain

* supplies with real source impedance
Vdd vdd_src 0 {vdd}
Rdd vdd_src vddh 1
Vr vref_src 0 1.2
Rr vref_src vref 1k
Cr vref 0 10p

* the reference half at code 15: the DAC's reference diode is the idac load; out and fb held by
* bench sources (the amplifier's side), the bias outputs loaded by diodes like their next stages
Xdut vddh 0 vref out fb s3 s2 s1 s0 ibea ibtrm ibbod ancrel_ref
Vout out 0 2.7
Vfb fb 0 1.2
Rs3 s1v s3 1k
Rs2 s1v s2 1k
Rs1 s1v s1 1k
Rs0 s1v s0 1k
Vs s1v 0 {vdd}

* loop probe
Vz xdut.xugen.ngf xdut.xugen.ng dc 0 ac 1
Iz 0 xdut.xugen.ngf dc 0 ac 0

* loads: ea, trim and bod bias diodes
Vmea ibea nea 0
XLE nea nea 0 0 sg13_hv_nmos w=10u l=2u ng=1
Vmtr ibtrm ntr 0
XLT ntr ntr 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vmbo ibbod nbo 0
XLB nbo nbo 0 0 sg13_hv_nmos w=2u l=2u ng=1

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

.control
save v(vref) v(xdut.xugen.ng) v(xdut.xugen.ngf) v(xdut.xugen.vs) i(vz) i(vfb) i(vout) i(vmea) i(vmtr) i(vmbo) i(vmrep)
op
let iu = i(vmrep)
let iu_ua = iu * 1e6
let sink_ratio = (-i(vfb) - i(vout)) / (15 * iu)
let ibea_ratio = i(vmea) / (10 * iu)
let ibtrm_ratio = i(vmtr) / (4 * iu)
let ibbod_ratio = i(vmbo) / (2 * iu)
let vs_err_mv = (v(xdut.xugen.vs) - v(vref)) * 1000
echo "iu_ua = $&iu_ua"
print sink_ratio
print ibea_ratio
print ibtrm_ratio
print ibbod_ratio
echo "vs_err_mv = $&vs_err_mv"
* run 1: voltage injection (ngf = ng + 1)
ac dec 40 100 1g
let tv = -v(xdut.xugen.ng) / v(xdut.xugen.ngf)
* run 2: current injection into ngf
alter vz acmag=0
alter iz acmag=1
ac dec 40 100 1g
* current through the probe from ng to ngf (i(vz) flows from ngf to ng inside the source)
let ir = -i(vz)
let ti = -ir / (ir + 1)
let tl = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tl)
let tph = cph(tl) * 180 / pi
meas ac fc_hz when tdb=0 fall=1
meas ac ph_fc find tph at=fc_hz
meas ac tdc_db find tdb at=100
let pm_deg = 180 + ph_fc
echo "pm_deg = $&pm_deg"
echo "loop_dc_db = $&tdc_db"
.endc
.end
