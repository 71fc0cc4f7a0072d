ANCREL ref_sink: code-15 sink current of the drawn reference

Vdd vdd_src 0 {vdd}
Rdd vdd_src vddh 1
Vr vref_src 0 1.2
Rr vref_src vref 1k

* out and fb near their levels at code 15, through the ea's and the fb route's impedances
Vout out_src 0 2.7
Rout out_src out 100
Vfb fb_src 0 1.2
Rfb fb_src fb 1k

* code 15 at VDDH through 1 kohm
Rs0 vddh s0 1k
Rs1 vddh s1 1k
Rs2 vddh s2 1k
Rs3 vddh s3 1k

Xdut vddh 0 vref out fb s3 s2 s1 s0 ibea ibtrm ibbod ancrel_ref

* bias loads: the ea, trim and bod bias diodes
XLE ibea ibea 0 0 sg13_hv_nmos w=16u l=2u ng=2
XLT ibtrm ibtrm 0 0 sg13_hv_nmos w=1.5u l=20u ng=1 m=45
XLB1 ibbod ibbod 0 0 sg13_hv_nmos w=2u l=4u ng=1
XLB2 ibbod ibbod 0 0 sg13_hv_nmos w=2u l=4u ng=1

* bench copy of Rset at VREF, for Iu
Vrep rep 0 1.2
XQ1 rep rp1 0 rhigh w=4.24u l=305.8u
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
save i(vout) i(vfb) i(vrep) v(out) v(fb)
op

* sink current from out and fb against 15 Iu
let isink = -i(vout) - i(vfb)
let iu = -i(vrep)
let sink_err_pct = (isink / (15 * iu) - 1) * 100
let isink_ua = isink * 1e6
let iu_ua = iu * 1e6
echo "isink_ua = $&isink_ua"
echo "iu_ua = $&iu_ua"
echo "sink_err_pct = $&sink_err_pct"
.endc
.end
