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

This is the first stage of the design: every block is a first-cut transistor circuit (schematic),
measured on every transistor row at the typical, slow and fast corners; nothing is drawn yet.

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

Files: `ip/ancrel_ugen.sp`, `ip/ancrel_fbdac.sp`, `ip/ancrel_ea.sp`, `ip/ancrel_trim.sp`,
`ip/ancrel_bod.sp`, `ip/ancrel_ls.sp` (the six blocks, hand-written SPICE, a comment beside each
device giving the reason for its size); `ip/ancrel_core.sp` (ea + trim) and `ip/ancrel.sp` (the
top level, wiring only); `rtl/ancrel_seq.sv` (the sequencer); benches in `tb/`.

## Results

Every figure below is from the schematic: the first-cut transistor netlists with estimated wire
loads, no model and no extracted layout. The table was typed out by `scripts/results_table.py`
from the `spec/values.csv` of one whole `signoff run signoff/ancrel.toml` in a fresh clone (the CI
rehearsal of 2026-12-23, 64 minutes on 8 cores); "typical" is the typ corner (the range over the
fixed-seed mismatch samples where a row has them), "every corner run" spans typ, slow and fast.
Limits are the specification's (locked) and, for the rows after psrr, the project's own.

| row | limit | typical | every corner run | netlist | status |
|---|---|---|---|---|---|
| vout_error | ≤ 25 mV | - | - | - | pending: not measured |
| offset_untrimmed | reported | - | - | - | reported (stretch) |
| trim_span | ≥ 30 mV | - | - | - | pending: not measured |
| load_droop | ≤ 300 mV | 78.06 | 69.23 to 84.17 | schematic | met |
| load_settle | ≤ 500 ns | 80.5 | 57.5 to 94.5 | schematic | met |
| phase_margin | ≥ 50 deg | 85.93 to 93.75 | 80.37 to 102.3 | schematic | met |
| pgood_time | ≤ 80 us | - | - | - | not measured |
| startup_settle | ≤ 80 us | - | - | - | not measured |
| bod_fall | 2.69 to 2.81 V | 2.748 to 2.758 | 2.748 to 2.759 | schematic | met |
| bod_hyst | 30 to 120 mV | 74 to 74.51 | 73.19 to 74.51 | schematic | met |
| bod_rise | ≤ 2.95 V | 2.822 to 2.833 | 2.821 to 2.833 | schematic | met |
| iq | ≤ 600 uA | 286.2 | 286.2 | schematic | met |
| model_agree | ≤ 5 mV | - | - | - | pending: not measured |
| function_typ | ≤ 25 mV | - | - | - | not measured |
| regulation | ≤ 25 mV | - | - | - | not measured |
| ugen_pm | ≥ 50 deg | 73.66 | 70.8 to 75.68 | schematic | met |
| ugen_startup | ≤ 1 % | 6.759e-06 to 0.1537 | 1.975e-06 to 0.3458 | schematic | met |
| seq_bench | ≤ 0 | - | - | - | pending: not measured |
| seq_reset | ≤ 0 | - | - | - | pending: not measured |
| seq_route | ≤ 0 | - | - | - | pending: not measured |
| seq_setup | ≥ 0 ns | - | - | - | pending: not measured |
| seq_hold | ≥ 0 ns | - | - | - | pending: not measured |
| code_step | ≤ 1000 ns | 568.6 | 487.5 to 929.4 | schematic | met (stretch) |
| psrr | ≥ 25 dB | 21.27 | 18.99 to 24.22 | schematic | missed (stretch) |
| recovery_time | ≤ 80 us | - | - | - | not measured |
| pgood_in_dip | ≤ 0.1 V | - | - | - | not measured |
| vref_at_cal_exit | ≤ 10 mV | - | - | - | not measured |
| ugen_dip | ≤ 1 % | 0.007111 to 0.009854 | 0.007111 to 0.01418 | schematic | met |
| dac_copy | 0.9985 to 1.0015 | 1 | 1 to 1 | schematic | met |
| fb_capacitance | ≤ 180 fF | 109.1 | 109 to 110.5 | schematic | met |
| cal_gap_on | ≥ 20 ns | 88.51 | 51.56 to 144.1 | schematic | met |
| cal_gap_off | ≥ 20 ns | 74.51 | 45.73 to 115.1 | schematic | met |
| ok_without_vref | ≤ 0.1 V | 7.509e-10 | 1.95e-12 to 9.133e-08 | schematic | met |
| trim_lsb | ≤ 2.1 mV | 1.705 | 1.361 to 2.065 | schematic | met |
| trim_residual | ≤ 25 mV | 4.224 to 16.43 | 4.224 to 16.43 | schematic | pending: met |
| trim_drift | ≤ 25 mV | 1.655 to 16.73 | 1.655 to 16.73 | schematic | pending: met |

Not in the table, because that run's signoff voided them: **function_typ** and the power_up rows.
The function deck's last diagnostic line held a `>` that ngspice took as a redirection, and the
power_up post command passed `v(vout)` to bash unquoted; both are mended since, and the next whole
run measures them through signoff. The same
command lines, run by hand on that run's files: function_typ **0.77 mV** (PGOOD at 59.0 us, every
code 0..15 at 0 and 500 uA within 0.8 mV; plot below); power_up at typ / slow / fast:
pgood_time 59.0 / 60.2 / 58.8 us, startup_settle 51.2 / 53.0 / 50.6 us, regulation 0.75 / 1.02 /
0.67 mV, recovery_time 49.7 / 50.5 / 49.3 us, vref_at_cal_exit 0.85 / 0.73 / 1.00 mV, PGOOD in the
dip below 11 uV. vout_error met in every completed trim_dc sample but one: 25.2 mV at slow
(sample 8), and 4 of 10 fast samples were voided by a failed operating point; both are on the
pending list with their cause.

![function bench at typical](doc/function_typ.png)


## Pins

VDDH, VSS, VDDL; VREF (1.2 V from outside; its absence is detected); VOUT; VSEL[3:0] (VDDH-level
code pins, asynchronous); CLK, RST_N (VDDL level); PGOOD (VDDL level: trimmed, loop closed, supply
above the brown-out trip and Vref present). Supplies may come up in either order, with one rule:
**RST_N must be held low until VDDL is in range, at every rise of VDDL** (the sequencer's flops
have no supply before then, and RST_N is their only reset that VDDL-side logic can give). During
calibration (about 20 us at every power-up and after every brown-out) VOUT is not regulated and
swings between the rails through the load, and PGOOD is low.

## Commands

    make sim     # the main job: the whole circuit with its sequencer at the typical corner
                 # (the function bench: power-up, calibration, every code at 0 and 500 uA)
    make test    # the tests: the measurement code's tests, then signoff's whole run

`make test` is what `.ci/run` runs, after it installs what the project uses. Both need the tools
of this machine: ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog, python3 with pytest,
the IHP SG13G2 kit in `$PDK_ROOT`, and **signoff**, the project's sign-off command, which the
project needs and does not contain. signoff's last line is its verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which `make test` prints.
