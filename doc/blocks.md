# ANCREL blocks

This page describes how each block of the macro works. The netlists in `ip/` carry the reason
for each device size beside the device; the limits are the specification's. Currents are
typical, with Iu = 1 uA (0.69 uA at slow, 1.53 uA at fast, because Rset follows rhigh's sheet
spread and temperature coefficient).

## Unit-current generator (ancrel_ugen)

An NMOS-input OTA drives a small hv NMOS follower whose source holds VREF across Rset, twelve
rhigh units in series, each the Rfix unit of the feedback DAC. The follower's drain current Iu
comes from a cascoded PMOS diode whose gate is taken from the cascode drain. The matched PMOS
copies hang on that diode node, which is a low-impedance node outside the OTA loop, and are
cascoded like the diode, so every unit sits at the same drain voltage. Each matched unit is its
own instance, so it draws its own mismatch. The diode and the four idac units set the output's
gain, so they are about eleven times the area of the bias copies (400 um² against 35 um²). All
24 units' gates hang on the diode node nd, charged by the diode's gm alone: its time constant sets
how far the copies lag Iu after a supply ramp, which is why the precision units are not larger.

| output | current | next stage |
|---|---|---|
| idac | 4 Iu | feedback DAC reference |
| ibea | 12 Iu | error amplifier bias |
| ibc | 2 Iu | feedback DAC cascode bias |
| ibtrm | 4 Iu | trim DAC reference |
| ibbod | 2 Iu | brown-out detector bias |

The OTA tail is an Iu copy (self-biased). A static start-up branch with no stored charge senses
the Rset voltage, pulls the PMOS diode on while that voltage is low, and turns off once Iu flows,
so the generator also restarts after a supply dip. A second sense on the copies' own bias vbn
turns the start-up down once the copies carry about 0.45 to 0.55 uA (slow to fast), so with VREF
absent every copy stays near that current, and a late VREF brings them up to Iu from below.

## Feedback DAC (ancrel_fbdac)

Rfix, one rhigh unit of the same geometry as the Rset units, runs from VOUT to the amplifier's
feedback node fb, with Cff of about 1 pF (cap_cmim) across it. The DAC sinks code × Iu from fb,
so VOUT = Vfb + Rfix · code · Iu = 1.2 V · (1 + code / 12).

The 4 Iu reference enters at the iref pin and flows into the common drain of four reference
cascodes, over the four reference units. That drain is the loop's one high-impedance node, with
1.5 pF (Cc) on it. A follower, w=24 um l=0.6 um with its gate on iref and a diode of about 16
units' W/L as its load, drives the gate line m of the reference units and the sinks; the loop
sets m where the reference units carry iref, and the follower holds m at about 3 kOhm against the
charge that the sinks draw when fb dips, where the diode-connected reference of the stages before
held it at about 57 kOhm. The cascode bias ibc comes from a 2 Iu copy of the generator through a
bias resistor Rb to m, so it sits 2 Iu · Rb above m, about 0.45 V and the same at every corner (Iu · Rb is VREF times a
ratio of rhigh resistances),
and reference and sinks share their drain voltage. iref sits a follower's Vgs above m, 1.9 to
2.0 V, inside the generator's idac copies' range at VDDH 3.0 V. Fifteen unit sinks, each with its own
cascode, form the bits of 1, 2, 4 and 8 units. Each bit's current is steered to fb (VSEL bit 1)
or to VDDH (bit 0) through a small NMOS pair, so the sinks never turn off. The VSEL pins are
VDDH-level inputs; their complements come from small hv inverters inside the block.

In the drawn reference the 4 reference units and 15 sinks fill 5 × 5 slots inside a ring of
dummy units. The units are placed in point-symmetric pairs, so every group's centroid is the
array's centre, and the pairs are shared out so that each bit's second moments come as close to
the reference's as the slots allow. Bit 0 is a single unit, so it sits in the centre slot: its
first moments vanish there, but its second moments cannot match the reference's. The generator's
master and idac units lie in two rows with an end dummy at each end. The idac units take the
four corners, each diagonal pair point-symmetric about the centre, and the master sits above a
dummy in the middle. The DAC's gate line m, its bias idac, the generator's nd and the OTA's
nodes run between VSS tracks, and the switches, inverters and their code lines have rows of
their own.

The drawn reference measures 307.6 um × 308.0 um (94,722 um²). From the bottom, it contains
the resistor block, a band with the steering and code rows, the DAC array, a band with the OTA
row, the bias copies and the two precision rows. Each Rset unit and Rfix is drawn as four
straight segments in series, joined on Metal1 at alternate ends, which LVS reads as one rhigh.
The segments are shortened by the resistance of their extra heads, so that a unit has the
schematic's resistance. The units stand side by side at one pitch, with Rfix in the middle, a
dummy unit at each end and both ends of every unit at the top. Rows in one band lie side by side
and share the channels below and above them, and the code rows keep a band to themselves. The
port columns run over the rows' right ends, and fb's column lies right of them.

## Error amplifier (ancrel_ea)

A PMOS-input folded cascode (NMOS folding sinks with NMOS cascodes, a wide-swing PMOS cascode
mirror load) drives a push-pull hv output stage through a Monticelli class-AB control (a
floating NMOS/PMOS pair between the two output gates). Miller capacitors Cc with nulling
resistors Rz run from VOUT to each output gate through transmission gates controlled by cca and
ccb. In calibration the Cc-Rz branches are held at the class-AB replica gate voltages kp and kn
by two minimum-size switches on cal and calb, so no node floats and the capacitors reconnect with
about the charge they carry in regulation. The transmission gates open as cal rises, one delay
after calb falls: through the mux's gap gp is held at kp through the closed gate and the
precharge switch on calb, and gn keeps its Miller capacitor, so the open amplifier does not
integrate the mux's charge into bare gates. The input mux connects the inverting
input to fb in regulation (calb) and to VREF in calibration (cal), with non-overlapping phases.
The folding nodes tp (output branch) and tn (mirror branch) take the trim currents.

| current (typical) | value |
|---|---|
| ib | 12 uA (10 uA before stage 6; the rows below are stage 5's operating point scaled by 1.2, not rerun) |
| first stage and class-AB control | about 46 uA |
| output stage at rest | about 205 uA at code 0, 245 to 265 uA at code 15 |

## Offset-trim DAC (ancrel_trim)

The 4 Iu reference sinks into a diode of 45 unit devices (1.5 um × 20 um), so one unit carries
about 89 nA. Bit k is 2^k units, whose current is steered by a pair of NMOS switches to tn (t_k =
1, lowers VOUT) or to tp (tb_k = 1, raises VOUT). All 63 units always flow, so the folding
branches keep their current at every code. With the amplifier biased as the generator biases it
(12 Iu into ibea, 4 Iu into ibtrm), the input-referred step is 1.37 mV at typical, 1.09 mV at
slow and 1.66 mV at fast, and the span is +43.7 / -42.3 mV at typical and +34.9 / -33.8 mV at
slow. These figures come from signoff sim of trim_sweep at typ, slow and fast on commit 2a37849
(extracted core alone). The step grows to 1.71 mV fast and hot at 3.0 V (trim_sweep at the
crossing fast_hot_3v0, `doc/crossings.md`). A rising code lowers VOUT in calibration, and the
reset code 100000 is the middle of the range. In the drawn core the 108 units fill a 6 × 18 array,
placed in point-symmetric pairs about its centre, with the diode and bit 0 nearest the centre.

## Brown-out detector (ancrel_bod)

ok (VDDH level) is 1 when VDDH is above the brown-out trip, VREF is present and the comparator is
biased. A divider of 40 matched rhigh units (4 um × 150 um) feeds the comparator's tap:

| state | tap | trip |
|---|---|---|
| ok = 1 (hysteresis unit shorted) | 17/39 VDDH | falling, 1.2 V × 39/17 = 2.753 V |
| ok = 0 | 17/40 VDDH | rising, 1.2 V × 40/17 = 2.824 V |

Both trips are ratios of identical units, so rhigh's spread and temperature cancel. The
comparator is an NMOS pair (10 um × 4 um) with a PMOS mirror load, then a PMOS common-source stage
and VDDH inverters; its tail and second stage are copies of the 2 Iu bias. A VREF-present sense,
an hv NMOS with its gate on VREF fed through 3 MOhm of rhigh, in series with a copy of the bias
diode, goes low only when VREF is above about 0.9 V and the bias flows; ok = comparator AND
VREF-present. The block draws about 6 uA at 3.3 V.

## Level shifters (ancrel_ls)

Up-shifters move trim[5:0] and cal from VDDL to VDDH. Each bit is a cross-coupled shifter: hv
NMOS pull-downs driven by the input and by its VDDL inverter, weak hv PMOS cross-coupled loads and
VDDH output inverters. A VDDL-present sense (an hv NMOS gate on VDDL with a 5 MOhm rhigh pull-up)
forces cal = 0 and the trim to 100000 while VDDL is absent.

cal leaves the block as non-overlapping pairs from a feed-forward generator: cal is the request
AND its copy delayed by one RC (100 kOhm rhigh, 1 pF cap_cmim, about 100 ns at typical), calb is
the NOR of the two, so the mux breaks before it makes. cca falls with the request's and calb's
delayed copies, as cal rises, so the Miller switches stay closed through the gap. The delay of
calb times cca's rise, so the Miller switches reconnect after the mux.
The generator has no loop, so its DC state is unique.

Down-shifters are non-inverting. cmp_l is 1 when fb is above about VREF and cal is 1: a VDDH NAND
of fb and cal, an inverter, then a VDDL-supplied hv inverter and a VDDL inverter. The NAND's
threshold lies near VREF (1.10 V at slow, 1.18 V at typ, 1.27 V at fast). fb is VOUT less the
DAC's drop across Rfix, so the reader compares VOUT with its own set value at every code, and a
trial that starts at the set value favours neither answer. In regulation the NAND's NMOS stack
is off, so fb draws no crowbar current; its gates and sense line add about 23 fF to fb. ok_l follows ok and is 0 when VDDH
is absent. The block draws about 0.6 uA from VDDH (the VDDL-present sense).

## Sequencer (rtl/ancrel_seq.sv)

| mode | entered when | cal | trim | pgood |
|---|---|---|---|---|
| OFF | RST_N low or ok low | 0 | 100000 | 0 |
| BIAS | reset released through two flops | 0 | 100000 | 0 |
| CAL | 200 cycles later, so that Iu and every bias have settled | 0 for 10 cycles, then 1 for 32, in every trial | SAR from 100000, bit 5 to 0, 42 cycles a trial | 0 |
| CLOSE | SAR done | 0 | final | 0 |
| RUN | 100 cycles later | 0 | final | 1 |

In a trial the bit is set and the loop is first closed for 10 cycles, so that the output stage
leaves the rail where the last decision drove it: the precharged Miller capacitors reconnect and
pull its gates back to their regulating point. Then cal opens the loop for 32 cycles and cmp is
read through a two-flop synchroniser, 30 cycles after cal rises: cmp = 1 (VOUT above its set
value) means more trim is needed, so the bit stays 1. Without the closed phase, a trial that
followed two decisions to the same side started from gates at the rail and could not cross
VDDH/2 in 32 cycles at slow. The reset is RST_N AND ok,
asserted at once and released through two flops. PGOOD is its register AND RST_N AND ok, so it
falls without the clock. The clock is 10 MHz; every count is a parameter.

## Top level (ancrel)

`ip/ancrel.sp` wires the blocks and carries the wire-load estimates of the long top-level routes.
`ancrel_loop` is the whole macro with the amplifier's feedback input brought out apart from the
feedback node, so that the loop_ac bench can break the loop there; `ancrel` joins the two.
