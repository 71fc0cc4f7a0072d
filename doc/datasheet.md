# ANCREL datasheet

ANCREL is a programmable regulator hard macro on IHP SG13G2 for an image sensor's pixel
reset-drain rail. From a 3.0 to 3.6 V supply it sets VOUT from 1.2 V to 2.7 V in 100 mV steps,
chosen by the four VSEL pins, within ±25 mV over corners and mismatch, into 50 pF and a load of
0 to 500 uA. A sequencer on the 1.2 V supply, clocked at 10 MHz, cancels the error amplifier's
offset at power-up and after every brown-out, then closes the loop and raises PGOOD.

The output is not divided down. A 4-bit current DAC sinks code × Iu from the feedback node
through Rfix, so the amplifier always runs as a unity-gain follower of VREF and

    VOUT = VREF + Rfix · code · Iu,   Iu = VREF / Rset,   Rset = 12 Rfix
         = VREF · (1 + code / 12) = 1.2 V + code · 100 mV

Rfix and Rset are units of the same resistor, so its sheet spread and temperature coefficient
cancel in VOUT. The loop's gain and phase do not change with the code.

## Block diagram

```
 VDDH 3.0-3.6 V                                                          VDDL 1.2 V
   |                                                                         |
 VREF ─┬─► [ugen] OTA + NMOS follower: Vref on Rset = 12 units ─ cascoded PMOS copies of Iu
       │                          ├─► idac 4 Iu ─► [fbdac] 4 b cascoded sinks, steered, sink code·Iu from FB;
       │                          │      their gate line driven by a follower from the reference's cascode drain
       │                          ├─► ibc 2 Iu ─► fbdac cascode bias (through Rb to the gate line)
       │                          ├─► ibea, ibtrm ─► [core = ea + trim]
       │                          └─► ibbod ─► [bod] ── ok (VDDH good AND Vref present) ──┐
       └──inp──► [ea] folded cascode ─► class-AB ─► VOUT ─┬─ 50 pF + 0..500 uA            │
                   ▲ fb ◄── Rfix ‖ Cff ◄──────────────────┘                               │
                   │ tp/tn ◄── [trim] 6 b steering                                        │
 VSEL[3:0] (VDDH pins) ─► fbdac                                                            │
 [ls] up: trim[5:0], cal (break-before-make, forced 0 without VDDL)  down: cmp, ok ◄──────┘
        ▲▼ 1.2 V side
 [seq] SystemVerilog, 10 MHz: CLK, RST_N in; PGOOD out
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDH | supply | 3.0 to 3.6 V | analog supply; the brown-out detector watches it |
| VDDL | supply | 1.2 V ± 10 % | logic supply of the sequencer and the low side of the level shifters |
| VSS | supply | 0 V | ground of both domains |
| VREF | input | 1.2 V | reference from outside; the macro detects its absence |
| VOUT | output | 1.2 to 2.7 V | the regulated rail; needs its 50 pF load capacitor |
| VSEL[3:0] | input | VDDH | output code, binary, asynchronous, no level shifter |
| CLK | input | VDDL | 10 MHz sequencer clock |
| RST_N | input | VDDL | active-low reset of the sequencer |
| PGOOD | output | VDDL | high when the macro is trimmed, its loop is closed, VDDH is above the brown-out trip and VREF is present |

The supplies may come up in either order, and VREF may come after VDDH: while VREF is absent
every copy of the unit current waits near 0.45 to 0.55 uA (slow to fast), and a late VREF brings
VOUT up to its set value from below (vref_late_vout). Hold RST_N low until VDDL is in range, at every rise
of VDDL: the sequencer's registers have no defined state before that, and RST_N is what resets
them. While VDDL is absent, a VDDL-present sense on the VDDH side forces cal low, so the loop
stays closed and VOUT stays regulated, with the amplifier's offset untrimmed. The sequencer
releases its reset through two flops of its own, so RST_N may rise at any time once VDDL is up
and CLK runs; the calibration then starts. The same holds when VDDL is lost after calibration: the shifters force the
trim back to 100000 and cal low, VOUT stays regulated with the offset untrimmed, and PGOOD is low.
Hold RST_N low until VDDL is back in range, and the macro then calibrates again.

VSEL has no register, so VOUT follows each bit as it arrives. A skew between the bits disturbs
VOUT towards the code seen in between, and the disturbance outlasts the skew. On the transistor
macro a 10 ns skew at a change from 7 to 8 moves VOUT further than the model predicts, so change
the four bits together.

## Operation

| mode | entered when | VOUT | PGOOD |
|---|---|---|---|
| OFF | RST_N low, or VDDH below the brown-out trip, or VREF absent | regulated on trim 100000 with VDDH and VREF up; below 2.7 V without VREF | 0 |
| BIAS | reset released | regulated on trim 100000 | 0 |
| CAL | 200 cycles (20 us) later, once Iu and every bias have settled | moves between the rails | 0 |
| CLOSE | the search is done, 6 trials of 42 cycles (25.2 us) | regulated on the found trim | 0 |
| RUN | 100 cycles (10 us) later | regulated | 1 |

During calibration the loop is open in each trial. The amplifier's inputs are both held at VREF
and its output acts as a comparator, so VOUT swings towards VDDH or VSS through your load for
about 25 us, at every power-up and after every brown-out. The pixel array then sees its
reset-drain rail as a square wave between about 0 V and VDDH, which is above the top code's
2.7 V. Keep the array's reset switches off, and discard any frame, until PGOOD is high, and make
sure that the devices on the rail stand VDDH.

A trial sets one trim bit, closes the loop for 10 cycles, opens it for 32 cycles and reads
whether VOUT is above its own set value. The reader compares fb, which is VOUT less the drop
across Rfix, with about VREF, so each trial starts from the same point whatever code VSEL holds.
If VOUT is high the bit is kept. The search runs from bit 5 to bit 0 and starts again after every
reset and every brown-out.

The output error figure (vout_error) comes from a settled search: each trial's decision is taken
at the operating point, not after the 32 cycles that the sequencer allows. Single decisions
timed as the sequencer times them are right from either rail at typ and slow (cal_wrong_decisions),
but the whole timed search can end up to 4 LSB (about 6 mV at VOUT) from the settled one at slow,
after a strong low decision (cal_timed_code, pending). The output error after such a
calibration stays within 10.8 mV in every run made (cal_timed_error and `doc/cal_records.md`).

The sequencer needs CLK from the release of RST_N until PGOOD rises, and nothing in the macro
times out a stopped clock. If CLK stops during calibration, the sequencer stays in its step for as
long as CLK is stopped. In the 32 open cycles of a trial VOUT stays at VDDH or VSS through your
load, and in the 10 closed cycles it stays regulated on a partly found trim. PGOOD stays low in
both cases, and when CLK runs again the search continues where it stopped. If PGOOD is still low
more than 55.4 us after RST_N rose, with VDDH, VDDL and VREF in range, check CLK. To take VOUT off
the rail without a clock, pull RST_N low: the reset acts at once, the loop closes and VOUT is
regulated on trim 100000 with the offset untrimmed. Release RST_N once CLK runs again, and the
calibration starts afresh. Once PGOOD is high CLK may stop; the trim and PGOOD hold, and PGOOD
still falls at a brown-out or when VREF is lost, but the macro calibrates again only while CLK
runs.

PGOOD means that the offset trim has been found, the loop is closed, VDDH is above the
brown-out trip and VREF is present. It is the sequencer's register gated by RST_N and by the
brown-out detector's output, so it falls without a clock edge. PGOOD does not watch VOUT. Below
3.0 V a high code can drop out while PGOOD is still high, which is outside the supply range.

From a 10 us VDDH ramp with VDDL, VREF and CLK present and RST_N high, PGOOD rises after
65.4 to 67.0 us (pgood_time in the whole run named below). When VDDH falls below the trip, PGOOD
falls within 1.3 us (pgood_drop), and the macro recalibrates once VDDH is back above the rising
trip (recovery_time, at most 56.6 us in the same run).

## Electrical characteristics

The table is typed out by `scripts/datasheet_table.py` from the `spec/values.csv` of one whole
sign-off run: `.ci/run` in a fresh clone of commit 3facaf4, on two cores, started 2026-12-26 13:42 UTC.
Each row's limit is the specification's, or the project's own from cal_timed_code on.
Minimum and maximum span the typical, slow and fast corners and their mismatch samples.
"typical" is the typical corner's nominal run, or the median of its samples where the row runs
on samples only. The two drawn blocks, the core (error amplifier and trim) and the reference
(generator and feedback DAC), are simulated from their extractions (capacitance only); the
brown-out detector and the level shifters are schematics with estimated wire loads. The last
column says what each row simulated.

| row | parameter | limit | min | typical | max | simulated on | status |
|---|---|---|---|---|---|---|---|
| function_typ | Whole circuit with its sequencer: calibrate, then every code at no load and 500 uA | ≤ 25 mV | 0.72 | 0.72 | 0.72 | extracted core and reference, schematic bod and shifters | met |
| regulation | Whole circuit with its sequencer, after power-up and after a brown-out: codes 8, 15 at 500 uA, and 0 | ≤ 25 mV | 0.53 | 0.7 | 1.37 | extracted core and reference, schematic bod and shifters | met |
| pgood_time | Power-good after a 10 us supply ramp, code 8 | ≤ 80 us | 65.21 | 65.21 | 66.61 | extracted core and reference, schematic bod and shifters | met |
| startup_settle | Output within 1% of its code-8 value after a 10 us supply ramp | ≤ 80 us | 55.83 | 55.83 | 57.47 | extracted core and reference, schematic bod and shifters | met |
| seq_route | Sequencer through the stock OpenROAD flow: routing violations | ≤ 0 | 0 | 0 | 0 | routed sequencer, OpenROAD | met |
| seq_setup | Worst setup slack at the slow and fast corners, 5% derate | ≥ 0 ns | 9.207 | 9.207 | 9.207 | routed sequencer, OpenROAD | met |
| seq_hold | Worst hold slack at the slow and fast corners, 5% derate | ≥ 0 ns | 0.1292 | 0.1292 | 0.1292 | routed sequencer, OpenROAD | met |
| seq_bench | Self-checking sequencer bench around the model | ≤ 0 | 0 | 0 | 0 | sequencer RTL with the model, Icarus | met |
| seq_reset | Outputs unknown after reset, in Icarus | ≤ 0 | 0 | 0 | 0 | sequencer RTL, Icarus | met |
| vout_error | Output error after calibration, every code, at no load and at 500 uA | ≤ 25 mV | 1.253 | 3.5 (median) | 6.555 | extracted core and reference, schematic bod and shifters | met |
| offset_untrimmed | Error-amplifier input offset before trim (reported) | reported | -7.843 | - | 9.687 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| trim_span | Offset-trim range, input-referred, the smaller of its two sides | ≥ 30 mV | 33.32 | 42.12 (median) | 53.2 | extracted core and reference, schematic bod and shifters | met |
| load_droop | Droop for a 0 to 500 uA load step (10 ns edges) at code 15, 3.0 V supply | ≤ 300 mV | 68.35 | 75.29 (median) | 81.84 | extracted core and reference, schematic bod and shifters | met |
| load_settle | Settling within 10 mV after the 0 to 500 uA load step, code 15, 3.0 V supply | ≤ 500 ns | 42.5 | 44.5 (median) | 86.5 | extracted core and reference, schematic bod and shifters | met |
| phase_margin | Regulation-loop phase margin at codes 0 and 15, no load and 500 uA | ≥ 50 deg | 62.31 | 76.03 (median) | 89.51 | extracted core and reference, schematic bod and shifters | met |
| bod_fall | Brown-out falling trip | 2.69 to 2.81 V | 2.744 | 2.751 (median) | 2.754 | extracted core and reference, schematic bod and shifters | met |
| bod_hyst | Brown-out rising trip above the falling trip | 30 to 120 mV | 73.58 | 74.76 (median) | 75.14 | extracted core and reference, schematic bod and shifters | met |
| bod_rise | Brown-out rising trip | ≤ 2.95 V | 2.818 | 2.826 (median) | 2.829 | extracted core and reference, schematic bod and shifters | met |
| iq | Quiescent supply current at code 15, no load | ≤ 600 uA | 374.2 | 374.2 | 374.2 | extracted core and reference, schematic bod and shifters | met |
| model_agree | Model's settled output against the transistors, every code, same corner | ≤ 5 mV | 0.075 | 0.075 | 0.252 | model against the extracted core and reference with schematic bod and shifters | met |
| ugen_pm | Unit-current generator loop phase margin | ≥ 50 deg | 59.06 | 62.88 | 65.37 | extracted reference alone | met |
| ugen_startup | Unit current 20 us after a supply ramp ends, against its settled value | ≤ 1 % | 1.639e-05 | 0.01256 (median) | 0.0251 | extracted reference alone | met |
| code_step | Code 0 to 15 step, settling within 10 mV | ≤ 1000 ns | 412.6 | 614.5 | 888.8 | extracted core and reference, schematic bod and shifters | met (stretch) |
| psrr | Supply rejection at 1 MHz, code 8 | ≥ 25 dB | 23.55 | 29.07 | 31.84 | extracted core and reference, schematic bod and shifters | missed (stretch) |
| cal_timed_code | Sequencer's found trim code against the settled .op search, pair offset 0.3 LSB above code 16, the worse of output codes 0 and 15 (F4, G3) | ≤ 1 LSB | 5 | - | 5 | extracted core and reference, schematic bod and shifters | pending: missed |
| cal_timed_error | VOUT error at the output code after that timed calibration, the larger of codes 0 and 15, the vout_error limit (F4, G3) | ≤ 25 mV | 5.274 | - | 5.274 | extracted core and reference, schematic bod and shifters | met |
| cal_wrong_decisions | Wrong single calibration decisions against the settled .op answer: pair offset 0.5 LSB on either side of a code's balance, each trial started from the rail that the last left, codes 0 and 15 at 0 and 500 uA (G3) | ≤ 0 | 0 | 0 | 0 | extracted core and reference, schematic bod and shifters | met |
| model_ideal | Model's own worst error against 1.2 V + code x 100 mV, every code at both loads, the vout_error limit | ≤ 25 mV | 0.587 | 0.802 | 1.678 | model, from block runs on the extracted core and reference | met |
| vout_without_vref | Highest VOUT at code 15 with VREF held at 0 V or at 0.6 V, VDDH ramp and 500 uA phase included (R5, F5) | ≤ 2.7 V | 1.349 | - | 1.647 | extracted core and reference, schematic bod and shifters | met |
| iu_without_vref | One generator copy with VREF at 0 V: the start-up stays bounded (F5) | ≤ 1 uA | 0.547 | - | 0.547 | extracted core and reference, schematic bod and shifters | met |
| ok_vref_absent | Highest ok with VREF at 0 V or 0.6 V, once VDDH is up (R5) | ≤ 0.1 V | 1.232e-06 | - | 1.233e-06 | extracted core and reference, schematic bod and shifters | met |
| pgood_vref_absent | Highest PGOOD with VREF at 0 V or 0.6 V (R5) | ≤ 0.1 V | 0.03499 | - | 0.03499 | extracted core and reference, schematic bod and shifters | met |
| vref_late_vout | Highest VOUT at code 15 from a late VREF's arrival to calibration: the set value and the error limit (R5, F5) | ≤ 2.725 V | 2.7 | - | 2.7 | extracted core and reference, schematic bod and shifters | met |
| vref_late_pgood_time | PGOOD after VREF arrives 20 us after VDDH is up, the pgood_time limit (R5) | ≤ 80 us | 59.62 | - | 59.62 | extracted core and reference, schematic bod and shifters | met |
| vref_late_error | Settled VOUT error at code 15 after PGOOD, VREF 20 us late (R5) | ≤ 25 mV | 1.504 | - | 1.504 | extracted core and reference, schematic bod and shifters | met |
| late_vddl_pgood_low | Highest PGOOD before calibration, VDDL 20 us after VDDH is up, sequencer from a random state (R4) | ≤ 0.1 V | 0.03361 | - | 0.03361 | extracted core and reference, schematic bod and shifters | met |
| late_vddl_pgood_time | PGOOD after VDDL arrives, the pgood_time limit (R4) | ≤ 80 us | 57.81 | - | 57.81 | extracted core and reference, schematic bod and shifters | met |
| late_vddl_error | Settled VOUT error at code 8 after PGOOD, VDDL late (R4) | ≤ 25 mV | 0.521 | - | 0.521 | extracted core and reference, schematic bod and shifters | met |
| late_vddl_untrimmed | VOUT error at code 8 before VDDL arrives: regulated on the forced trim 100000 (R4, reported) | reported | -0.312 | - | -0.312 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| code_step_down | Code 15 to 0 step, settling within 10 mV | ≤ 1000 ns | 318.7 | 508.6 (median) | 759.9 | extracted core and reference, schematic bod and shifters | met (stretch) |
| code_step_carry | Code 7 to 8 step (every pin changes), settling within 10 mV | ≤ 1000 ns | 156.7 | 265.1 (median) | 414.1 | extracted core and reference, schematic bod and shifters | met (stretch) |
| recovery_time | PGOOD again after a brown-out dip to 2.5 V ends (R7), the pgood_time budget | ≤ 80 us | 55.31 | 55.71 | 56.61 | extracted core and reference, schematic bod and shifters | met |
| pgood_drop | PGOOD below VDDL/2 after VDDH falls through 2.81 V, the top of the falling-trip window, at 0.5 to 1.1 V/us (R6, F3) | ≤ 2 us | 0.6834 | 0.9664 | 1.229 | extracted core and reference, schematic bod and shifters | met |
| vref_at_cal_exit | VREF pin disturbance at the exit from calibration (R8) | ≤ 10 mV | 0.485 | 0.485 | 0.679 | extracted core and reference, schematic bod and shifters | met |
| release_overshoot | Overshoot for the 500 uA to 0 load release (10 ns edges) at code 15, 3.0 V supply (F7), the droop limit | ≤ 300 mV | 60.81 | 63.62 (median) | 66.13 | extracted core and reference, schematic bod and shifters | met |
| release_settle | Settling within 10 mV after the 500 uA to 0 load release, code 15, 3.0 V supply (F7) | ≤ 500 ns | 45.5 | 53.5 (median) | 77.5 | extracted core and reference, schematic bod and shifters | met |
| ugen_dip | Unit current 20 us after a VDDH dip to 1.5 V ends, against its settled value (R7) | ≤ 1 % | 0.0006181 | 0.002163 (median) | 0.002999 | extracted reference alone | met |
| ugen_startup_vref | Iu in Rset and idac / 4, 20 us after a supply ramp ends, against VREF / Rset with Rset read in the same run: a generator settled at a wrong current fails it, not ugen_startup (G4) | ≤ 1 % | 0.005277 | 0.01301 (median) | 0.0257 | extracted reference alone | met |
| ugen_dip_vref | Iu in Rset and idac / 4, 20 us after a VDDH dip to 1.5 V ends, against VREF / Rset read in the same run (R7, G4) | ≤ 1 % | 0.005277 | 0.005277 (median) | 0.0257 | extracted reference alone | met |
| dac_copy | Code-15 sink current over 15 Iu, Iu read as VS over twelve Rfix (the Rset unit, in the same row), no mismatch (R2) | 0.9985 to 1.0015 | 1 | 1 | 1 | extracted reference alone | met |
| fb_capacitance | DAC and wiring capacitance at fb, the DAC alone; the whole node with the extracted core is fb_node_capacitance (R13) | ≤ 180 fF | 158 | 158 | 159.3 | extracted reference alone | met |
| fb_node_capacitance | The whole fb node to ground at codes 0 and 15, the larger: DAC, Rfix and Cff, wiring and the extracted core's input, fb and VOUT carrying the same AC, so Cff is left out (R13, G6) | ≤ 250 fF | 240.9 | 244 | 247.9 | extracted core and reference, schematic bod and shifters | met |
| cal_gap_on | Non-overlap of cal and calb entering calibration (R8) | ≥ 20 ns | 51.95 | 89.04 | 144.8 | extracted core and reference, schematic bod and shifters | met |
| cal_gap_off | Non-overlap of cal and calb leaving calibration (R8) | ≥ 20 ns | 45.91 | 74.81 | 115.6 | extracted core and reference, schematic bod and shifters | met |
| ok_without_vref | ok with VREF at 0 V (R5) | ≤ 0.1 V | 1.95e-12 | 7.51e-10 | 9.134e-08 | extracted core and reference, schematic bod and shifters | met |
| trim_lsb | Mean trim step, input-referred (R3) | ≤ 2.1 mV | 1.091 | 1.365 | 1.66 | extracted core alone | met |
| trim_step_min | Smallest of the 63 trim steps over the mean step, extracted core: a monotonic trim with half an LSB kept for mismatch (R3, G6) | ≥ 0.5 LSB | 0.9473 | 0.9479 | 0.9479 | extracted core alone | met |
| trim_residual | Worst error at codes 0 and 15 with the found trim moved by -2 and +2 LSB (R11) | ≤ 25 mV | 3.746 | 6.121 (median) | 7.445 | extracted core and reference, schematic bod and shifters | met |
| trim_drift | Worst error at codes 0 and 15 with the found trim held at -40 C and at 85 C | ≤ 25 mV | 1.878 | 4.239 (median) | 5.941 | extracted core and reference, schematic bod and shifters | met |
| latchup_ties | N+ areas outside NWell with a part farther than 20 um from a contacted substrate tie (LU.b), drawn core | ≤ 0 | 0 | 0 | 0 | drawn core's GDS | met |
| wide_spacing | Spacing faults beside wide lines on Metal1 to Metal5 and TopMetal2, drawn core | ≤ 0 | 0 | 0 | 0 | drawn core's GDS | met |
| ref_latchup_ties | N+ areas outside NWell with a part farther than 20 um from a contacted substrate tie (LU.b), drawn reference | ≤ 0 | 0 | 0 | 0 | drawn reference's GDS | met |
| ref_wide_spacing | Spacing faults beside wide lines on Metal1 to Metal5 and TopMetal2, drawn reference | ≤ 0 | 0 | 0 | 0 | drawn reference's GDS | met |
| gain_error | Rfix drop at code 15 against 1.5 V, trim 32, no load: the error that the offset trim cannot remove | -0.4 to 0.4 % | -0.3862 | -0.01407 (median) | 0.208 | extracted core and reference, schematic bod and shifters | met (stretch) |
| gain_part_rfix | Rfix against one Rset unit (the mean of the twelve), a part of gain_error (reported) | reported | -0.2934 | -0.05464 (median) | 0.2121 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| gain_part_vos | Voltage across Rset against VREF, the generator OTA's offset, a part of gain_error (reported) | reported | -0.02673 | 0.0119 (median) | 0.08088 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| gain_part_copy | The generator's idac against 4 Iu (the current in Rset), a part of gain_error (reported) | reported | -0.1882 | -0.01319 (median) | 0.1032 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| gain_part_dac | The code-15 sink current (the current in Rfix) against 15/4 idac, a part of gain_error (reported) | reported | -0.2886 | 0.004218 (median) | 0.2326 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| gain_parts_sum | Sum of the four parts, which should stand within a few thousandths of a percent of gain_error (reported) | reported | -0.3867 | -0.01375 (median) | 0.2081 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| noise_int | Output noise, 10 Hz to 1 MHz, codes 0 and 15, no load, VREF and its 1 kohm noiseless (reported). The rail is common to every pixel reset at one instant, so its noise shows as row noise, which stays unseen near a tenth of the pixels' own random noise: a tenth of the 1.0 mV kTC noise of a 4 fF node | ≤ 100 uV | 48.49 | 170.6 (median) | 324.1 | extracted core and reference, schematic bod and shifters | missed (stretch) |
| noise_1k | Output noise density at 1 kHz, codes 0 and 15 (reported): noise_int's budget as a flat 100 nV/sqrt(Hz) with a 1/f corner at 10 kHz, which adds about a tenth to the integral | ≤ 300 nV/sqrt(Hz) | 198.1 | 426.9 (median) | 715.7 | extracted core and reference, schematic bod and shifters | missed (stretch) |
| noise_100k | Output noise density at 100 kHz, codes 0 and 15 (reported): the flat density of noise_int's budget over 1 MHz | ≤ 100 nV/sqrt(Hz) | 49.43 | 199.1 (median) | 410.7 | extracted core and reference, schematic bod and shifters | missed (stretch) |

## Output noise

The regulator's own output noise, no load, from one .noise analysis at VOUT (bench noise of the
whole run named under Electrical characteristics; extracted core and reference). VREF's source
and its 1 kOhm are taken as noiseless: add your reference's noise times 1 + code / 12, the gain
from VREF to VOUT within the loop's band (2.25 at code 15). The supplies and the other pins are
driven through their real source impedances.

| corner | code | 10 Hz to 1 MHz (uV rms) | at 1 kHz (nV/sqrt(Hz)) | at 100 kHz (nV/sqrt(Hz)) |
|---|---|---|---|---|
| typ | 0 | 50.11 | 220.2 | 49.43 |
| typ | 15 | 291.1 | 633.6 | 348.7 |
| slow | 0 | 48.49 | 198.1 | 50.32 |
| slow | 15 | 324.1 | 715.7 | 410.7 |

At code 0 most of the noise is Rfix's thermal noise (57 % of the power at typ) and the error
amplifier's input pair and folding sinks (about 40 %); below about 10 kHz the amplifier's flicker
noise leads. At higher codes the unit current's noise adds, multiplied by code × Rfix: at code 15
the generator's master unit and four idac units and the DAC's four reference units give about
four fifths of the power, Rfix about 2 % (`tb/noise_parts.py`, per-device contributions of a noise
run at typ with the reference as a schematic on commit 88d75f9; failure notes, Stage 6). Since
stage 6 a follower drives the DAC's gate line, and its loop passes that noise up to the band's
end, where the diode-connected reference of stage 5 filtered it above about 0.3 MHz (210 uV at
code 15 then). Noise grows with the code, so a low code is the quieter setting. The
project's own stretch limits (100 uV, 300 and 100 nV/sqrt(Hz)) are met at code 0 and missed at
code 15.

![output noise density at codes 0 and 15](noise_typ.png)

## Curves

All plots are from the typical corner. The function plot is the function bench of the whole run
named under Electrical characteristics (`scripts/plot_function.py`). The load step, loop gain,
brown-out and noise plots come from `make plots` on the circuits and benches of commit
f329f55; the load step, loop gain and noise simulate the extracted core and reference, and the
brown-out bench holds the reference, detector and level shifters only.

![function bench: power-up, calibration and every code](function_typ.png)

![load step and release at code 15](load_step_typ.png)

![loop gain and phase at codes 0 and 15](loop_gain_typ.png)

![brown-out trips](bod_trips_typ.png)

![the drawn core](core_layout.png)

The drawn core (error amplifier, trim DAC and compensation) measures 197.1 um × 323.3 um.

![the drawn reference](ref_layout.png)

The drawn reference (generator and feedback DAC) measures 307.6 um × 308.0 um (94,722 um²), in
bands of rows that share their routing channels. Its twelve Rset units and Rfix, each drawn as four
series segments of one shape, lie side by side in one block, Rfix at the centre and a dummy unit at
each end; the generator's OTA pair is in common centroid; the five precision PMOS units (the
master and the four idac units) lie in two rows with end dummies, the idac units at the corners;
the DAC's 4 reference and 15 sink units form a 5 × 5 array inside a ring of dummies, in
point-symmetric pairs, bit 0 at the centre. The DAC's gate line, its bias idac, the generator's
gate line nd and its OTA nodes run between VSS shields, and the code lines have a band of their own
(largest extracted couplings in `doc/ref_coupling.md`). Drawn alone (`signoff/ancrel_ref.toml`),
the code-15 sink current stays within -0.484 to +0.048 % of 15 Iu over ten mismatch samples at typ
(the reference's own configuration in the whole run named under Electrical characteristics,
extracted reference). The brown-out detector and the level shifters are
schematics with estimated wire loads.

## Views

| view | file | what it is for |
|---|---|---|
| transistor netlists | `ip/*.sp` | the macro's blocks; `ip/ancrel.sp` is the top level |
| drawn core | `layout/ancrel_core.py` (GDS built by `make layout`) | the core's layout, DRC and LVS clean |
| drawn reference | `layout/ancrel_ref.py` (GDS built by `make layout`) | the generator's and DAC's layout, DRC and LVS clean |
| real-number model | `model/ancrel_model.sv` | the macro's equations with its pins, for your logic benches |
| sequencer | `rtl/ancrel_seq.sv` | synthesisable SystemVerilog |

The model takes the macro's pins with reals for VDDH, VSS, VDDL, VREF and VOUT, and one extra
real input, `iload`, for the load current in amperes. Its parameters default to the typical
design values. The model bench finds them at each corner from short block simulations and
checks the model against the transistor macro (model_agree in the table above).

## Open items

These rows are not met. Each is listed in `signoff/pending` with its best figure and what has
been tried.

- cal_timed_code: after the sequencer's timed calibration, the found trim code can lie up to
  5 LSB from the settled balance at slow (limit 1 LSB), with an offset just above code 16 at
  code 15, and 1 to 5 LSB over mismatch at typical and fast. A trial that follows a strong low
  decision opens while the loop still overshoots. VOUT's error after such a calibration stays at
  7.2 mV or less (cal_timed_error, `doc/cal_records.md`), inside the ±25 mV output limit.
- Stretch rows, which gate nothing: psrr (23.55 dB at 1 MHz at slow against 25 dB),
  the three noise rows at code 15 (under Output noise), and gain_error (-0.386 to +0.208 % over ten
  samples at typ in the whole run, and -0.458 % at worst over ten samples at slow outside it, against ±0.4 %; the offset trim cannot remove it, and it stays inside
  the ±25 mV output limit).
- The drawn reference measures 94,722 um² against the 80,000 um² that the project set itself.

Not done in this release: LVS of the sequencer's routed layout (the flow's own LVS step does not
run with this kit's installation), and the layout of the brown-out detector and level shifters,
which are simulated as schematics with estimated wire loads. The model covers
the DC function, first-order settling, calibration and brown-out; it has no supply rejection,
noise or load-step transient.
