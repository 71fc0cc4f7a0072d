ANCREL trim_dc: trim search and every code
.include ../ip/ancrel.sp
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel

.include inc/macro_path.inc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vddh)
* vectors made before the first analysis live in the constants plot, seen from every later plot
compose gray values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
let measured = vector(32)
let ideal = vector(32)
let steps = 64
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
let position = 0
let trim_found = 0
let i = 0
let c = 0
let first = 0
let k = 0
let mk = 0
let ik = 0

* untrimmed offset and trim span, loop closed at code 0 (path 0, 1, 2: trim 32, 0, 63)
alter vpath = 0
op
let vmid = v(vout)
alter vpath = 1
op
let vlo = v(vout)
alter vpath = 2
op
let vhi = v(vout)
let offset_untrimmed_mv = (vmid - 1.2) * 1e3
let side_a = (vlo - vmid) * 1e3
let side_b = (vmid - vhi) * 1e3
let trim_span_mv = side_a
if side_b < side_a
  let trim_span_mv = side_b
end
print offset_untrimmed_mv trim_span_mv side_a side_b

* the search, settled: cal = 1, inputs both at Vref (path 3 + trim)
let found = 0
let weight = 32
while weight >= 1
  let trial = found + weight
  let position = 3 + trial
  alter vpath = $&position
  op
  if v(vout) > v(vddh) / 2
    let found = trial
  end
  let weight = floor(weight / 2)
end
let trim_found = found
print trim_found

* every code at both loads, cal = 0, along the path from 100: codes in Gray order, the pins
* ramped over 64 points between neighbouring states
alterparam trim_held=$&found
reset
dc vpath 100 131 0.015625
let i = 0
while i < 16
  let c = gray[i]
  let first = i - 2 * floor(i / 2)
  let measured[2 * c + first] = v(vout)[steps * 2 * i]
  let measured[2 * c + 1 - first] = v(vout)[steps * (2 * i + 1)]
  let ideal[2 * c] = 1.2 + 0.1 * c
  let ideal[2 * c + 1] = 1.2 + 0.1 * c
  let i = i + 1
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
