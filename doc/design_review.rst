ANCREL design review: cases of the second reading of the plan
=============================================================

These cases were found by reading the plan and the specification; nothing was simulated for them
when they were written. Each is entered here in short, with what the project does about it and the
run that shows it. The project's review table of the first reading (findings R1 to R13) is the
companion document, "ANCREL review table".

Case 1: the trim is found once, but its worth follows temperature
-----------------------------------------------------------------

The trim current follows Iu, and so does the input pair's transconductance, but not in the same
way: with the pair near weak inversion the input-referred worth of a trim step grows with absolute
temperature (358 K / 233 K = 1.54 across the range), while the threshold mismatch it cancels hardly
moves. A part calibrated cold and then warmed without a brown-out keeps its code, and ends with a
fraction of its trimmed offset back at every output code; the error budget did not carry it, and
every row calibrated and measured at one temperature.

What is done: trim_dc holds the code that its search found and moves the temperature to -40 C and
to 85 C, at codes 0 and 15 at both loads, and prints the worst error as ``err_tdrift_mv`` (an own
figure at every corner, over the same fixed-seed mismatch samples as vout_error), held by the
project's own row trim_drift to the specification's 25 mV. In the first whole run (schematic) every
completed sample stayed within it, worst 16.7 mV (typical corner, sample 9, against 13.3 mV at
the calibration temperature); the row stays on the pending list while four fast samples of
trim_dc are voided by a failed operating point. Sizing the pair or shaping the trim current's
temperature slope is left to the corners stage, if the drift grows there.

Case 2: mismatch runs score a settled trim search, never the sequencer's timed decisions
-----------------------------------------------------------------------------------------

vout_error takes fully settled .op decisions; the sequencer's 32-cycle trials run only without
mismatch, where balance lies near the middle code. A part balanced near code 16 or 48 makes a late
trial pull the output stage back from a rail on a small overdrive, and the timed decision can end
several LSB away, which no row sees.

What is done now: trim_dc prints ``err_pm2_mv``, the worst error at codes 0 and 15 with the found
code moved by -2 to +2 LSB, the residual that the error budget allows. Not built yet, and listed:
whole-circuit calibrations with an offset that balances just above codes 16 and 48 at each corner,
and the trial length that keeps the timed result within 2 LSB.

Case 3: with VDDL last, nothing guarantees a sequencer reset
------------------------------------------------------------

Reset is RST_N AND vddh_ok. If VDDH and VREF are good first and RST_N is tied to VDDL, both reset
inputs rise with VDDL and the flops may wake with a random state while their supply comes up. The
planned late-VDDL bench would not show it, as the co-simulated logic is alive from time zero.

What is done: the pin rule is stated in the README's pin list (and goes into the datasheet): RST_N
must be held low until VDDL is in range, at every VDDL rise. Every whole-circuit bench drives RST_N
so. Not built yet, and listed: the late-VDDL bench with the sequencer's registers started from
random values.
