ANCREL trim_dc: trim search and every code
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 dc {iload}
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vddh)
* vectors made before the first analysis live in the constants plot, seen from every later plot
let measured = vector(32)
let ideal = vector(32)
let vmid = 0
let vlo = 0
let vhi = 0
let side_a = 0
let side_b = 0
let offset_untrimmed_mv = 0
let trim_span_mv = 0
let found = 0
let weight = 32
let trial = 0
let trim_found = 0
let n = 0
let k = 0
let mk = 0
let ik = 0
* untrimmed offset and trim span, loop closed at code 0
alterparam cal=0
alterparam code=0
alterparam iload=0
alterparam trim=32
reset
op
let vmid = v(vout)
let offset_untrimmed_mv = (vmid - 1.2) * 1e3
alterparam trim=0
reset
op
let vlo = v(vout)
alterparam trim=63
reset
op
let vhi = v(vout)
let side_a = (vlo - vmid) * 1e3
let side_b = (vmid - vhi) * 1e3
let trim_span_mv = side_a
if side_b < side_a
  let trim_span_mv = side_b
end
print offset_untrimmed_mv trim_span_mv side_a side_b
* the search, settled: cal = 1, inputs both at Vref
alterparam cal=1
let found = 0
let weight = 32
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
let trim_found = found
print trim_found
* every code at both loads, cal = 0
alterparam cal=0
alterparam trim=$&found
let n = 0
while n < 16
  alterparam code=$&n
  reset
  dc iload 0 500u 500u
  let measured[2 * n] = v(vout)[0]
  let measured[2 * n + 1] = v(vout)[1]
  let ideal[2 * n] = 1.2 + 0.1 * n
  let ideal[2 * n + 1] = 1.2 + 0.1 * n
  let n = n + 1
end
echo "index measured ideal" > $inputdir/levels.txt
let k = 0
while k < 32
  let mk = measured[k]
  let ik = ideal[k]
  echo "$&k $&mk $&ik" >> $inputdir/levels.txt
  let k = k + 1
end
.endc
.end
