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

This is the second stage of the design. Every block is a transistor circuit. The core (the error
amplifier with its offset trim, Miller capacitors and their switches) is drawn, DRC and LVS clean,
and every bench simulates its extracted netlist (capacitance only); the other blocks are
schematics with estimated wire loads. The real-number model, the sequencer's own bench, reset
test and OpenROAD flow, and the datasheet come in the next stage (see `signoff/pending`).

The drawn core measures 197.1 um × 323.3 um (63,737 um², `make layout`).

![the drawn core](doc/core_layout.png)

## Block diagram

```
 VDDH 3.0-3.6 V                                                          VDDL 1.2 V
   |                                                                         |
 VREF ─┬─► [ugen] OTA + NMOS follower: Vref on Rset = 12 units ─ cascoded PMOS copies of Iu
       │                          ├─► idac 4 Iu ─► [fbdac] 4 b cascoded sinks, steered, sink code·Iu from FB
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

## Files

| folder | contents |
|---|---|
| `ip/` | the six blocks as hand-written SPICE sub-circuits (ugen, fbdac, ea, trim, bod, ls), a comment beside each device giving the reason for its size; `ancrel_core.sp` (ea + trim, the schematic of the drawn core) and `ancrel.sp` (the top level, wiring and wire loads) |
| `rtl/` | `ancrel_seq.sv`, the sequencer |
| `layout/` | `ancrel_core.py` draws the core with the kit's PCells; `plot_core.py` makes its picture; `rules.py` measures LU.b and the wide-metal spacing on its GDS |
| `tb/` | the benches (plain ngspice decks), their fragments in `tb/inc/`, the measurement scripts `measure.py` and `cal_timed.py`, and `seq_random.sv` (a testbench wrapper that starts the sequencer from random register values) |
| `tests/` | tests of the measurement and rule scripts; `tests/faults/` holds the planted faults, patches that signoff applies to a copy |
| `signoff/` | `ancrel.toml` (the macro), `ancrel_core.toml` (the drawn core alone), `ancrel.limits.toml` (the locked limits), `crossings/`, and `pending`, the list of open items |
| `doc/` | how the blocks work (`blocks.md`), the benches (`benches.md`), design failures with cause and fix (`failures.md`), the review table (`design_review.rst`), the record of the crossings run outside CI (`crossings.md`) |
| `scripts/` | the README's table of results, the function plot and the records of the make targets |

## Results

The figures below come from this stage's whole run in a fresh clone (`.ci/run` with an empty HOME,
started 2026-12-24 09:02 UTC on 8 cores), read from the logs of its runs that had ended after 58 to
68 minutes, when this page was written; the run was still going (trim_hold, gain_parts and the
late-supply cases had not ended, so its verdict line is not known here). Every figure is from the leaf blocks' schematics (ugen,
fbdac, bod, ls, with estimated wire loads) around the drawn core's extraction (capacitance only).
The ranges span the typ, slow and fast corners and, where the row has them, the 10 fixed-seed
mismatch samples. Limits are the specification's, and for the last four rows the project's own.
What is not met is listed in `signoff/pending`.

| row | limit | figure in that run | status |
|---|---|---|---|
| function_typ | ≤ 25 mV | 0.84 mV (PGOOD at 65.2 us, trim code 31) | met |
| vout_error | ≤ 25 mV | 0.71 to 10.33 mV (30 runs, no transient fallback) | met |
| trim_span | ≥ 30 mV | 37.7 to 63.0 mV | met |
| offset_untrimmed | reported | -4.95 to 0.34 mV | reported |
| regulation | ≤ 25 mV | 0.62 to 3.22 mV | met |
| pgood_time | ≤ 80 us | 65.2 to 66.4 us | met |
| startup_settle | ≤ 80 us | 57.2 to 58.8 us | met |
| load_droop | ≤ 300 mV | 75.6 to 89.8 mV | met |
| load_settle | ≤ 500 ns | 49.5 to 95.5 ns | met |
| phase_margin | ≥ 50 deg | 67.4 to 93.7 deg (codes 0 and 15, 0 and 500 uA) | met |
| bod_fall | 2.69 to 2.81 V | 2.745 to 2.757 V | met |
| bod_hyst | 30 to 120 mV | 73.3 to 74.6 mV | met |
| bod_rise | ≤ 2.95 V | 2.819 to 2.832 V | met |
| iq | ≤ 600 uA | 291.4 uA (typ) | met |
| ugen_pm | ≥ 50 deg | 60.5 to 67.2 deg | met |
| code_step | ≤ 1000 ns (stretch) | 528 to 948 ns | met |
| psrr | ≥ 25 dB (stretch) | 18.7 to 24.4 dB | missed (stretch, pending) |
| recovery_time | ≤ 80 us | 55.3 to 56.5 us | met |
| pgood_drop | ≤ 2 us | 0.67 to 1.19 us | met |
| vref_at_cal_exit | ≤ 10 mV | 0.71 to 0.89 mV | met |
| release_overshoot, release_settle | ≤ 300 mV, ≤ 500 ns | 64.9 to 69.8 mV, 56.5 to 99.5 ns | met |

The drawn core alone (`signoff/ancrel_core.toml`) ended SIGNOFF PASS in a run of this session
(DRC 0, LVS match, trim span 37.5 to 60.3 mV). In the same whole run the timed calibration (cal_timed)
ended 5 LSB from balance at typ and slow with the offset above code 16 (pending), with VOUT within
7.2 mV of its code-15 value, and within 1 LSB in the other four cases. The crossings are recorded in `doc/crossings.md`.

![function bench at typical](doc/function_typ.png)

## Pins

VDDH, VSS, VDDL; VREF (1.2 V from outside; its absence is detected); VOUT; VSEL[3:0] (VDDH-level
code pins, asynchronous); CLK, RST_N (VDDL level); PGOOD (VDDL level: trimmed, loop closed, supply
above the brown-out trip and Vref present). Supplies may come up in either order, with one rule:
**RST_N must be held low until VDDL is in range, at every rise of VDDL** (the sequencer's flops
have no supply before then, and RST_N is their only reset that VDDL-side logic can give). During
calibration (about 25 us at every power-up and after every brown-out) VOUT is not regulated: in
each of the six trials it returns towards its set value for 1 us and then swings towards a rail
through the load for 3.2 us. PGOOD is low until 10 us after the calibration ends.

## Commands

    make sim     # the main job: the whole circuit with its sequencer at the typical corner
                 # (the function bench: power-up, calibration, every code at 0 and 500 uA)
    make test    # the tests: the measurement code's tests, then signoff's whole run

`make sim` runs one co-simulation of 120 us on one core and took 31.5 minutes as the function bench of that run, beside the other runs.
`make test` takes well over an hour on 8 cores (the first rehearsal of this stage was stopped at 33
minutes for a bench error; the second was still running after 58 minutes); its longest single runs
are the whole-circuit transients (function and power_up, 25 to 40 minutes each). `make test` is
what `.ci/run` runs, after it installs what the project uses. Both need the tools of this machine:
ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog, KLayout with its Python module,
python3 with pytest, the IHP SG13G2 kit in `$PDK_ROOT`, and **signoff**, the project's sign-off
command, which the project needs and does not contain. signoff's last line is its verdict, and
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the list
of open items, `signoff/pending`, which `make test` prints.

Other targets, outside CI, write their records into `doc/`:

| target | what it does | record |
|---|---|---|
| `make layout` | draws the core (`build/layout/ancrel_core.gds`, never committed) | |
| `make layout-png` | the picture of the drawn core | `doc/core_layout.png` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | `doc/crossings.md` |
