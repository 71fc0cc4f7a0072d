ANCREL fb_node: capacitance of the whole fb node
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout fb fb_ea vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel_loop
vddh_src vddh_s 0 dc {vdd}

* the core's share: fb_ea is the amplifier's input side
vcore fb fb_ea dc 0

* One AC source drives fb and vout through 1 mF each, so the loop stays closed at DC and Rfix
* and Cff carry no AC: the source's current into fb is then fb's capacitance to ground.
vac acs 0 dc 0 ac 1
vmfb acs acfb dc 0
cfbx acfb fb 1m
coutx acs vout 1m

.control
save i(vmfb) i(vcore)
let cnode = vector(2)
let ccore = vector(2)
let k = 0
foreach code 0 15
  alterparam code=$code
  reset
  ac lin 1 1meg 1meg
  let cnode[k] = imag(i(vmfb)) / (2 * pi * 1e6) * 1e15
  let ccore[k] = imag(i(vcore)) / (2 * pi * 1e6) * 1e15
  destroy
  let k = k + 1
end

* report each code, and the larger
let cnode0_ff = cnode[0]
let cnode15_ff = cnode[1]
let ccore0_ff = ccore[0]
let ccore15_ff = ccore[1]
let cdac0_ff = cnode0_ff - ccore0_ff
let cdac15_ff = cnode15_ff - ccore15_ff
let cfb_node_ff = vecmax(cnode)
let cfb_core_ff = vecmax(ccore)
echo "cnode0_ff = $&cnode0_ff"
echo "cnode15_ff = $&cnode15_ff"
echo "ccore0_ff = $&ccore0_ff"
echo "ccore15_ff = $&ccore15_ff"
echo "cdac0_ff = $&cdac0_ff"
echo "cdac15_ff = $&cdac15_ff"
echo "cfb_core_ff = $&cfb_core_ff"
echo "cfb_node_ff = $&cfb_node_ff"
.endc
.end
