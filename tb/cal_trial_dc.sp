ANCREL cal_trial, offset planted between two trim codes
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 dc {iload}
.control
* the input-pair half on inp, the trial code and the cases, written in by tb/cal_trial.py
set pair = ( )
let target = 32
let codes = vector(1)
let loads = vector(1)
* vectors made before the first analysis live in the constants plot, seen from every later plot
let dprobe = 2m
let e_code = 0
let e_next = 0
let e_probe = 0
let slope = 0
let d_set = 0
let d_set_mv = 0
let lsb_mv = 0
let n = 0
let c = 0
let ld = 0
let side = vector(2)
let s_code = 0
let s_next = 0
let k = 0
let tc = 0
save v(vout) v(vddh) v(xdut.fb) v(vref)
alterparam cal=0
alterparam code=0
alterparam iload=0

* closed-loop offset at the trial code and the next, and its slope in the pair's delvto
alterparam trim=$&target
reset
op
let e_code = v(xdut.fb) - v(vref)
let tc = target + 1
alterparam trim=$&tc
reset
op
let e_next = v(xdut.fb) - v(vref)
reset
foreach dev $pair
  alter $dev delvto = $&dprobe
end
op
let e_probe = v(xdut.fb) - v(vref)
let slope = (e_probe - e_next) / dprobe
let d_set = -(e_code + e_next) / (2 * slope)
let d_set_mv = d_set * 1e3
let lsb_mv = abs(e_next - e_code) * 1e3
print e_code e_next slope d_set_mv lsb_mv

* settled decisions at both codes for every case, cal = 1
alterparam cal=1
while n < length(codes)
  let c = codes[n]
  let ld = loads[n]
  alterparam code=$&c
  alterparam iload=$&ld
  let k = 0
  while k < 2
    let tc = target + k
    alterparam trim=$&tc
    reset
    foreach dev $pair
      alter $dev delvto = $&d_set
    end
    op
    let side[k] = v(vout) - v(vddh) / 2
    let k = k + 1
  end
  let s_code = side[0]
  let s_next = side[1]
  print s_code s_next
  let n = n + 1
end
.endc
.end
