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

RESULTS_TABLE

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
