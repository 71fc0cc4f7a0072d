ANCREL model_gen: unit current and DAC weights
.param c0=0 c1=0 c2=0 c3=0
.param code={c0 + 2*c1 + 4*c2 + 8*c3}

* supply and reference through their source impedances
Vdd vdd_src 0 {vdd}
Rdd vdd_src vddh 1
Vr vref_src 0 1.2
Rr vref_src vref 1k
XCr vref 0 cap_cmim w=81.65u l=81.65u

* The reference half (generator and DAC). idac is read as the drain current of the DAC's four
* reference cascodes, which carry all of it; the other copies go into stand-ins of their next
* stages' diodes.
Xref vddh 0 vref out fb s3 s2 s1 s0 ibea ibtrm ibbod ancrel_ref
XLE ibea ibea 0 0 sg13_hv_nmos w=10u l=2u ng=1
XLT ibtrm ibtrm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XLB1 ibbod ibbod 0 0 sg13_hv_nmos w=2u l=4u ng=1
XLB2 ibbod ibbod 0 0 sg13_hv_nmos w=2u l=4u ng=1

* fb held at Vref as the loop holds it, out at the code's level (both are ammeters)
Vfb fb 0 1.2
Vout out 0 {1.2 + 0.1*code}

* code pins at VDDH level through 1 kohm
Vs0 s0src 0 {c0*vdd}
Rs0 s0src s0 1k
Vs1 s1src 0 {c1*vdd}
Rs1 s1src s1 1k
Vs2 s2src 0 {c2*vdd}
Rs2 s2src s2 1k
Vs3 s3src 0 {c3*vdd}
Rs3 s3src s3 1k


.control
set noaskquit
* saves: the line from tb/model_bench.py
let iu = 0
let isink = 0

* code 0: Iu as the DAC's reference over 4
op
* idac: the line from tb/model_bench.py
let iu = idac / 4
let rset_ohm = v(vref) / iu
let i0_na = (-i(vfb) - i(vout)) * 1e9
let iu_ua = iu * 1e6
echo "iu_ua = $&iu_ua"
echo "rset_ohm = $&rset_ohm"
echo "i0_na = $&i0_na"

* each bit alone, in units of Iu
alterparam c0=1
reset
op
let w0 = (-i(vfb) - i(vout)) / iu
echo "w0 = $&w0"
alterparam c0=0
alterparam c1=1
reset
op
let w1 = (-i(vfb) - i(vout)) / iu
echo "w1 = $&w1"
alterparam c1=0
alterparam c2=1
reset
op
let w2 = (-i(vfb) - i(vout)) / iu
echo "w2 = $&w2"
alterparam c2=0
alterparam c3=1
reset
op
let w3 = (-i(vfb) - i(vout)) / iu
echo "w3 = $&w3"

* code 15: Rfix from its own current, and the sum of the bits against the whole code
alterparam c0=1
alterparam c1=1
alterparam c2=1
reset
op
let rfix_ohm = 1.5 / (-i(vout))
let w15 = (-i(vfb) - i(vout)) / iu
echo "rfix_ohm = $&rfix_ohm"
echo "w15 = $&w15"
.endc
.end
