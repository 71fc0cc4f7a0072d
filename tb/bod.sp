ANCREL bod: brown-out trips

.param tri=1 vrefa=1.2

Vh vhs 0 PWL(0 {vdd} 20u {vdd} 1020u {vdd-tri*(vdd-2.5)} 1040u {vdd-tri*(vdd-2.5)} 2040u {vdd} 2060u {vdd})
Rh vhs vh 1
* the rail's decoupling, 100 pF (cap_cmim 258 um square): without any capacitance at vh the step
* collapsed where ok rose, at typ samples 3 and 5
XCh vh 0 cap_cmim w=258u l=258u
Vmh vh vddh_b 0
Vl vls 0 {vddl}
Rl vls vl 1

Vr vrs 0 PWL(0 {vrefa} 20u {vrefa} 220u 1.2)
Rr vrs vref 1k
Cr vref 0 10p

* bias: the macro's own reference half, whose ibbod copy (2 Iu) feeds the bod; its DAC at code 0
* with out and fb held near VREF through 1 kOhm, its other copies into stand-ins of their next
* stages' input diodes (as in the ugen_ac bench)
XREF vh 0 vref fbh fbh 0 0 0 0 ibea ibtrm nib ancrel_ref
Vfbh fbs 0 1.2
Rfbh fbs fbh 1k
Vmib nib ib 0
XLE ibea ibea 0 0 sg13_hv_nmos w=10u l=2u ng=1
XLT ibtrm ibtrm 0 0 sg13_hv_nmos w=4u l=2u ng=1

XDUT vddh_b 0 vref ib ok ancrel_bod

* next stage: the level shifter's ok input (other inputs at 0 V)
XLS vh vl 0 0 0 0 0 0 0 0 0 ok
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb cca ccb cmp_l ok_l ancrel_ls

* every node gets 1 TOhm to ground (at most 3.6 pA, a millionth of the 2 uA bias): without it ngspice
* stopped 2 to 5 of each corner's 10 runs at quiet points ("timestep too small") on stage 6's
* circuits; the suspect, not proven, is the DAC's new high-impedance node iref (failure notes, Stage 6)
.options rshunt=1e12
.control
save v(vh) v(ok) v(vref) i(vmh) i(vmib)
* steps of 1 us at most: the ramps take 1 ms, and ngspice refines the step where ok switches
tran 1u 2060u 0 0.5u
meas tran fall_v find v(vh) when v(ok)=1.25 fall=1
meas tran rise_v find v(vh) when v(ok)=1.25 rise=1 td=1030u
let hyst_mv = (rise_v - fall_v)*1000
echo "hyst_mv = $&hyst_mv"
meas tran ipin avg i(vmh) from=10u to=19u
meas tran iibm avg i(vmib) from=10u to=19u
let idd_ua = (ipin + iibm)*1e6
echo "idd_ua = $&idd_ua"
meas tran ok_2v5_max_v max v(ok) from=1020u to=1040u
wrdata $inputdir/bod.txt v(vh) v(ok)

* ---- part 2: Vref absent, then ramping ----
alterparam tri=0
alterparam vrefa=0
reset
tran 1u 240u
meas tran ok_novref find v(ok) at=18u
meas tran vref_th_v find v(vref) when v(ok)=1.65 rise=1
echo "vref_th_v = $&vref_th_v"

.endc
.end
