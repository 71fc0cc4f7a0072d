* ancrel: regulator top level
.subckt ancrel_loop vddh vss vddl vref vout fb fb_ea vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l
* reference half: the generator (Iu = Vref/Rset; 10 Iu to the ea, 4 Iu to the trim, 2 Iu to the
* bod) and the feedback DAC (Rfix || Cff from vout to fb, code x Iu sunk from fb)
xref vddh vss vref vout fb vsel3 vsel2 vsel1 vsel0 ibea ibtrm ibbod ancrel_ref
* error amplifier with its offset trim: a follower of vref at fb
xcore vddh vss vref fb_ea vout cal calb cca ccb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ibea ibtrm
+ ancrel_core
* brown-out detector: ok = VDDH above the trip AND Vref present
xbod vddh vss vref ibbod ok ancrel_bod
* level shifters between the 1.2 V sequencer and the VDDH blocks; the reader compares fb with
* about Vref, that is VOUT with its set value at every code
xls vddh vddl vss trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l fb ok
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb cca ccb cmp_l ok_l ancrel_ls
* estimated wire loads of the top-level routes (about 0.1 fF/um of Metal2 to substrate):
* vref runs to the ugen, the ea and the bod (about 300 um); vout from the output stage to the
* DAC's Rfix (about 200 um); the 1 mA output route is wide, so 40 fF. The shifter's reader
* carries its own 20 fF on fb.
xcw_vref vref vss cparasitic c=30f
xcw_vout vout vss cparasitic c=40f
xcw_ok ok vss cparasitic c=15f
xcw_cal cal vss cparasitic c=10f
xcw_calb calb vss cparasitic c=10f
.ends ancrel_loop

.subckt ancrel vddh vss vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l
xloop vddh vss vddl vref vout fb fb vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel_loop
.ends ancrel
