ANCREL fbdac_dc: DAC currents

.param c0=0 c1=0 c2=0 c3=0
.param code={c0 + 2*c1 + 4*c2 + 8*c3}

Vdd vdd_src 0 {vdd}
Rdd vdd_src vddh 1

* VREF through its source impedance; the bias outputs loaded by diodes like their next stages
Vr vref_src 0 1.2
Rr vref_src vref 1k
Cr vref 0 10p
XLE ibea ibea 0 0 sg13_hv_nmos w=10u l=2u ng=1
XLT ibtrm ibtrm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XLB ibbod ibbod 0 0 sg13_hv_nmos w=2u l=2u ng=1

* fb and out held by bench sources (also the ammeters), out at the code-15 level throughout
Vfb fb 0 dc 1.2 ac 0
Vout out 0 dc 2.7 ac 0

* code inputs, VDDH level, through 1 kohm
Vs0 s0src 0 {c0*vdd}
Rs0 s0src s0 1k
Vs1 s1src 0 {c1*vdd}
Rs1 s1src s1 1k
Vs2 s2src 0 {c2*vdd}
Rs2 s2src s2 1k
Vs3 s3src 0 {c3*vdd}
Rs3 s3src s3 1k

Xdut vddh 0 vref out fb s3 s2 s1 s0 ibea ibtrm ibbod ancrel_ref

.control
save i(vfb) i(vout) v(xdut.idac) v(xdut.xdac.m) v(xdut.xugen.vs)
* code 0: no sink, so out's current is Rfix's; Iu is vs over twelve Rfix (the same unit in one row)
op
let isink = -i(vfb) - i(vout)
let i0_na = isink * 1e9
let rfix = 1.5 / (-i(vout))
let iu = v(xdut.xugen.vs) / (12 * rfix)
let idac_pin = v(xdut.idac)
echo "i0_na = $&i0_na"
let iu_ua = iu * 1e6
echo "iu_ua = $&iu_ua"
echo "idac_pin_v = $&idac_pin"
set ius = "$&iu"
set rfixs = "$&rfix"
* code 1
alterparam c0=1
reset
op
let iu = $ius
let ratio1 = (-i(vfb) - i(vout)) / iu
print ratio1
* code 8
alterparam c0=0
alterparam c3=1
reset
op
let iu = $ius
let ratio8 = (-i(vfb) - i(vout)) / (8 * iu)
print ratio8
* code 15
alterparam c0=1
alterparam c1=1
alterparam c2=1
reset
op
let iu = $ius
let ratio15 = (-i(vfb) - i(vout)) / (15 * iu)
let rfix_kohm = $rfixs / 1000
print ratio15
echo "rfix_kohm = $&rfix_kohm"
* fb capacitance at code 15: fb and out carry the same AC
alter vfb acmag=1
alter vout acmag=1
ac lin 1 1meg 1meg
let c15 = imag(-i(vfb)) / (2 * pi * 1e6)
let cfb15_ff = real(c15) * 1e15
echo "cfb15_ff = $&cfb15_ff"
set cfbs = "$&cfb15_ff"
* Cff: out alone driven
alter vfb acmag=0
ac lin 1 1meg 1meg
let cff = imag(i(vfb)) / (2 * pi * 1e6)
let cff_ff = real(cff) * 1e15
echo "cff_ff = $&cff_ff"
* fb capacitance at code 0
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
reset
alter vfb acmag=1
alter vout acmag=1
ac lin 1 1meg 1meg
let c0f = imag(-i(vfb)) / (2 * pi * 1e6)
let cfb0_ff = real(c0f) * 1e15
echo "cfb0_ff = $&cfb0_ff"
let cfb_ff = cfb0_ff
let c15v = $cfbs
if c15v > cfb0_ff
  let cfb_ff = c15v
end
echo "cfb_ff = $&cfb_ff"
.endc
.end
