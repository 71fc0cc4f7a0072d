# ANCREL review table

One row for each finding of the plan's design review (design review of the plan, "Serious
findings", R1 to R13): the finding in short, the test or run that covers it, and its status in the
first stage (whole circuit on first-cut transistors, schematic). "Covered" means that the named
bench runs in `signoff run signoff/ancrel.toml` and prints the figure; the figures quoted are from
the first whole run of it (the CI rehearsal of 2026-12-23, schematic) and are in the README's table
of results; what is not met is in `signoff/pending`.

| finding | what was wrong in the plan | test or run that covers it | status |
|---|---|---|---|
| R1 | one kind of down-shifter cannot give both cmp and ok their polarity | power_up and function (the SAR converges and PGOOD rises, on transistors with the sequencer); ls_tb prints cmp_l in each state and ok_l with VDDH absent | covered: the SAR converged and PGOOD rose at typ, slow and fast (power_up, 58.8 to 60.2 us); ok_l with VDDH absent below 7 uV (ls_tb) |
| R2 | drain-voltage mismatch in the current copies is an untrimmable gain error | trim_dc vout_error over mismatch at every corner; fbdac_dc prints the code-15 copy ratio; ugen_ac prints the idac copy ratio | covered: ratio15 within 0.002 % at every corner (fbdac_dc, no mismatch); vout_error over mismatch pending (25.2 mV at slow, one sample) |
| R3 | Iu spans 0.69 to 1.53 uA, so the trim span shrinks at slow-cold and its LSB grows at fast-hot | trim_dc trim_span over mismatch at every corner; trim_sweep prints the LSB | covered: trim span 40.5 mV or more at slow over mismatch (trim_dc), LSB 2.06 mV at fast (trim_sweep) |
| R4 | with VDDL late or missing, shifters and sequencer have no defined state | ls_tb prints cal with VDDL absent; the sequencer's reset is rst_n AND vddh_ok with a two-flop release (rtl/ancrel_seq.sv); the late-VDDL whole-circuit case | shifter part covered at typical; late-VDDL whole-circuit case planned for the next stage (listed) |
| R5 | a missing or late Vref is not detected | bod prints ok with Vref at 0 (own figure); Vref-absent and Vref-late whole-circuit cases | bod part covered at typical; whole-circuit cases planned for the next stage (listed) |
| R6 | PGOOD is a timer that never looks at VOUT | pgood = register AND ok_l in rtl/ancrel_seq.sv; power_up's brown-out dip prints pgood_dip_v (PGOOD during the dip); the clock-stopped case in the sequencer's bench | dip covered at typical; clock-stopped case planned with the sequencer bench (listed) |
| R7 | brown-out recovery never runs on transistors; the generator's restart is unproven | power_up ends with a dip to 2.5 V and prints t_recover_us and the regulation after it; ugen_start adds a dip to 1.5 V | covered: PGOOD again 49.3 to 50.5 us after the dip at every corner, regulation within 1.02 mV after it (power_up, by hand on the CI rehearsal files); ugen dip error below 0.015 % |
| R8 | leaving calibration shorts fb onto the shared VREF pin | ls_tb prints the non-overlap gaps of cal/calb; power_up prints vref_dist_mv at the exit from CAL | covered: cal/calb gaps 45.7 ns or more (ls_tb, fast); VREF moves 0.73 to 1.00 mV at the CAL exit (power_up) |
| R9 | p2 = 1.5 UGB cannot hold 50 degrees at every corner | loop_ac phase_margin at codes 0 and 15, 0 and 500 uA; load_step droop and settling | covered: phase margin 80.4 to 102.3 degrees, droop 84 mV and settling 95 ns at worst, every corner |
| R10 | the generator's matched copies destabilise its loop; compensation breaks start-up | ugen_ac ugen_pm; ugen_start ugen_startup at tramp 10 us and 1 ms | covered: ugen_pm 70.8 degrees or more, ugen_startup 0.35 % at worst, every corner |
| R11 | (merged into R3) the trim LSB grows to about 2 mV at fast-hot | trim_dc err_pm2_mv: the worst error with the found trim moved by ±2 LSB | covered in completed runs (16.9 mV at worst); the row is pending while fast trim_dc samples void |
| R12 | the planned 'Rz shorted' fault cannot move the phase margin | the planted fault is 'Cff left out of the fbdac', caught by spec:phase_margin | planned: the fault comes with the corners stage (listed as fault_cff_omitted) |
| R13 | no Cff meets both the feedback-factor and the code-step budgets at slow | fbdac_dc prints the capacitance at fb; loop_ac phase_margin; code_step (stretch) | covered: 110 fF at fb from the DAC and wiring (fbdac_dc), phase margin as R9, code_step 929 ns at slow (stretch, met) |
