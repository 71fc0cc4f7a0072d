# ANCREL benches

Every bench is a plain ngspice deck in `tb/` that signoff runs at each corner of the
configuration, with the corner's models, supply `{vdd}`, logic supply `{vddl}` and temperature.
Sources have real impedances and edges: VDDH through 1 ohm, VREF through 1 kohm with 10 pF
(cap_cmim) at the pin, VSEL at VDDH level through 1 kohm with 10 ns edges, the 1.2 V logic
through 1 kohm or through the sequencer's kit buffers, and the output loaded by 50 pF of cap_cmim
beside a PWL current load with 10 ns edges. The two drawn blocks, the core (ea and trim) and the
reference (generator and DAC, `ancrel_ref`), are simulated from their extracted netlists
(capacitance only); the bod and the level shifters are schematics with estimated wire loads.

The benches that run the macro without its sequencer (loop_ac, load_step, iq, code_step, psrr, noise,
and trim_dc through `tb/trim_macro.sp`) include `tb/inc/macro_dc.inc`: the deck sets the parameters code (0..15),
trim (0..63), cal (0/1) and iload, and the fragment drives the pins from VDDL-level sources (trim,
cal) and VDDH-level sources (VSEL) through 1 kohm, as the sequencer's buffers and a user's code
register would, with kit buffers loading cmp_l and ok_l.

## Whole circuit with the sequencer

The sequencer (`rtl/ancrel_seq.sv`) runs in Icarus through ngspice's d_cosim
(`tb/inc/seq_logic.inc`). Its inputs are read by kit buffers and an adc_bridge with one threshold
at VDDL/2; its outputs leave through dac_bridges with 2 ns edges into kit buffers that drive the
macro's pins. The fragment uses the nodes vddl, the macro's logic pins (trim_l5..0, cal_l, cmp_l,
ok_l), the bench's sources clk_src and rstn_src, and gives pgood. CLK, a 10 MHz pulse with 10 ns
edges, goes into the bridge without a buffer: it reaches no analog block, and a buffer's switching
at each edge had set the analog time step (the first 15 us of power_up at typ: 156 s with the
buffer, 47 s without, ngspice alone). Each edge is still a breakpoint after which ngspice restarts
with short steps; with 2 ns edges the first 45 us of power_up took 20 % more time points. VDDL
is up in 1 us and RST_N rises at 2 us, once VDDL is in range (in late_vddl, VDDL comes at 30 us,
CLK at 31 us and RST_N at 32.5 us). power_up runs at every corner in CI and function at
the typical corner. vref_absent and late_vddl run each row at the corner where it stands nearest
its limit, named with its reason in `signoff/ancrel.toml`, and at every corner by `make modes`,
whose record is `doc/modes.md`. cal_timed runs at slow in CI and at typ and fast over three
samples by `make cal-records` (`doc/cal_records.md`).

| bench | what it runs | figures |
|---|---|---|
| function | VDDH ramps to `{vdd}` in 10 us; after PGOOD, from 72 us every code holds 3 us, 1.5 us at no load and 1.5 us at 500 uA; VOUT is averaged over the last 0.3 us of each half | err_abs_mv (worst of the 32 levels), t_pgood_us |
| power_up | code 8 from a 10 us VDDH ramp; code 15 at 500 uA (85 to 90 us); code 0 (90 to 95 us); VDDH dips to 2.5 V (95 to 101 us); after PGOOD again, codes 8 (to 167 us), 15 at 500 uA (167 to 172 us) and 0 | t_pgood_us, t_settle_us (last exit of the 1 % band), err_abs_mv, t_recover_us, pgood_drop_us (PGOOD below VDDL/2 after VDDH passes 2.81 V), vref_dist_mv (VREF at the exit from calibration) |
| vref_absent | VREF at 0 V or 0.6 V (20 us), and VREF 20 us late (to 93 us), at code 15 | VOUT, Iu, ok and PGOOD while VREF is absent; PGOOD time after it arrives, error averaged 1 to 3 us after PGOOD |
| late_vddl | VDDL 20 us after VDDH, the sequencer's registers started from random values by a testbench wrapper; the run stops at 93 us | VOUT before VDDL, PGOOD low until calibrated, then a normal calibration; error and trim code 1 to 3 us after PGOOD |
| cal_timed | `tb/cal_timed.py` first balances codes `{bal}` and `{bal}` + 1 in .op by an offset on the input pair's inp half (PSP's delvto, bisected) at output code 0 with cal = 1, plants the offset 0.3 LSB above `{bal}` and repeats the settled search; then the sequencer calibrates with that offset at output codes 0 and 15 in turn (one transient each, the settled part run once) and no load, from the operating point with the supplies up and RST_N released at 1 us (so it is built with a bias wait of 20 cycles, `build/ancrel_seq_bias20.vvp`). CI runs it at slow; `make cal-records` at typ and fast over three samples | op_code; for each code timed_code_N, code_err_lsb_N, err_mv_N (VOUT against 1.2 V + code x 0.1 V from 38.5 to 40 us, once PGOOD is up), t_cal_exit_us_N, t_pgood_us_N; code_err_lsb and err_mv, the worse of the two codes; lsb_mv |

## Whole circuit without the sequencer

`tb/inc/macro_dc.inc` drives the logic pins from static sources at VDDL level through 1 kohm
and sets the code, the trim code, cal and the load from parameters.

| bench | what it runs | figures |
|---|---|---|
| trim_dc | `tb/trim_search.py dc --hold-at typ`: offset and span at code 0 (trim 32, 0, 63); the trim search with settled .op decisions (cal = 1, bits 5 to 0, each kept where VOUT > VDDH/2); every code at 0 and 500 uA (a two-point DC sweep of the load per code). At typ also, from the same search: the found code moved by -2 and +2 LSB at codes 0 and 15, both loads, and the found code held at -40 C and 85 C, each reached by a DC sweep of the temperature from 27 C in two steps | offset_untrimmed_mv, trim_span_mv, trim_found, err_abs_mv; at typ err_pm2_mv, err_tdrift_mv |
| loop_ac | Tian's probe at the amplifier's feedback input (ancrel_loop), at `{code}` and `{iload}` | pm_deg, ugb_mhz |
| load_step | code 15, 0 to 500 uA at 2 us and back to 0 at 5 us, 10 ns edges | droop_mv, settle_ns, overshoot_mv, release_settle_ns |
| code_step | code 0 to 15 at 2 us, no load | settle_ns (into 10 mV) |
| code_steps | code `{code_from}` to `{code_to}` at 2 us, every pin at once, no load: 15 to 0 and the 7 to 8 carry | settle_ns (into 10 mV) |
| probe_m | `tb/probe_m.py` finds m and the bit drains from the fb-side switches in the cells' netlist, then runs code 0 to 15 at 2 us, a calibration trial at code 15 (trim 45 from 12 us, cal high from 13 to 16.2 us, then trim 32 with the loop closed) and 15 to 0 at 26 us, each read over 10 us. No row reads it (`make probe`, typ) | for each event (up, cal, down): m_exc_mv (m's largest signed deviation from its final value), m_rec_ns (until m stays within 0.1 % of it, counted in the trial from the reclose), fb_min_v, q_fb_pc (the integral of the fb-side switches' current less its final value), d0 to d3 min_v and max_v |
| iq | code 15, no load, VDDH current averaged from 10 to 20 us of a transient | ivddh_ua |
| psrr | code 8, 1 V AC on the VDDH source | psrr_db at 1 MHz |
| noise | `{code}`, no load: one .noise at VOUT from 10 Hz to 1 MHz, 20 points a decade, every device's contribution kept; VREF's source and its 1 kohm are noiseless. `tb/noise_parts.py` then reads the contributions and the run's own listing | vn_int_uv (10 Hz to 1 MHz), vn_1k_nv, vn_100k_nv, vref_gain_1k (VOUT over VREF at 1 kHz); rhigh_share (the rhigh devices' share of the output noise power), negative_share; the largest contributors by block and device in post.log |
| gain_parts | `tb/gain_parts.py`: code 15, no load, cal = 0, trim 32, one .op; the twelve Rset units, Rfix and the DAC's four reference cascodes are found by their nets in the cells' netlist (schematic or extraction, where devices are renumbered); each unit's current is read from its flow vector, and idac as the cascodes' drain current | gain_err_pct (the Rfix drop against 1.5 V), rfix_rset_pct, ugen_vos_pct, copy_pct, dac_pct, parts_sum_pct |
| cal_trial | `tb/cal_trial.py` finds the closed-loop offset at trim codes 32 and 33 (code 0, no load) and its slope in the pair's delvto, plants the offset halfway between their balances, and checks in .op (cal = 1) that code 32 settles high and code 33 low in each case: codes 0 and 15 at 0 and 500 uA. A transient then drives trim, cal, VSEL and the load from PWL sources (trim and cal at VDDL level with 2 ns edges, VSEL at VDDH level with 10 ns edges, each through 1 kohm). Each case changes with the loop closed for 0.5 us; a setter trial opens the loop for 1 us at code 45, which drives VOUT to the low rail; then code 32 gets one trial (from the low rail) and code 33 two (from the high rail that code 32 left, then from the low rail, whence the loop recloses through its slew). Each trial is timed as the sequencer times it: 10 cycles closed, 32 open, cmp_l read 30 cycles after cal rises. At most 10 ns a time step | wrong_decisions (cmp_l on the wrong side of VDDL/2, or within a quarter of VDDL of it), decisions (12), offset_mv, lsb_mv |
| fb_node | codes 0 and 15, no load; fb and VOUT driven by one 1 MHz source through 1 mF each, and the core's fb_ea reached from fb through a 0 V ammeter | cfb_node_ff (the larger code), cfb_core_ff, and cnode, ccore and cdac at each code |

### Output noise

The noise bench gives the macro's own output noise. VREF's source and its 1 kohm are made
noiseless (`alter rvref noisy = 0`), so a reference's noise must be added by the user, times
vref_gain_1k (1 + code / 12 in the loop's band). The other sources keep their real impedances
(VDDH's 1 ohm, the pins' 1 kohm), which give less than 0.01 % of the output noise power. The deck
runs with Sparse, because KLU breaks `.noise`, and with `sqrnoise`, so that every contribution is
a power that can be summed and a negative one shows. 20 points a decade give the integral within
0.03 % of 100 points a decade at typ (codes 0 and 15); the densities at 1 kHz and 100 kHz are
grid points and do not move.

`tb/noise_parts.py` reads the integrated contributions (ngspice's noise2 plot, written as an ASCII
raw file) and adds each device's sources. A device's own total vector is not used, because for
the kit's Verilog-A devices ngspice writes a total that is not the sum of its sources (Rfix's
reads twice its sources' sum). The sources of every device must add up to ngspice's output
total within 1 ppm, and the negative ones may not exceed 1 % of it (a fully-on hv switch can
give negative thermal noise); otherwise the script exits 1, which voids the run. It also exits 1
if the rhigh devices give no noise, and prints rhigh_share otherwise.

Each device is named from the run's own listing (`run.sp` and the `cells.spice` that it
includes), so that a schematic and an extracted block are named alike. The block is the macro's
instance (ugen, dac, core, bod, ls). Inside a schematic block the next instance is the part
(core/ea, core/trim); inside an extracted block the prefix of the device's nets is (xea_gp gives
core/ea), and a device on the block's own nets only (the ea's folding sinks on tp and tn) stays
"core". Devices alike in block, type, size and nets are merged, so the six extracted fingers of
an input device show as one line with x6.

### Operating points from a stored solution

A cold operating point of the whole macro takes about 2,400 Newton iterations (dynamic gmin
stepping, because the kit's PSP 103 and r3_cmc models have no Newton limiting), about 6 s at typ.
trim_dc therefore runs through `tb/warm_op.py`, which writes each analysis as its
own small deck around `tb/trim_macro.sp` and reads the solution back from an ASCII raw file. An
analysis whose digital state is known from an earlier one starts from that solution as
`.nodeset` lines, with the nodes left out that the change moves (found from two solutions that
differ in it, such as codes 0 and 15). Such a start takes about 35 iterations. The node sets are
only a start, so the result is the circuit's own solution. A start that does not converge falls
back to gmin stepping, and the bench's log counts these. The searches' trials (loop open) and the
trim changes start cold, because a start from the last trial fell back every time.

| analysis | start |
|---|---|
| trim_dc: trim 32, 0 and 63 at code 0; the six trials; codes 0 and 15 at the found trim | cold |
| trim_dc: codes 1 to 14 at the found trim, set at the VSEL sources with alter | code 0, less the nodes that code 15 moved |
| trim_dc at typ: code 0 with the trim moved by -2 and +2 LSB | cold |
| trim_dc at typ: the two temperature sweeps of each code and load | the same code and load at 27 C |
| trim_dc at typ: code 15 with the trim moved by -2 and +2 LSB | code 0 at that trim, less the nodes that code 15 moved |

On a shared netlist the figures equal those of the former all-cold deck (slow sample 1 and typ
sample 2: offset, span and found trim to the printed digit, every level within the 5 uV of that
deck's printing), and a run takes about 100 s instead of about 230 s at typ.

fb_node measures the whole feedback node as the loop sees it (R13's Cp). The two 1 mF capacitors
are open at DC, so the loop sets every operating point, and at 1 MHz they tie fb and VOUT to one
source. Rfix and Cff then carry no current, and the source's current into fb is the capacitance of
fb and fb_ea to ground: the DAC's sinks and switches, Rfix's and Cff's own parasitics, the wire
loads and the extracted core's input (the mux switch XMS1 and the input pair). The ammeter
between fb and fb_ea gives the core's share. The DAC side measured there matches fbdac_dc's
cfb_ff, which holds fb and out with ideal sources around the DAC alone. On a scratch copy of the
deck with 100 fF added from fb to ground, 50 fF from fb_ea to ground and 300 fF from fb to VOUT,
cfb_node_ff rose by 150.00 fF and cfb_core_ff by 50.00 fF at typ (signoff sim, schematic blocks
with the extracted core), so the method counts what lies to ground and leaves out what lies
across Rfix and Cff.

## Blocks

| bench | what it runs | figures |
|---|---|---|
| ugen_ac | the reference half at code 15 (idac into the DAC's own reference), out and fb held by sources; Middlebrook's double injection across the generator's gate resistor; each bias output loaded by a diode stand-in of its next stage | pm_deg, iu_ua, copy ratios (sink_ratio: the code-15 sink over 15 Iu), vs_err_mv |
| ugen_start | the reference half at code 15 as in ugen_ac; VDDH ramp of `{tramp}`, then a dip to 1.5 V | settle_err_pct and dip_err_pct 20 us after each, against the settled Iu and idac; settle_vref_err_pct and dip_vref_err_pct at the same instants, Iu in Rset and idac / 4 against VREF / Rset; rset_kohm |
| bod | VDDH triangle from `{vdd}` to 2.5 V and back in 2 ms; then VREF at 0 V and ramping; biased by the reference half (DAC at code 0, out and fb held near VREF) | fall_v, rise_v, hyst_mv, ok_novref, vref_th_v, idd_ua |
| fbdac_dc | the reference half, out at 2.7 V and fb at 1.2 V from sources: sink currents at codes 1, 8 and 15 against code × Iu, Iu read as VS over twelve Rfix (Rfix from out's current at code 0); capacitance at fb | ratio15, cfb_ff, rfix_kohm, iu_ua |
| ea_ol | the core in its follower loop with a DAC stand-in: loop gain, load step, supply current | pm_deg, droop_mv, iq_ua, cfb_core_ff |
| trim_sweep | the core's trim span, step and polarity over every code | lsb_mv, span_hi_mv, span_lo_mv, step_min_mv, step_max_mv, step_min_lsb (the smallest step over the mean, negative for a reversed polarity) |
| ls_tb | the shifters' up and down paths, the non-overlap gaps, VDDH or VDDL absent | gap_on_ns, gap_off_ns, forced states |
| core_trim | the drawn core alone (signoff/ancrel_core.toml), loop closed, trim at 32, 0 and 63 | span_mv |
| ref_sink | the drawn reference alone (signoff/ancrel_ref.toml) at code 15, out and fb held through 100 ohm and 1 kohm, VREF through 1 kohm, bias outputs into the ea's, trim's and bod's bias diodes | sink_err_pct, isink_ua, iu_ua |

ugen_start judges the generator twice. ugen_startup and ugen_dip compare Iu and idac with their
own settled values, which shows that the generator has settled but not where. ugen_startup_vref
and ugen_dip_vref compare Iu in Rset and idac / 4 with VREF / Rset at the same instants. With the
reference drawn, device currents can't be read in a plain deck (the extraction renumbers them),
so both come from the cell's pins: idac is the code-15 sink over 15/4 (what the out and fb sources
deliver), and Rset is twelve times Rfix (the settled voltage across Rfix over out's current), the
same unit in the same row; Iu in Rset is then VS over that Rset. A generator
that settles at a wrong current, or copies that carry a wrong share of it, fail these rows and
pass the first two. The planted fault `tests/faults/ugen_copies_halved.patch` adds a second
master unit, so idac is 2 Iu: at typ ugen_startup read 0 to 0.023 % and ugen_startup_vref 50.0 %
(signoff sim of ugen_start on a patched copy, schematic).

ref_sink compares the code-15 sink current (the current that the out and fb sources deliver)
with 15 Iu, where Iu is 1.2 V over a bench copy of Rset (twelve units at the same size). The
error holds the DAC's ratio and the generator's copy, plus the OTA's offset and the copy of Rset.
It runs 10 mismatch samples at typ and once at every corner.

trim_sweep runs the extracted core alone, biased by bench copies of Iu as the generator biases it
(12 Iu into ibea, 4 Iu into ibtrm, from `tb/inc/core_bias.inc`, which ea_ol includes too), at
every corner without mismatch. One transient counts the
trim bits from 0 to 63 (pulse sources in series with the static bit sources, 20 ns edges), 3 us
a code, and reads VOUT over the last 0.3 us of each; one operating point serves all 64 codes
(about 35 s at typ instead of 210 s for 64 runs, and within 0.13 mV of them; at 1.5 us a code the largest step still read 0.12 mV high). Its step at each
code is VOUT at that code less VOUT at the next one, so a rising code lowers VOUT. step_min_lsb is the smallest of the 63 steps over the mean step's magnitude, which
is negative if any step or the whole polarity is reversed. Row trim_step_min holds it to 0.5 LSB
or more: a monotonic trim needs every step above 0, and half an LSB is kept for the mismatch that
the row does not run (the major carry's is about 0.08 LSB one sigma, from sqrt(63) units of about
1 % each).

## Real-number model

`model/ancrel_model.sv` holds the macro's equations with the pins of `ip/ancrel.sp` (reals for
the supplies, VREF and VOUT) and one extra real input, `iload`, for the load's current:

    Iu = VREF / Rset,   VOUT = VREF + (VOS - step x (trim - 32)) + Rfix x Iu x sum(W_k x VSEL_k) - Rout x iload

VOUT moves towards that value with the loop's time constant, no faster than the measured slew
rate, and stays between VSS and VDDH - 0.3 V. With cal high (and VDDL present), VOUT goes to a
rail on the sign of the offset left by the trim, and cmp_l = VOUT > VDDH/2. ok_l is high while
VDDH is above the brown-out trip (falling and rising trips kept apart) and VREF is above its
present threshold. Without VDDL, cal is forced low, cmp_l and ok_l read 0, and the trim is
forced to 100000, as the level shifters force it.

The `model` bench (`tb/model_bench.py`) finds every parameter at the run's corner, from three
short block runs. `tb/model_gen.sp` runs the generator into the DAC, with fb and out held by
sources, and gives Iu (the DAC reference over 4, read as the drain current of the DAC's four
reference cascodes, found by their nets), Rset = VREF / Iu, each bit's weight in Iu and
Rfix. `tb/model_loop.sp` closes the core's follower loop on the DAC, biased by the generator,
and gives the offset at trim 32, the trim step (trim 0 to 63), Rout at 500 uA, the time constant
of a 100 mV code step and the slew rate of a 1.5 V step. `tb/bod.sp` gives the trips and the VREF
threshold. The bench then runs `tb/model_tb.sv` in Icarus: the same settled trim search as
trim_dc (each trial held 20 us), then every code at no load and 500 uA. It runs trim_dc's
sequence (`tb/trim_search.py`) on the transistor macro in its own folder and compares the two at
each of the 32 points.

The bench `model_own` runs the same script with `--model-only`: the same block runs and the
model's sweep, without the transistor macro. It carries the model's own error row, so that the
planted Rset fault reruns only that (about 1 minute a corner instead of 5).

| figure | meaning |
|---|---|
| err_max_mv | the largest difference between the model and the transistor macro (row model_agree) |
| ideal_err_mv | the model's own largest error against 1.2 V + code x 100 mV (own row model_ideal, from model_own) |
| macro_err_mv | the transistor macro's largest error in the same run |
| model_trim, macro_trim | the two searches' codes |
| rset_ohm, rfix_ohm, w0 to w3, vos_v, trim_step_v, rout_ohm, tau_ns, slew_v_per_ns, bod_fall_v, bod_rise_v, vref_ok_v | the model's parameters |

The planted fault `rset_eleven_units` builds Rset from eleven units. Iu is then 9 % high, and
the model's own error reaches 137.3 mV at code 15 at typ (signoff sim of the model bench on a
patched copy, schematic blocks with the extracted core), so model_ideal fails. In the whole run
of commit 72c56dc signoff caught it with model_ideal at 118.7 to 138.2 mV over the three corners,
and caught the other three planted faults too (seq_bench 102 failures, latchup_ties 16,
phase_margin down to -47.7 deg).

`make model-temperature` repeats the model's block runs at -40 to 85 C at the typical process,
holds the trim code found at 27 C, and records the model's error at every code in
`doc/model_temperature.md`.

## Layout rules

`layout/rules.py` measures two of the kit's rules on the core's and the reference's GDS (benches
layout_rules and ref_layout_rules): every part of an N+ area
outside an NWell within 20 um of a contacted substrate tie (LU.b), and the spacing beside wide
lines on Metal1 to Metal5 and TopMetal2. It prints `lub_violations` and `wide_space_violations`.

## Crossings

`make crossings` runs the block benches at the crossings of the specification's ranges (slow and
cold; fast and hot at 3.0 V; slow MOS with fast passives and the reverse), with the configuration
`signoff/crossings/ancrel_crossings.toml`, and records the figures in `doc/crossings.md`.

## Sequencer flow

`flow/flow.py` takes the sequencer (`rtl/ancrel_seq.sv`, read by Yosys's slang front end) through
the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform, from synthesis to the routed and
filled layout, and then times the routed design itself. You run it with `make flow`, which works
in `build/flow`, or through signoff as the command bench seq_flow, which works in
`$SIGNOFF_DIR/flow`. The script needs `$FLOW_HOME`, uses two cores and writes nothing into the
source tree.

The clock (clk) runs at 10 MHz. The flow repairs and times the platform's two library corners,
slow (1.08 V, 125 C) and fast (1.32 V, -40 C), with a hold margin of 0.1 ns. The SDC
(`flow/ancrel_seq.sdc`) derates every cell and net by 5 % (early 0.95, late 1.05) and gives clk an
uncertainty of 0.2 ns for setup and 0.05 ns for hold. The outputs leave 20 ns of the period to
the macro's level shifters. rst_n, vddh_ok and cmp are asynchronous, so they have no hold check,
and their paths inside the block are bounded to 10 ns (to the registers, and from the reset
inputs through the gate to pgood). Note that both corners read the flow's one nominal extraction
(`6_final.spef`), so no RC corner is applied beyond the derate.

After routing, OpenSTA reads the final database, SDC and SPEF at both corners, and the script
prints these figures:

| figure | meaning |
|---|---|
| route_violations | the detailed router's last violation count, which must equal the entries of its DRC report |
| setup_slack_ns | worst setup and recovery slack over both corners, the 10 ns bounds included |
| hold_slack_ns | worst hold and removal slack over both corners |
| cells | instances of the routed design, fill cells left out |
| area_um2 | the area of those instances |

The script exits non-zero when a report, a figure or the derate in the final SDC is missing, or
when check_setup finds the constraints incomplete. It reports each stage, the slack of each path
group at each corner and any slew, capacitance or fanout violator on stderr.

The run `signoff sim signoff/ancrel.toml seq_flow --out build/sf -j 1` on commit 4be25b9 gave these
figures in 1 min 43 s (wall clock):

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow | 9.2073 | 0.3742 |
| fast | 9.5498 | 0.1292 |

It routed with 0 violations, and the block has 168 cells in 2621.8 um2. The worst setup slack is
that of the bound from the reset inputs to pgood. LVS of the logic is not done in this stage,
because the flow's `make lvs` fails as installed.

## Sequencer around the model

The sequencer's own benches run in Icarus around the real-number model (`model/ancrel_model.sv`)
and simulate no corner, so signoff runs each of them once, as a command bench with `no_corners`.
Each sequencer is wired to its own model as on the macro (trim and cal into trim_l and cal_l,
cmp_l and ok_l back into cmp and vddh_ok) inside a channel (`tb/seq_channel.sv`). The channel
gives the model an offset of (balance - 32) × 1.7 mV, so that the trim balances where you choose
(balance 16.3 lies 0.3 LSB above code 16), a VSEL code and a load. The supplies are linear ramps
stepped every 10 ns, never jumps, and the clock runs at 10 MHz.

Every channel judges each of its calibrations by itself:

| check | passes when |
|---|---|
| BIAS | the first trial opens 212 cycles after the reset release (two synchroniser cycles, BIAS, RECLOSE) |
| trials | there are six trials, each open for 32 cycles |
| CLOSE | PGOOD rises 100 cycles after the last trial and 554 cycles after the reset release |
| code | the found code lies within 1 LSB of the balance, and a later calibration finds the first one's code |
| PGOOD | it is never high outside RUN, with ok low or during a trial |
| VOUT | it stays within 25 mV of 1.2 V + VSEL × 100 mV while PGOOD is up |
| trim | it does not move while PGOOD is up |

VOUT is judged only once VDDH has been at 3.0 V or above for 5 us. A high code drops out while
VDDH is below 3.0 V, outside the supply range, and PGOOD does not watch VOUT, so after such a dip
VOUT slews back with PGOOD still up.

`tb/seq_tb.sv` runs seven cases at once, each group of channels on its own supplies:

| case | what it runs | what it checks besides the channel's checks |
|---|---|---|
| a | 22 offsets balancing 0.3 LSB above or below codes from 0 to 63 (0.3, 0.7, 16.3, 48.3, 62.7 and 63.3 among them), VSEL 0 to 15, no load and 500 uA in turn; supplies up in 10 us, RST_N released at 12 us | each channel has calibrated once with PGOOD up at 80 us |
| b | the same channels: the clock stops at 85 us, VDDH falls from 3.3 V to 2.5 V in 10 us from 90 us | ok falls within 20 ns of VDDH falling below 2.75 V, PGOOD falls at the same instant as ok, no clock edge in between, and trim, cal and PGOOD are at their reset values |
| c | the clock runs again at 113 us, VDDH returns to 3.3 V in 10 us from 115 us | each channel has calibrated a second time, to its first code, with PGOOD up at 190 us |
| d | 3 offsets; VDDH and VREF up in 10 us, VDDL from 30 to 40 us, RST_N held low until 42 us | ok stays 0 before VDDL; PGOOD, cal and the macro's cal stay 0 until RST_N rises; VOUT is regulated on the reset trim (within 5 mV of its set value plus the offset) at 28 us; then one normal calibration |
| e | 4 offsets; VDDH and VDDL up in 10 us, RST_N at 12 us, VREF held at 0 V (two) or 0.6 V (two) until 110 us, then 1.2 V in 10 us | ok, PGOOD and cal stay 0 while VREF is low; then one normal calibration |
| f | 4 offsets (16.3, 48.3, 0.7, 62.7), VSEL 3, 7, 11, 15, no load and 500 uA in turn; supplies up in 10 us, RST_N at 12 us; VDDL falls to 0 V from 85 to 87 us and RST_N follows at 88 us; VDDL returns from 105 to 115 us, RST_N at 117 us | one calibration at 80 us; without VDDL, ok, PGOOD, cal and the macro's cal stay 0, PGOOD fell after VDDL began to fall, and VOUT at 100 us is regulated on the forced trim 100000 (within 5 mV of its set value plus the offset); then a second calibration to the first code |
| g | 2 offsets (16.3, 48.3), VSEL 5 and 10 at 500 uA, on a clock of their own; supplies up in 10 us, RST_N at 12 us; the clock stops from 35 to 85 us, in the first trial's open phase; RST_N pulsed low at 126 us; the clock stops again from 150 us, RST_N falls at 165 us, the clock runs at 180 us and RST_N rises at 181 us | with the clock stopped, the macro's cal stays 1, PGOOD 0 and VOUT at a rail, 5 and 49 us into the first stop and 10 us into the second; the first calibration ends once the clock runs; RST_N low with the clock stopped puts the macro's cal at 0 and VOUT on the trim 100000 within 10 us; then a second calibration to the first code. The channels do not judge trial and release times in ns here |

The bench prints a line as each case starts and one for each calibration, a line beginning with
`FAIL` for each failed check (with its case, balance, VSEL and time), and last `failures = N`.
The bench's command compiles it with `iverilog -g2012` and runs it with `vvp`; a compile error,
a crash or a run that ends without the `failures` line fails the bench. With cases f and g,
`signoff sim signoff/ancrel.toml seq_tb --corner typ` gave failures = 0 (seq_bench) in 3 s; the
same cases failed 4 times on the model that held the last trim without VDDL (case f).

`tb/seq_reset.sv` is the reset test. Two sequencers start with every register unknown, as Icarus
starts them, and the test first prints their outputs to show that all 8 output bits (trim, cal,
pgood) are unknown; if they are not, it stops with an error and prints no figure. With the clock
stopped, it then pulls RST_N low on the first and vddh_ok low on the second, then the other input
on each, and at last runs the clock for 1 us. After each step it counts the output bits that are
X or Z and prints the sum as `x_outputs = N`. On commit 5c06d7d, `signoff sim signoff/ancrel.toml
seq_reset --corner typ` gave x_outputs = 0 (seq_reset) in under 1 s.

The planted fault `tests/faults/sar_wrong_sign.patch` makes the SAR keep a trial bit when cmp
reads 0. In a run of signoff's faults check alone on commit 5c06d7d, from a copy of
`signoff/ancrel.toml` that lists only this fault, seq_tb gave failures = 102 with the fault, so
seq_bench caught it. With cases f and g the patched bench gives failures = 126 (Icarus on a
patched copy).

## Records of the sequencer around the model

`make records` runs two longer benches in Icarus, outside CI, and `scripts/model_records.py`
writes their record to `doc/model_records.md` whether their checks pass or not. Each sequencer
keeps its real timing. `tb/seq_records_trim.sv` calibrates once for 128 offsets, balancing 0.3 LSB
above and 0.3 LSB below every code from 0 to 63, and the record lists each found code against its
balance. `tb/seq_records_bod.sv` puts six offsets through 56 dips of VDDH (seven depths from 2.78 V,
inside the hysteresis, down to 0 V, with 0.5 to 50 us at the bottom, 1 us or 10 us ramps, and the
clock running, then stopped) and records for each dip whether PGOOD fell with ok and whether each
recovery calibrated again to the first code. In the run recorded on commit 3103378 (14 s), 128 of
128 calibrations ended within 1 LSB of the balance and all 56 dips went as expected, with PGOOD
back 55.31 to 55.40 us after the reset release.
