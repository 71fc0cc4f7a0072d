ANCREL trim_hold: trim moved and held
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 dc {iload}
.control
save v(vout) v(vddh)
* vectors made before the first analysis live in the constants plot, seen from every later plot
let found = 0
let weight = 32
let trial = 0
let err_pm2 = 0
let err_pm2_mv = 0
let dt = 0
let tt = 0
let c = 0
let e = 0
let ld = 0
let il = 0
let err_tdrift = 0
let err_tdrift_mv = 0

* search the trim, settled, as trim_dc does
alterparam code=0
alterparam iload=0
alterparam cal=1
while weight >= 1
  let trial = found + weight
  alterparam trim=$&trial
  reset
  op
  if v(vout) > v(vddh) / 2
    let found = trial
  end
  let weight = floor(weight / 2)
end
print found

* move the found code by -2 and +2 LSB: codes 0 and 15, both loads
alterparam cal=0
let dt = -2
while dt <= 2
  let tt = found + dt
  if tt < 0
    let tt = 0
  end
  if tt > 63
    let tt = 63
  end
  alterparam trim=$&tt
  let c = 0
  while c <= 15
    alterparam code=$&c
    reset
    dc iload 0 500u 500u
    let e = vecmax(abs(v(vout) - 1.2 - 0.1 * c))
    if e > err_pm2
      let err_pm2 = e
    end
    let c = c + 15
  end
  let dt = dt + 4
end
let err_pm2_mv = err_pm2 * 1e3
print err_pm2_mv

* hold the found code at -40 C and 85 C: the trim follows Iu and the pair's gm, the offset hardly moves.
* Each end is reached by a temperature sweep from 27 C in two steps, each point starting from the
* last: a cold start at -40 C with the load failed its operating point (typ sample 1, failure notes)
alterparam trim=$&found
let c = 0
while c <= 15
  alterparam code=$&c
  let ld = 0
  while ld <= 1
    let il = 500u * ld
    alterparam iload=$&il
    reset
    dc temp 27 -40 -33.5
    let e = abs(v(vout)[2] - 1.2 - 0.1 * c)
    if e > err_tdrift
      let err_tdrift = e
    end
    dc temp 27 85 29
    let e = abs(v(vout)[2] - 1.2 - 0.1 * c)
    if e > err_tdrift
      let err_tdrift = e
    end
    let ld = ld + 1
  end
  let c = c + 15
end
let err_tdrift_mv = err_tdrift * 1e3
print err_tdrift_mv
.endc
.end
