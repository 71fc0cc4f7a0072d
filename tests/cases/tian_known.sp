Known loop for the Tian loop-gain measurement: two poles, loaded break, known return ratio
* A test input of tb/measure.py (not the macro): behavioural sources are allowed here. The amplifier
* is a gain of -{a0} on the input node x, a pole at the RC node n2, an output resistance into a
* capacitive load, and a resistive feedback path back to x, which is loaded by Rin || Cin so that
* the break is not ideal in either direction. The same loop is built twice: once with the Tian
* probe at the break, once with the controlled source's input taken from a test source, whose
* returned signal is the loop's return ratio T = -v(xr)/vt (the reference answer).
.param a0=1000 vi=0 ii=0
* loop with the Tian probe: x is the amplifier's input side
E1 n1 0 x 0 {-a0}
R1 n1 n2 1k
C1 n2 0 {cpole}
E2 n3 0 n2 0 1
Ro n3 out 2k
CL out 0 20p
Rf out fb 10k
Rl fb 0 30k
Vi x fb dc 0 ac {vi}
Ii 0 x dc 0 ac {ii}
Rin x 0 200k
Cin x 0 2p
* the same loop with its controlled source driven by vt: the reference return ratio
E1r n1r 0 vt 0 {-a0}
R1r n1r n2r 1k
C1r n2r 0 {cpole}
E2r n3r 0 n2r 0 1
Ror n3r outr 2k
CLr outr 0 20p
Rfr outr xr 10k
Rlr xr 0 30k
Rinr xr 0 200k
Cinr xr 0 2p
Vt vt 0 dc 0 ac 1
.param cpole=40n
.control
set wr_singlescale
set wr_vecnames
alterparam vi=1
alterparam ii=0
reset
ac dec 50 10 1g
let vx1 = v(x)
let ix1 = i(vi)
let tref = -v(xr)
alterparam vi=0
alterparam ii=1
reset
ac dec 50 10 1g
let vx2 = v(x)
let ix2 = i(vi)
let vx1 = ac1.vx1
let ix1 = ac1.ix1
let tr = ac1.tref
wrdata $inputdir/tian.txt vx1 ix1 vx2 ix2
wrdata $inputdir/tref.txt tr
.endc
.end
