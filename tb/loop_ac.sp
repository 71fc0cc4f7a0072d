ANCREL loop_ac: regulation-loop gain
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
.param vi=0 ii=0
xdut vddh 0 vddl vref vout fb fb_ea vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel_loop
vddh_src vddh_s 0 dc {vdd}
iload vout 0 dc {iload}
* Tian probe: fb_ea is the amplifier's input side
vprobe fb_ea fb dc 0 ac {vi}
iprobe 0 fb_ea dc 0 ac {ii}
.control
set wr_singlescale
set wr_vecnames
save v(fb_ea) i(vprobe) v(vout)
alterparam vi=1
alterparam ii=0
reset
ac dec 20 0.1 1g
let vx1 = v(fb_ea)
let ix1 = i(vprobe)
set first = $curplot
alterparam vi=0
alterparam ii=1
reset
ac dec 20 0.1 1g
let vx2 = v(fb_ea)
let ix2 = i(vprobe)
let vx1 = {$first}.vx1
let ix1 = {$first}.ix1
wrdata $inputdir/tian.txt vx1 ix1 vx2 ix2
.endc
.end
