ANCREL cal_timed, settled offset search
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 dc {iload}
.control
* the input-pair half on inp and the target code, written in by tb/cal_timed.py
set pair = ( )
let target = 0
let frac = 0
* vectors made before the first analysis live in the constants plot, seen from every later plot
let dlim = 0.12
let steps = 14
let balance_d = vector(2)
let lo = 0
let hi = 0
let mid = 0
let s_lo = 0
let s_hi = 0
let s_mid = 0
let bracket_ok = 1
let code = 0
let k = 0
let n = 0
let d_set = 0
let found = 0
let weight = 32
let trial = 0
save v(vout) v(vddh)
alterparam cal=1

* bisect the offset on the pair's half at which VOUT sits at VDDH/2, at codes target and target + 1
while k < 2
  let code = target + k
  alterparam trim=$&code
  reset
  let lo = -dlim
  foreach dev $pair
    alter $dev delvto = $&lo
  end
  op
  let s_lo = v(vout) - v(vddh) / 2
  let hi = dlim
  foreach dev $pair
    alter $dev delvto = $&hi
  end
  op
  let s_hi = v(vout) - v(vddh) / 2
  if s_lo * s_hi > 0
    let bracket_ok = 0
  end
  let n = 0
  while n < steps
    let mid = (lo + hi) / 2
    foreach dev $pair
      alter $dev delvto = $&mid
    end
    op
    let s_mid = v(vout) - v(vddh) / 2
    if s_mid * s_lo > 0
      let lo = mid
      let s_lo = s_mid
    else
      let hi = mid
    end
    let n = n + 1
  end
  let balance_d[k] = (lo + hi) / 2
  let k = k + 1
end
let d_code_mv = balance_d[0] * 1e3
let d_next_mv = balance_d[1] * 1e3
print bracket_ok d_code_mv d_next_mv

* plant the offset frac of an LSB above the target, then search it again in .op
let d_set = balance_d[0] + frac * (balance_d[1] - balance_d[0])
let d_set_mv = d_set * 1e3
print d_set_mv
while weight >= 1
  let trial = found + weight
  alterparam trim=$&trial
  reset
  foreach dev $pair
    alter $dev delvto = $&d_set
  end
  op
  if v(vout) > v(vddh) / 2
    let found = trial
  end
  let weight = floor(weight / 2)
end
let op_code = found
print op_code
.endc
.end
