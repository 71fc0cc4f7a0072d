# ANCREL — programmable pixel reset-drain regulator on IHP SG13G2

ANCREL is a regulator hard macro for an image-sensor chip on IHP SG13G2 (sg13_hv MOS, rhigh,
cap_cmim). From a 3.0 to 3.6 V supply it sets the pixel reset-drain rail from 1.2 V to 2.7 V in
100 mV steps (VSEL[3:0]), within ±25 mV over corners and mismatch, into 50 pF and a 0 to 500 uA
load. The output is not divided down: a 4-bit current DAC sinks code × Iu from the feedback node
through Rfix, so the error amplifier always runs as a unity-gain follower and
Vout = Vref + Rfix · code · Vref / (12 Rfix) = 1.2 V · (1 + code / 12), in which the resistor's
sheet spread and temperature coefficient cancel. A SystemVerilog sequencer, clocked at 10 MHz,
cancels the amplifier's offset at power-up and after each brown-out by a successive-approximation
search on a 6-bit trim current, then closes the loop and raises PGOOD.

Every block is a transistor circuit. Two of the six are drawn, DRC and LVS clean, and every bench
simulates their extracted netlists (capacitance only): the core (the error amplifier with its
offset trim, Miller capacitors and their switches) and the reference (the unit-current generator
and the feedback DAC, one cell so that Rfix sits in the row of the twelve Rset units). The
brown-out detector and the level shifters are schematics with estimated wire loads.
A real-number SystemVerilog model of the macro takes its parameters from block simulations at
each corner and is checked against the transistors. The sequencer has a self-checking bench
around the model, a reset test in Icarus, and goes through the kit's stock OpenROAD flow. The
datasheet, written for integrators, is `doc/datasheet.md`.

The drawn core measures 197.1 um × 323.3 um (63,737 um²) and the drawn reference 307.6 um ×
308.0 um (94,722 um², above its limit of 80,000 um²); `make layout` writes both.

![the drawn core](doc/core_layout.png) ![the drawn reference](doc/ref_layout.png)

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
 [ls] up: trim[5:0], cal (break-before-make, forced 0 without VDDL)  down: cmp (fb ≶ ~Vref), ok ◄┘
        ▲▼ 1.2 V side
 [seq] SystemVerilog, 10 MHz: CLK, RST_N in; PGOOD out
```

## Files

| folder | contents |
|---|---|
| `ip/` | the six blocks as hand-written SPICE sub-circuits (ugen, fbdac, ea, trim, bod, ls), a comment beside each device giving the reason for its size; `ancrel_core.sp` (ea + trim, the schematic of the drawn core), `ancrel_ref.sp` (ugen + fbdac, the schematic of the drawn reference) and `ancrel.sp` (the top level, wiring and wire loads) |
| `rtl/` | `ancrel_seq.sv`, the sequencer |
| `model/` | `ancrel_model.sv`, the real-number model of the macro |
| `flow/` | the sequencer's OpenROAD flow: `flow.py`, its settings `config.mk` and constraints `ancrel_seq.sdc` |
| `layout/` | `ancrel_core.py` and `ancrel_ref.py` draw the core and the reference with the kit's PCells, through `kit.py` (the schematic reader, PCell call, boxes, vias, pins and guard ring that both share); `plot_core.py` makes their pictures; `rules.py` measures LU.b and the wide-metal spacing on a GDS |
| `tb/` | the benches (plain ngspice decks), their fragments in `tb/inc/`, the measurement scripts `measure.py`, `cal_timed.py`, `cal_trial.py`, `gain_parts.py`, `model_bench.py`, `noise_parts.py` and `trim_search.py` (with `spice_deck.py`, which runs a deck at signoff's corner and finds a cell's devices by their nets, and `warm_op.py`, which starts an analysis from a stored solution; `trim_macro.sp` is the trim benches' circuit), the model's sweep `model_tb.sv` and its block decks `model_gen.sp` and `model_loop.sp`, the sequencer's benches around the model (`seq_tb.sv` with `seq_channel.sv`, `seq_reset.sv`, and the records' `seq_records_trim.sv` and `seq_records_bod.sv`), and `seq_random.sv` (a testbench wrapper that starts the sequencer from random register values) |
| `tests/` | tests of the measurement and rule scripts; `tests/faults/` holds the planted faults, patches that signoff applies to a copy |
| `signoff/` | `ancrel.toml` (the macro), `ancrel_core.toml` and `ancrel_ref.toml` (the drawn core and the drawn reference alone), `ancrel.limits.toml` (the locked limits), `crossings/` and `records/` (configurations of make targets outside CI), and `pending`, the list of open items |
| `doc/` | the datasheet (`datasheet.md`), how the blocks work (`blocks.md`), the benches (`benches.md`), design failures with cause and fix (`failures.md`), the review table (`design_review.rst`), the records of the make targets run outside CI (`crossings.md`, `modes.md`, `cal_records.md`, `power_up_samples.md`, `ref_coupling.md`, `model_records.md`, `model_temperature.md`) |
| `requirements.txt` | the Python packages that the scripts and tests import, which `.ci/run` installs into a new virtual environment |
| `scripts/` | the README's and the datasheet's tables of results, the plots, and the records of the make targets |

## Results

The figures below come from the whole run in a fresh clone on two cores (`.ci/run` with an empty
HOME under `taskset -c 0,1`, commit 3facaf4, started 2026-12-26 13:42 UTC, 140 minutes). The
macro's configuration ended SIGNOFF OPEN, with its one failed row (cal_timed_code) on the pending
list and its six planted faults caught, and the drawn core's and reference's own configurations
ended SIGNOFF PASS. The table is typed out by `scripts/results_table.py` from its
`spec/values.csv`. The netlist column names the cells that
each row's bench simulated, as the configuration sets them. The two drawn blocks, the core and the
reference (generator and feedback DAC), run from their extractions (capacitance only). The
brown-out detector and the level shifters run as schematics with estimated wire loads. Most rows
ran on the whole macro ("extracted core and reference, schematic bod and shifters"), and the block
benches name their own cells (for example "extracted reference" for ugen_pm and dac_copy,
"extracted core" for trim_lsb and trim_step_min, "schematic shifters" for cal_gap_on). Rows that
simulate no cells keep signoff's own label "configured". These count shapes in a GDS (latchup_ties,
wide_spacing and the reference's) or are the sequencer's logic (seq_bench and seq_reset in Icarus
around the model, seq_route, seq_setup and seq_hold from the OpenROAD flow). model_agree compares the real-number
model with the whole macro, and model_ideal is the model's own error, its parameters taken from
block runs on the whole macro. "typical" is the typical corner (its range over the mismatch
samples where the row has them), "every corner run" spans typ, slow and fast and their samples.
Limits are the specification's, and from cal_timed_code on the project's own. What is not met is
listed in `signoff/pending`.

| row | limit | typical | every corner run | netlist | status |
|---|---|---|---|---|---|
| function_typ | ≤ 25 mV | 0.72 | 0.72 | extracted core and reference, schematic bod and shifters | met |
| regulation | ≤ 25 mV | 0.7 | 0.53 to 1.37 | extracted core and reference, schematic bod and shifters | met |
| pgood_time | ≤ 80 us | 65.21 | 65.21 to 66.61 | extracted core and reference, schematic bod and shifters | met |
| startup_settle | ≤ 80 us | 55.83 | 55.83 to 57.47 | extracted core and reference, schematic bod and shifters | met |
| seq_route | ≤ 0 | 0 | 0 | configured | met |
| seq_setup | ≥ 0 ns | 9.207 | 9.207 | configured | met |
| seq_hold | ≥ 0 ns | 0.1292 | 0.1292 | configured | met |
| seq_bench | ≤ 0 | 0 | 0 | configured | met |
| seq_reset | ≤ 0 | 0 | 0 | configured | met |
| vout_error | ≤ 25 mV | 1.253 to 4.794 | 1.253 to 6.555 | extracted core and reference, schematic bod and shifters | met |
| offset_untrimmed | reported | - | -7.843 to 9.687 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| trim_span | ≥ 30 mV | 41.7 to 44.4 | 33.32 to 53.2 | extracted core and reference, schematic bod and shifters | met |
| load_droop | ≤ 300 mV | 75.29 | 68.35 to 81.84 | extracted core and reference, schematic bod and shifters | met |
| load_settle | ≤ 500 ns | 44.5 | 42.5 to 86.5 | extracted core and reference, schematic bod and shifters | met |
| phase_margin | ≥ 50 deg | 72.3 to 79.53 | 62.31 to 89.51 | extracted core and reference, schematic bod and shifters | met |
| bod_fall | 2.69 to 2.81 V | 2.744 to 2.754 | 2.744 to 2.754 | extracted reference, schematic bod and shifters | met |
| bod_hyst | 30 to 120 mV | 74.45 to 75.14 | 73.58 to 75.14 | extracted reference, schematic bod and shifters | met |
| bod_rise | ≤ 2.95 V | 2.819 to 2.829 | 2.818 to 2.829 | extracted reference, schematic bod and shifters | met |
| iq | ≤ 600 uA | 374.2 | 374.2 | extracted core and reference, schematic bod and shifters | met |
| model_agree | ≤ 5 mV | 0.075 | 0.075 to 0.252 | extracted core and reference, schematic bod and shifters | met |
| ugen_pm | ≥ 50 deg | 62.88 | 59.06 to 65.37 | extracted reference | met |
| ugen_startup | ≤ 1 % | 2.5e-05 to 0.0251 | 1.639e-05 to 0.0251 | extracted reference | met |
| code_step | ≤ 1000 ns | 614.5 | 412.6 to 888.8 | extracted core and reference, schematic bod and shifters | met (stretch) |
| psrr | ≥ 25 dB | 29.07 | 23.55 to 31.84 | extracted core and reference, schematic bod and shifters | missed (stretch) |
| cal_timed_code | ≤ 1 LSB | - | 5 | extracted core and reference, schematic bod and shifters | pending: missed |
| cal_timed_error | ≤ 25 mV | - | 5.274 | extracted core and reference, schematic bod and shifters | met |
| cal_wrong_decisions | ≤ 0 | 0 | 0 | extracted core and reference, schematic bod and shifters | met |
| model_ideal | ≤ 25 mV | 0.802 | 0.587 to 1.678 | extracted core and reference, schematic bod and shifters | met |
| vout_without_vref | ≤ 2.7 V | - | 1.349 to 1.647 | extracted core and reference, schematic bod and shifters | met |
| iu_without_vref | ≤ 1 uA | - | 0.547 | extracted core and reference, schematic bod and shifters | met |
| ok_vref_absent | ≤ 0.1 V | - | 1.232e-06 to 1.233e-06 | extracted core and reference, schematic bod and shifters | met |
| pgood_vref_absent | ≤ 0.1 V | - | 0.03499 to 0.03499 | extracted core and reference, schematic bod and shifters | met |
| vref_late_vout | ≤ 2.725 V | - | 2.7 | extracted core and reference, schematic bod and shifters | met |
| vref_late_pgood_time | ≤ 80 us | - | 59.62 | extracted core and reference, schematic bod and shifters | met |
| vref_late_error | ≤ 25 mV | - | 1.504 | extracted core and reference, schematic bod and shifters | met |
| late_vddl_pgood_low | ≤ 0.1 V | - | 0.03361 | extracted core and reference, schematic bod and shifters | met |
| late_vddl_pgood_time | ≤ 80 us | - | 57.81 | extracted core and reference, schematic bod and shifters | met |
| late_vddl_error | ≤ 25 mV | - | 0.521 | extracted core and reference, schematic bod and shifters | met |
| late_vddl_untrimmed | reported | - | -0.312 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| code_step_down | ≤ 1000 ns | 508.6 | 318.7 to 759.9 | extracted core and reference, schematic bod and shifters | met (stretch) |
| code_step_carry | ≤ 1000 ns | 265.1 | 156.7 to 414.1 | extracted core and reference, schematic bod and shifters | met (stretch) |
| recovery_time | ≤ 80 us | 55.71 | 55.31 to 56.61 | extracted core and reference, schematic bod and shifters | met |
| pgood_drop | ≤ 2 us | 0.9664 | 0.6834 to 1.229 | extracted core and reference, schematic bod and shifters | met |
| vref_at_cal_exit | ≤ 10 mV | 0.485 | 0.485 to 0.679 | extracted core and reference, schematic bod and shifters | met |
| release_overshoot | ≤ 300 mV | 63.62 | 60.81 to 66.13 | extracted core and reference, schematic bod and shifters | met |
| release_settle | ≤ 500 ns | 53.5 | 45.5 to 77.5 | extracted core and reference, schematic bod and shifters | met |
| ugen_dip | ≤ 1 % | 0.0016 to 0.002725 | 0.0006181 to 0.002999 | extracted reference | met |
| ugen_startup_vref | ≤ 1 % | 0.005277 to 0.02074 | 0.005277 to 0.0257 | extracted reference | met |
| ugen_dip_vref | ≤ 1 % | 0.005277 | 0.005277 to 0.0257 | extracted reference | met |
| dac_copy | 0.9985 to 1.0015 | 1 | 1 to 1 | extracted reference | met |
| fb_capacitance | ≤ 180 fF | 158 | 158 to 159.3 | extracted reference | met |
| fb_node_capacitance | ≤ 250 fF | 244 | 240.9 to 247.9 | extracted core and reference, schematic bod and shifters | met |
| cal_gap_on | ≥ 20 ns | 89.04 | 51.95 to 144.8 | schematic shifters | met |
| cal_gap_off | ≥ 20 ns | 74.81 | 45.91 to 115.6 | schematic shifters | met |
| ok_without_vref | ≤ 0.1 V | 7.51e-10 | 1.95e-12 to 9.134e-08 | extracted reference, schematic bod and shifters | met |
| trim_lsb | ≤ 2.1 mV | 1.365 | 1.091 to 1.66 | extracted core | met |
| trim_step_min | ≥ 0.5 LSB | 0.9479 | 0.9473 to 0.9479 | extracted core | met |
| trim_residual | ≤ 25 mV | 3.746 to 7.445 | 3.746 to 7.445 | extracted core and reference, schematic bod and shifters | met |
| trim_drift | ≤ 25 mV | 1.878 to 5.941 | 1.878 to 5.941 | extracted core and reference, schematic bod and shifters | met |
| latchup_ties | ≤ 0 | 0 | 0 | configured | met |
| wide_spacing | ≤ 0 | 0 | 0 | configured | met |
| ref_latchup_ties | ≤ 0 | 0 | 0 | configured | met |
| ref_wide_spacing | ≤ 0 | 0 | 0 | configured | met |
| gain_error | -0.4 to 0.4 % | -0.3862 to 0.208 | -0.3862 to 0.208 | extracted core and reference, schematic bod and shifters | met (stretch) |
| gain_part_rfix | reported | -0.2934 to 0.2121 | -0.2934 to 0.2121 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| gain_part_vos | reported | -0.02673 to 0.08088 | -0.02673 to 0.08088 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| gain_part_copy | reported | -0.1882 to 0.1032 | -0.1882 to 0.1032 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| gain_part_dac | reported | -0.2886 to 0.2326 | -0.2886 to 0.2326 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| gain_parts_sum | reported | -0.3867 to 0.2081 | -0.3867 to 0.2081 | extracted core and reference, schematic bod and shifters | reported (stretch) |
| noise_int | ≤ 100 uV | 50.11 to 291.1 | 48.49 to 324.1 | extracted core and reference, schematic bod and shifters | missed (stretch) |
| noise_1k | ≤ 300 nV/sqrt(Hz) | 220.2 to 633.6 | 198.1 to 715.7 | extracted core and reference, schematic bod and shifters | missed (stretch) |
| noise_100k | ≤ 100 nV/sqrt(Hz) | 49.43 to 348.7 | 49.43 to 410.7 | extracted core and reference, schematic bod and shifters | missed (stretch) |

In the same run the drawn core (`signoff/ancrel_core.toml`: DRC 0, LVS match, 63,737 um²,
core_trim_span 31.6 mV at slow to 51.2 mV at fast) and the drawn reference
(`signoff/ancrel_ref.toml`: DRC 0, LVS match, 94,722 um², ref_sink_error -0.484 to +0.048 % over
ten samples at typ, the LVS fault ref_straps_cut caught) ended SIGNOFF PASS.
The records of the make targets outside CI are on this stage's circuits (commit bec55ef, the
extracted core and reference with schematic bod and shifters): the crossings
(`doc/crossings.md`, run on 2a37849, whose circuits are those of bec55ef and whose ea_ol and
trim_sweep bias the amplifier at 12 Iu: every row met at each process at both temperature and
supply ends, ugen_startup 0.284 % at worst, trim_span_lo 32.6 mV at worst), the mode rows at
every corner (`doc/modes.md`, all met), power_up over three mismatch samples at each corner
(`doc/power_up_samples.md`: every run to the end, regulation 8.14 mV at worst) and the timed
calibration over mismatch (`doc/cal_records.md`, 1 to 5 LSB).

The function bench of that run (typical corner, extracted core and reference), plotted
by `scripts/plot_function.py`: power-up, the six calibration trials, PGOOD at 65.2 us, then every
code at no load and 500 uA.

![function bench at typical](doc/function_typ.png)

## Pins

VDDH, VSS, VDDL; VREF (1.2 V from outside; its absence is detected); VOUT; VSEL[3:0] (VDDH-level
code pins, asynchronous); CLK, RST_N (VDDL level); PGOOD (VDDL level: trimmed, loop closed, supply
above the brown-out trip and Vref present). Supplies may come up in either order, with one rule:
**RST_N must be held low until VDDL is in range, at every rise of VDDL** (the sequencer's flops
have no supply before then, and RST_N is their only reset that VDDL-side logic can give). During
calibration (about 25 us at every power-up and after every brown-out) VOUT is not regulated: in
each of the six trials it returns towards its set value for 1 us and then swings towards a rail
through the load for 3.2 us. PGOOD is low until 10 us after the calibration ends. If VDDL is lost
after calibration, the shifters force the trim back to 100000 and cal low: VOUT stays regulated
with the offset untrimmed and PGOOD is low until VDDL returns and RST_N rises. CLK must run from
the release of RST_N until PGOOD rises; with CLK stopped in a trial, VOUT stays at a rail and
PGOOD low until CLK runs again or RST_N goes low.

## Commands

    make sim     # the main job: the whole circuit with its sequencer at the typical corner
                 # (the function bench: power-up, calibration, every code at 0 and 500 uA)
    make test    # the tests: the measurement code's tests, then signoff's whole run

`make sim` runs one co-simulation of 120 us on one core, 5 to 7 minutes (the function bench of
the whole run above took 7.2). `make test` is what `.ci/run` runs. `.ci/run` first makes a new Python
virtual environment in `.venv` and installs `requirements.txt` into it, so a package missing from
that file fails every run, then checks the machine's tools and runs `make test`.

On two cores (`.ci/run` under `taskset -c 0,1` in a fresh clone of commit 3facaf4 with an empty
HOME, the run named above) the whole CI run took 8,424 s (140 minutes), of which the macro's spec
check took 7,968 s and its fault check 372 s. That is over the 75-minute aim, so ci_time stays on
the pending list with this figure. The spec check's runs add up to 265 core-minutes (from the run
folders' file times): 85 in the 30 trim_dc runs, 32 in power_up, 27 in cal_trial, 22 in bod's 33
runs, 17 in cal_timed, 11 in the model bench, 10 in vref_absent and 10 in code_steps. Each of
these took 1.2 to 2.1 times as long as in the whole run of bec55ef (176 core-minutes, 91 minutes
in all), whose circuits and benches were the same but for trim_sweep's and ea_ol's bias
(trim_sweep took 2 core-minutes, ea_ol does not run). The cause of the slower run is not worked out.
The earlier changes that shortened the run (failure notes, Stage 4 and Stage 5): operating points
started from stored solutions, trim_sweep in one transient, the clock's 10 ns edges, cal_timed's
settled part once, trim_hold folded into trim_dc, and the mode rows and cal_timed at their worst
corner in CI (`make modes`, `make cal-records`).

Both commands need the tools of this machine:
ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog, KLayout with its Python module,
python3 with venv, the IHP SG13G2 kit in `$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME`
with OpenROAD and Yosys, and **signoff**, the project's sign-off
command, which the project needs and does not contain. signoff's last line is its verdict, and
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the list
of open items, `signoff/pending`, which `make test` prints.

Other targets, outside CI, write their records into `doc/`:

| target | what it does | record |
|---|---|---|
| `make layout` | draws the core and the reference (`build/layout/ancrel_core.gds` and `ancrel_ref.gds`, never committed) | |
| `make layout-png` | the pictures of the drawn core and reference | `doc/core_layout.png`, `doc/ref_layout.png` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | `doc/crossings.md` |
| `make plots` | the load_step, loop_ac (codes 0 and 15, no load), bod and noise benches at the typical corner, plotted by `scripts/plot_benches.py` | `doc/load_step_typ.png`, `doc/loop_gain_typ.png`, `doc/bod_trips_typ.png`, `doc/noise_typ.png` |
| `make modes` | vref_absent and late_vddl at typ, slow and fast (CI runs each of their rows at its worst corner) | `doc/modes.md` |
| `make cal-records` | cal_timed at typ and fast over three mismatch samples, codes 0 and 15 (CI runs it at slow); run it with `JOBS=2` | `doc/cal_records.md` |
| `make coupling` | the largest extracted couplings onto the DAC's gate line, its bias idac and fb, from the reference's extraction (`scripts/coupling.py`) | `doc/ref_coupling.md` |
| `make probe` | the probe bench probe_m at typ: the DAC's gate line, fb and the bit drains through a 0 to 15 step, a calibration trial and a 15 to 0 step (no row reads it; figures in the failure notes) | |
| `make power-up-samples` | power_up at typ, slow and fast over three mismatch samples each (CI runs it without mismatch); run it with `JOBS=3` | `doc/power_up_samples.md` |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow` (signoff runs the same script as the bench seq_flow) | |
| `make model-temperature` | the model's block runs at -40 to 85 C with the trim code held | `doc/model_temperature.md` |
| `make records` | the sequencer around the real-number model: one timed calibration for offsets 0.3 LSB on each side of every trim code, and 56 brown-out dips with the clock running and stopped | `doc/model_records.md` |
