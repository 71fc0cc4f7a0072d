ANCREL design review record
===========================

Findings of the review of the plan (R1 to R13), of its second reading (cases 1 to 3) and of the
review of the first cut (F1 to F7), of the built macro (G1 to G6) and of the drawn reference (H1 to
H9), with the lesser remarks that the datasheet or a fault carries at the end. Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it in ``signoff run signoff/ancrel.toml`` (or the
make target named). Figures of these runs are in the README's table of results; what is not met
yet is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - One kind of down-shifter cannot give both cmp and ok their polarity: the SAR ends at 0 or
       63, or PGOOD never rises.
     - serious
     - cmp = AND(VOUT high, cal); both down-shifters non-inverting.
     - power_up, function (SAR converges, PGOOD rises); ls_tb (ok_l with VDDH absent).
   * - R2
     - Drain-voltage mismatch between the DAC reference and its sinks, and in the generator's
       copies, is a gain error of 4 to 20 mV at code 15 that the trim cannot remove.
     - serious
     - Cascoded reference diode under the sinks' own cascode bias; cascoded generator copies.
     - trim_dc (vout_error); fbdac_dc (dac_copy).
   * - R3, R11
     - Iu spans 0.69 to 1.53 uA over corners: the trim span shrinks at slow-cold, the LSB grows
       to about 2 mV at fast-hot.
     - serious
     - Span about ±55 mV typical, LSB at most 2.1 mV at fast, ±2 LSB residual budgeted.
     - trim_dc (trim_span); trim_sweep (trim_lsb); trim_hold (trim_residual).
   * - R4
     - With VDDL late or missing, the up-shifters and the sequencer have no defined state; cal
       may come up 1 and put a rail on VOUT.
     - serious
     - VDDL-present sense forces cal = 0; reset = RST_N AND ok with a two-flop release.
     - ls_tb (cal with VDDL absent); late_vddl (VDDL 20 us after VDDH, random register start);
       seq_tb case d (seq_bench); seq_reset.
   * - R5
     - A missing or late Vref is not detected; with Vref at 0 the start-up biases the
       comparator and ok reads 1.
     - serious
     - ok = comparator AND Vref-present, on a threshold near 0.9 V that does not come from Vref.
     - bod (ok_without_vref); vref_absent (Vref at 0 and 20 us late); seq_tb case e (seq_bench).
   * - R6
     - PGOOD is a timer: with CLK stopped a brown-out never lowers it.
     - serious
     - pgood = register AND ok_l.
     - power_up (pgood_drop: delay from VDDH passing 2.81 V to PGOOD low); seq_tb case b, the
       clock stopped (seq_bench); make records (brown-out sequences).
   * - R7
     - Brown-out recovery never runs on transistors; the generator's restart is unproven.
     - serious
     - BIAS waits 200 cycles; power_up ends with a dip to 2.5 V; ugen_start adds a dip to 1.5 V.
     - power_up (recovery_time, regulation); ugen_start (ugen_dip); seq_tb case c (seq_bench);
       make records (brown-out sequences).
   * - R8
     - Leaving calibration shorts fb onto the VREF pin while both mux switches conduct.
     - serious
     - Non-overlapping cal/calb, Miller gates reconnected after the mux.
     - ls_tb (cal_gap_on, cal_gap_off); power_up (vref_at_cal_exit).
   * - R9
     - p2 = 1.5 UGB cannot hold 50 degrees at every corner.
     - serious
     - gm2 of at least 5 mS, Cc of at least 2 C1, UGB 4 to 5 MHz.
     - loop_ac (phase_margin); load_step (load_droop, load_settle).
   * - R10
     - The generator's matched copies on the OTA output destabilise its loop.
     - serious
     - OTA drives a small follower; the copies mirror a cascoded diode outside the loop.
     - ugen_ac (ugen_pm); ugen_start (ugen_startup).
   * - R12
     - The planted fault 'Rz shorted' cannot move the phase margin.
     - fault design
     - Replaced; see F6.
     - See F6.
   * - R13
     - No Cff meets both the feedback factor and the code-step time at slow.
     - serious
     - Cp at fb of at most 0.25 pF; Cff about 1 pF. With its pins driven rail to rail the code
       step takes 1,311 ns at slow (stretch, pending; whole run of 927fd96, schematic blocks
       with the extracted core).
     - fbdac_dc (fb_capacitance); loop_ac; code_step (stretch).
   * - Case 1
     - The trim is found once but its input-referred worth follows temperature.
     - moderate
     - None needed while the drift stays inside the limit; measured.
     - trim_hold (trim_drift: found code held at -40 C and 85 C).
   * - Case 2
     - Mismatch runs score a settled trim search, never the sequencer's timed decisions.
     - moderate
     - Timed calibration with offsets that balance just above codes 16 and 48 at every corner;
       the ±2 LSB residual is kept beside it.
     - cal_timed (cal_timed_code, cal_timed_error); trim_hold (trim_residual).
   * - Case 3
     - With VDDL last, nothing guarantees a sequencer reset.
     - serious
     - Pin rule: RST_N held low until VDDL is in range, at every VDDL rise; PGOOD is also gated
       by the reset level, so a register that powers up set cannot show.
     - late_vddl (random register start, RST_N held low), every corner in CI.
   * - F1
     - CI took 53 to 64 minutes on 8 cores.
     - moderate
     - Operating points without the transient fallback (none in any trim_dc run); trim_dc
       split; whole-circuit runs stopped where their figures end; longer sweeps as make targets.
       CLK into the logic without a kit buffer (whole-circuit runs 6 to 11 minutes at typ instead
       of 31 to 52); maximum time steps of 25 ns in the whole-circuit decks and 1 us in bod.
       The Rset fault reruns a model-only bench. Not met: the whole run stays over 30 minutes
       (54 minutes for commit 72c56dc), held by the cold operating points of trim_dc (pending,
       ci_time; four attempts in the failure notes).
     - CI wall time in a fresh clone (README).
   * - F2
     - Operating points came from ngspice's transient fallback, so trim_dc errors jumped between
       codes at slow.
     - serious
     - The Miller precharge switches now follow cal/calb instead of cca/ccb, which removes the
       bistable path through the class-AB replicas during the operating-point search; optran and
       rshunt are out of the configuration, so a failed .op fails its run.
     - trim_dc and trim_hold at every corner, with no transient fallback in any run's log.
   * - F3
     - pgood_in_dip is blind while PGOOD should be falling.
     - moderate
     - Measured from the trip: delay from VDDH passing 2.81 V (the top of the falling-trip
       window) to PGOOD crossing VDDL/2, at most 2 us.
     - power_up (pgood_drop).
   * - F4
     - Timed SAR decisions may end 2 to 3.6 LSB from balance at slow.
     - serious
     - Confirmed: 8 LSB at slow (a trial after two decisions high started with the output gates
       at the rail). Every trial now closes the loop for 10 cycles before its 32 open ones; the
       worst case left is 5 LSB at slow (6 mV at VOUT), with VOUT kicked to the upper rail at
       each rise of cal; DAC keepers that hold its sinks saturated did not move it (pending; three
       attempts in the failure notes, "Corners stage: timed calibration").
     - cal_timed at every corner (cal_timed_code, cal_timed_error).
   * - F5
     - With VREF absent the start-up stays on and every Iu copy runs about 5 times high, so VOUT
       can reach VDDH at high codes.
     - serious
     - A second start-up sense on the copies' own bias turns the start-up down once the copies
       carry about 0.6 Iu, so they stay near 0.6 uA with VREF at 0 V or low (a series device on
       VREF alone was not enough: the copies ran 5 times high up to VREF = 0.6 V).
       With VREF 20 us late VOUT first peaked at 2.852 V at slow, from the DAC's recovery and
       the generator's Iu rising 9 % as its start-up turned off; in stage 5 the copy sense
       (XSD2, l = 4.5 um) holds the copies near 0.45 to 0.55 uA without VREF, so a late VREF
       brings them up to Iu from below and both peaks go (vref_late_vout 2.699 V at fast, whole run of c5ec440).
     - vref_absent (vout_without_vref, iu_without_vref, ok and PGOOD with VREF at 0 V and 0.6 V;
       vref_late_vout and the rest with VREF 20 us late); ugen_start, ugen_ac.
   * - F6
     - The planned Cff fault no longer fails phase_margin (60.4 to 76.8 degrees).
     - fault design
     - The planted fault inverts the controls of the ea's Miller branches (cca with ccb at the
       transmission gates, cal with calb at the precharge switches). Swapping cca and ccb alone
       left the Cc-Rz nodes floating, and 3 of 12 loop_ac points at slow had no operating point,
       so the row had no value and the fault was not counted caught in CI.
     - [[fault]] miller_controls_swapped, failing spec:phase_margin (-47.7 to -21.1 degrees at
       slow, loop_ac on a patched copy).
   * - F7
     - Only the load's rising step is timed.
     - moderate
     - load_step also times the release.
     - load_step (release_overshoot, release_settle).
   * - Plan, lesser
     - VSEL is binary and asynchronous: a skew between the bits at a change from 7 to 8 moves
       VOUT towards code 15 or 0 for a moment.
     - minor
     - Datasheet: change the four bits together. The disturbance outlasts the skew, and on the
       transistor macro it is larger than the model's first-order settling predicts.
     - doc/datasheet.md, Pins.
   * - Plan and first cut, lesser
     - Calibration puts a square wave between about 0 V and VDDH on the pixel rail for about
       25 us at every power-up and brown-out.
     - minor
     - Datasheet: what the pixel array sees, and that its reset switches stay off and frames
       are discarded until PGOOD is high.
     - doc/datasheet.md, Operation; the function bench's plot.
   * - Plan, lesser
     - The Rset fault would rerun the 30 trim_dc runs and weigh on CI time.
     - minor
     - The fault plants Rset of eleven units and reruns the model's own error row (model_own,
       three corners); the four faults took 162 s in the whole run of 72c56dc.
     - [[fault]] rset_eleven_units, failing spec:model_ideal (118.7 to 138.2 mV).
   * - G1
     - A fresh machine without matplotlib failed ``.ci/run`` after 9 s: the plot tests import it
       and CI installed only pytest and klayout.
     - serious
     - ``requirements.txt`` names every Python package the project imports; ``.ci/run`` installs
       it into a virtual environment that it makes afresh at every run, so a missing entry fails
       on every machine.
     - ``.ci/run`` in a fresh clone (tests/test_plots.py imports matplotlib from the new
       environment).
   * - G2
     - The whole run (about 390 core-minutes) cannot end within CI's 120 minutes on two cores.
     - serious
     - The cold points' NaN traced to the kit models' missing Newton limiting (failure notes,
       stage 4); a path of ramped pins for trim_dc's codes was tried and taken out after it lost
       an operating point. The mode rows and cal_timed run at their worst corner in CI, their
       other corners by ``make modes`` and ``make cal-records``. trim_dc and trim_hold start each
       analysis from a stored solution where the digital state is known (``tb/warm_op.py``, the
       same figures in half the time), trim_sweep counts its codes in one transient, the
       co-simulated benches' clock has 10 ns edges and cal_timed runs its settled part once.
       Stage 5 folded trim_hold into trim_dc's typical runs, which paid for the drawn
       reference's extraction. Not met: the two-core run took 77 minutes, 144 core-minutes
       (82 minutes in stage 4; pending, ci_time).
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone of c5ec440 (README, Commands);
       tests/test_warm_op.py; doc/modes.md, doc/cal_records.md.
   * - G3
     - vout_error scored a settled .op search; the sequencer's timed search ended 5 LSB from it
       (code 15, offset 0.3 LSB above code 16), and the bias depended on the code and corner.
     - serious
     - The reader compares fb with about VREF, so every trial starts at its own set value
       whatever VSEL holds; the Miller switches stay closed through the mux's gap. Single
       decisions from either rail are right at typ and slow; the timed search still ends 4 LSB
       off at slow after a strong low decision (pending, cal_timed_code). vout_error still comes
       from the settled search, and the documents say so.
     - cal_trial (cal_wrong_decisions, every corner); cal_timed at slow, codes 0 and 15
       (cal_timed_code, cal_timed_error); ``make cal-records`` (doc/cal_records.md).
   * - G4
     - ugen_startup compared Iu with its own final value, so a generator stuck at a partial
       current passed.
     - moderate
     - ugen_start also compares Iu and idac/4 with VREF/Rset, Rset read in the same run, after
       the ramp and after the dip (limit 1 %). With the reference drawn (stage 5) both are read
       at the cell's pins: idac as the code-15 sink over 15/4, Rset as twelve Rfix.
     - ugen_start (ugen_startup_vref, ugen_dip_vref); [[fault]] ugen_copies_halved.
   * - G5
     - The model held the last trim while VDDL was absent, where the shifters force 100000.
     - moderate
     - The model forces trim 100000 without VDDL; seq_tb case f loses VDDL after calibration
       and checks VOUT on the forced trim, PGOOD low and a new calibration to the same code.
     - seq_tb (seq_bench); model_own (model_ideal).
   * - G6
     - fb_capacitance assumed 70 fF for the amplifier; trim_sweep held only the mean step, while
       R3 asked for a monotonic trim.
     - moderate
     - fb_node measures the whole fb node with the extracted core (limit 0.25 pF);
       trim_step_min holds the smallest step to half the mean step or more at every corner.
     - fb_node (fb_node_capacitance); fbdac_dc (fb_capacitance); trim_sweep (trim_lsb,
       trim_step_min).
   * - H1
     - The DAC's gate line m (about 10 pF of sink gates) was held by the four reference units at
       4 Iu: a 0.5 to 0.65 us time constant that set ugen_startup at a slow, hot corner (1.45 %),
       code_step (1,424 ns at typ) and the recovery after each calibration trial.
     - serious
     - A follower XFM drives m from the reference cascodes' drain iref, the loop's one
       high-impedance node (1.5 pF there); the cascode bias comes from a 2 Iu copy through Rb to
       m. The generator's precision units went to 400 um2, so its gate line nd (24 PMOS gates)
       settles three times faster after a supply ramp. The amplifier's bias went to 12 Iu and its
       Cc to 2 x 1.44 pF, for the slew of a code step at slow. Failure notes, "Stage 6: the DAC's
       gate line".
     - ugen_start at every crossing (``make crossings``: ugen_startup 0.284 % at worst);
       code_step, code_steps (code_step_down, code_step_carry); function (function_typ); probe_m
       (``make probe``: m's excursion and recovery, fb, the charge from fb, the bit drains).
   * - H2
     - idac, m and the generator's OTA nodes ran 0.3 um from code lines and from each other in
       the drawing (12.5 fF idac to s0, 15.4 fF idac to ng, 11.0 fF m to ngf).
     - moderate
     - The sensitive nets run between VSS shields, and the steering and code rows have a band of
       their own, clear of the DAC's and the generator's channels.
     - ``make coupling`` (doc/ref_coupling.md: the largest extracted couplings onto m, idac and
       fb); code_step on the extraction.
   * - H3
     - A calibration trial's decision depends on the previous one (the DAC recovering from fb at
       0 V, the output stage's gate still slewing).
     - moderate
     - In part: the follower brings m back after a trial in 1.2 us instead of 3.7 us (probe_m).
       The amplifier's start state is stage 7's.
     - cal_trial (cal_wrong_decisions); cal_timed at slow (cal_timed_code, pending);
       ``make cal-records``.
   * - H4
     - Output noise at code 15 is the unit current's (210 uV, limit 100 uV).
     - moderate (stretch rows)
     - None kept: three recorded attempts (Cff at 2 pF, Cc at 6 pF on iref) cost code_step more
       than they gain; a filter on m bypassed during BIAS, CAL and code changes needs the
       sequencer's signals in the reference cell (stage 7). The follower's loop passes the
       unit noise up to 1 MHz, so noise_int at code 15 is higher than before.
     - noise (noise_int, noise_1k, noise_100k at codes 0 and 15); signoff/pending.
   * - H5
     - PSRR at 1 MHz is 18.5 to 24.7 dB (limit 25) through the output stage's gate.
     - moderate (stretch row)
     - Stage 7 (issue 19).
     - psrr; signoff/pending.
   * - H6
     - The DAC array did not cancel a quadratic gradient, had no dummy rows, and the precision
       PMOS row had no end dummies.
     - minor
     - A 5 x 5 array in a dummy ring, units in point-symmetric pairs with each bit's second
       moments matched to the reference's as far as the count allows, bit 0 in the centre; the
       precision units in two rows with end dummies (the master sits about 9 um above the idac
       units' centroid, which the notes record).
     - ref_sink (ref_sink_error over ten samples); signoff/ancrel_ref.toml (DRC, LVS).
   * - H7
     - code_step timed 0 to 15 only; the crossings had no slow-hot or fast-cold corner; their
       record was of an older circuit; the README's netlist column said "schematic".
     - minor
     - code_steps times 15 to 0 and 7 to 8; the crossings run each process at both temperature
       and supply ends and were rerun on this stage's circuit; the netlist column names the
       extracted and schematic cells of each bench.
     - code_steps; ``make crossings`` (doc/crossings.md); scripts/results_table.py with
       tests/test_records.py.
   * - H8
     - The reference was drawn at 118,645 um2 with its upper part empty.
     - minor
     - Rows side by side in bands, the Rset units in four segments each, the DAC array squarer:
       94,722 um2. The 80,000 um2 of the issue is not reached after three recorded attempts
       (failure notes, "Stage 6 layout"); pending.
     - signoff/ancrel_ref.toml (area figure, DRC, LVS); signoff/pending.
   * - H9
     - A whole power-up stopped with "timestep too small" on one mismatch draw at typ.
     - minor
     - With this stage's circuits the same draw runs to the end; power_up over three samples at
       each of typ, slow and fast is a make target with a record.
     - ``make power-up-samples`` (doc/power_up_samples.md).
   * - Built macro, lesser
     - trim_sweep, core_trim and ea_ol biased the amplifier at 10 Iu, not the generator's 12 Iu:
       trim_lsb read 1.613 mV at typ.
     - minor
     - The three benches at 12 Iu; trim_lsb 1.365 mV at typ.
     - trim_sweep (trim_lsb, trim_step_min); core_trim (core_trim_span).
   * - Built macro, lesser
     - With CLK stopped during calibration VOUT stays at a rail and PGOOD low, unbounded in time.
     - minor
     - None in the circuit. Datasheet: CLK must run until PGOOD rises; RST_N low closes the loop
       on trim 100000 without a clock.
     - seq_tb case g (seq_bench); doc/datasheet.md, Operation.
   * - Built macro, lesser
     - The core's layout script carries its own channel router (one Metal3 track per net and
       channel, a Metal4 spine).
     - minor
     - None: it serves this core only and stays short. The reference drawn in stage 5
       (``layout/ancrel_ref.py``) keeps its own short placement and shares with the core only
       what both scripts repeated word for word (schematic reader, PCell call, boxes, vias, pins,
       guard ring: ``layout/kit.py``, the core's GDS unchanged).
     - signoff/ancrel_core.toml and signoff/ancrel_ref.toml (DRC, LVS, ref_straps_cut);
       layout_rules and ref_layout_rules (ref_ties_cut); tests/test_layout_kit.py.
