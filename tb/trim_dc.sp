ANCREL trim_dc: offset-trim search in .op, then every code at no load and 500 uA
* Bench for the rows vout_error, offset_untrimmed and trim_span (figures trim_dc.err_abs_mv,
* .offset_untrimmed_mv, .trim_span_mv), over fixed-seed mismatch: one run is one sample, and keeps
* its mismatch across alterparam and reset. The macro without its sequencer; the deck plays the
* sequencer's search with fully settled decisions: cal = 1, trim bits 5 to 0 tried in turn (lower
* bits cleared before the first trial), and each trial bit kept where VOUT > VDDH/2 (cmp = 1: more
* trim needed). Then cal = 0 and VOUT is read at codes 0..15 at 0 and 500 uA; tb/measure.py takes
* the worst |VOUT - (1.2 V + code x 100 mV)| (post script).
* Reported beside: the untrimmed offset (VOUT - Vref at code 0, trim at its mid code 100000), the
* trim span (the smaller of VOUT(trim 0) - VOUT(trim 32) and VOUT(trim 32) - VOUT(trim 63) at code 0),
* err_pm2_mv: the worst error at codes 0 and 15, both loads, with the found trim moved by -2 and +2 LSB
* (the sequencer's timed decisions may end there); and err_tdrift_mv: the worst error at codes 0 and
* 15, both loads, with the found trim held while the temperature goes to -40 C and to 85 C.
.include ../ip/ancrel_core.sp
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
  alterparam iload=0
  reset
  op
  let measured[2 * n] = v(vout)
  alterparam iload=500u
  reset
  op
  let measured[2 * n + 1] = v(vout)
  let ideal[2 * n] = 1.2 + 0.1 * n
  let ideal[2 * n + 1] = 1.2 + 0.1 * n
  let n = n + 1
end
* the found code moved by -2 and +2 LSB, at codes 0 and 15, both loads
let err_pm2 = 0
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
    alterparam iload=0
    reset
    op
    let e = abs(v(vout) - 1.2 - 0.1 * c)
    if e > err_pm2
      let err_pm2 = e
    end
    alterparam iload=500u
    reset
    op
    let e = abs(v(vout) - 1.2 - 0.1 * c)
    if e > err_pm2
      let err_pm2 = e
    end
    let c = c + 15
  end
  let dt = dt + 4
end
let err_pm2_mv = err_pm2 * 1e3
print err_pm2_mv
* the found code held while the temperature moves to each end of the range (-40 C and 85 C), at
* codes 0 and 15, both loads: the trim follows Iu and the input pair's gm, the offset hardly moves
alterparam trim=$&found
let err_tdrift = 0
let c = 0
while c <= 15
  alterparam code=$&c
  let ld = 0
  while ld <= 1
    let il = 500u * ld
    alterparam iload=$&il
    reset
    option temp=-40
    op
    let e = abs(v(vout) - 1.2 - 0.1 * c)
    if e > err_tdrift
      let err_tdrift = e
    end
    option temp=85
    op
    let e = abs(v(vout) - 1.2 - 0.1 * c)
    if e > err_tdrift
      let err_tdrift = e
    end
    let ld = ld + 1
  end
  let c = c + 15
end
let err_tdrift_mv = err_tdrift * 1e3
print err_tdrift_mv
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
