# ANCREL review table

One row for each finding of the plan's design review (design review of the plan, "Serious
findings", R1 to R13): the finding in short, the test or run that covers it, and its status in the
first stage (whole circuit on first-cut transistors at the typical corner). "Covered" means that
the named bench runs in `signoff run signoff/ancrel.toml` and prints the figure; whether the figure
meets its limit is in the README's table of results and in `signoff/pending`.

| finding | what was wrong in the plan | test or run that covers it | status |
|---|---|---|---|
| R1 | one kind of down-shifter cannot give both cmp and ok their polarity | power_up and function (the SAR converges and PGOOD rises, on transistors with the sequencer); ls_tb prints cmp_l in each state and ok_l with VDDH absent | covered at typical; corners in the next stage |
| R2 | drain-voltage mismatch in the current copies is an untrimmable gain error | trim_dc vout_error over mismatch at every corner; fbdac_dc prints the code-15 copy ratio; ugen_ac prints the idac copy ratio | covered at typical; slow and fast run in CI |
| R3 | Iu spans 0.69 to 1.53 uA, so the trim span shrinks at slow-cold and its LSB grows at fast-hot | trim_dc trim_span over mismatch at every corner; trim_sweep prints the LSB | covered; slow and fast run in CI |
| R4 | with VDDL late or missing, shifters and sequencer have no defined state | ls_tb prints cal with VDDL absent; the sequencer's reset is rst_n AND vddh_ok with a two-flop release (rtl/ancrel_seq.sv); the late-VDDL whole-circuit case | shifter part covered at typical; late-VDDL whole-circuit case planned for the next stage (listed) |
| R5 | a missing or late Vref is not detected | bod prints ok with Vref at 0 (own figure); Vref-absent and Vref-late whole-circuit cases | bod part covered at typical; whole-circuit cases planned for the next stage (listed) |
| R6 | PGOOD is a timer that never looks at VOUT | pgood = register AND ok_l in rtl/ancrel_seq.sv; power_up's brown-out dip prints pgood_dip_v (PGOOD during the dip); the clock-stopped case in the sequencer's bench | dip covered at typical; clock-stopped case planned with the sequencer bench (listed) |
| R7 | brown-out recovery never runs on transistors; the generator's restart is unproven | power_up ends with a dip to 2.5 V and prints t_recover_us and the regulation after it; ugen_start adds a dip to 1.5 V | covered at typical; corners run in CI |
| R8 | leaving calibration shorts fb onto the shared VREF pin | ls_tb prints the non-overlap gaps of cal/calb; power_up prints vref_dist_mv at the exit from CAL | covered at typical |
| R9 | p2 = 1.5 UGB cannot hold 50 degrees at every corner | loop_ac phase_margin at codes 0 and 15, 0 and 500 uA; load_step droop and settling | covered; slow and fast run in CI |
| R10 | the generator's matched copies destabilise its loop; compensation breaks start-up | ugen_ac ugen_pm; ugen_start ugen_startup at tramp 10 us and 1 ms | covered; slow and fast run in CI |
| R11 | (merged into R3) the trim LSB grows to about 2 mV at fast-hot | trim_dc err_pm2_mv: the worst error with the found trim moved by ±2 LSB | covered; slow and fast run in CI |
| R12 | the planned 'Rz shorted' fault cannot move the phase margin | the planted fault is 'Cff left out of the fbdac', caught by spec:phase_margin | planned: the fault comes with the corners stage (listed as fault_cff_omitted) |
| R13 | no Cff meets both the feedback-factor and the code-step budgets at slow | fbdac_dc prints the capacitance at fb; loop_ac phase_margin; code_step (stretch) | covered; slow and fast run in CI |
