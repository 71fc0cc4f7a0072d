ANCREL noise: output noise
.include ../ip/ancrel.sp
.include inc/macro_dc.inc
.param code=0
* KLU breaks .noise
.option sparse
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
vddh_src vddh_s 0 dc {vdd}
iload vout 0 dc 0
.control
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
set ppd = 20

* the reference and its 1 kohm are taken as noiseless: the figures are the macro's own
alter vref_src ac = 1
alter rvref noisy = 0

* every device's contribution, 10 Hz to 1 MHz
noise v(vout) vref_src dec $ppd 10 1meg 1

* densities at 1 kHz and 100 kHz, and the gain from VREF
setplot noise1
let k1k = 2 * $ppd
let k100k = 4 * $ppd
let vn_1k_nv = sqrt(onoise_spectrum[k1k]) * 1e9
let vn_100k_nv = sqrt(onoise_spectrum[k100k]) * 1e9
let vref_gain_1k = sqrt(onoise_spectrum[k1k] / inoise_spectrum[k1k])
print vn_1k_nv vn_100k_nv vref_gain_1k
wrdata $inputdir/noise_density.txt onoise_spectrum

* integral, and each device's share for the post script
setplot noise2
let vn_int_uv = sqrt(onoise_total) * 1e6
print vn_int_uv
write $inputdir/noise_totals.raw
.endc
.end
