ANCREL fbdac_dc: DAC currents

.param c0=0 c1=0 c2=0 c3=0
.param code={c0 + 2*c1 + 4*c2 + 8*c3}

Vdd vdd_src 0 {vdd}
Rdd vdd_src vddh 1

* iref: bench source through a PMOS mirror
Vrep rp0 0 0.1
XRrep rp0 0 0 rhigh w=4.24u l=305.8u
Fib 0 pd Vrep 4
XPD pd pd vddh vddh sg13_hv_pmos w=24u l=24u ng=1
XPC irm pd vddh vddh sg13_hv_pmos w=24u l=24u ng=1
Vmref irm iref 0

* fb and out held by bench sources (also the ammeters)
Vfb fb 0 dc 1.2 ac 0
Vout out 0 dc {1.2 + 0.1*code} ac 0

* code inputs, VDDH level, through 1 kohm
Vs0 s0src 0 {c0*vdd}
Rs0 s0src s0 1k
Vs1 s1src 0 {c1*vdd}
Rs1 s1src s1 1k
Vs2 s2src 0 {c2*vdd}
Rs2 s2src s2 1k
Vs3 s3src 0 {c3*vdd}
Rs3 s3src s3 1k

Xdut vddh 0 out fb iref s3 s2 s1 s0 ancrel_fbdac

.control
save i(vfb) i(vout) i(vmref) v(iref) v(xdut.m)
* code 0
op
let isink = -i(vfb) - i(vout)
let i0_na = isink * 1e9
let vref_pin = v(iref)
echo "i0_na = $&i0_na"
let iref_ua = i(vmref) * 1e6
echo "iref_ua = $&iref_ua"
echo "iref_pin_v = $&vref_pin"
* code 1
alterparam c0=1
reset
op
let ratio1 = (-i(vfb) - i(vout)) / (0.25 * i(vmref))
print ratio1
* code 8
alterparam c0=0
alterparam c3=1
reset
op
let ratio8 = (-i(vfb) - i(vout)) / (2 * i(vmref))
print ratio8
* code 15
alterparam c0=1
alterparam c1=1
alterparam c2=1
reset
op
let ratio15 = (-i(vfb) - i(vout)) / (3.75 * i(vmref))
let rfix_kohm = 1.5 / (-i(vout)) / 1000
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
