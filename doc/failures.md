# ANCREL design failures

Each failure met while designing, with its cause and its fix, a few lines each. Figures are from
schematic simulations (signoff sim at the corner named), unless a line says otherwise.

## Error amplifier and trim (ancrel_ea, ancrel_trim)

- **PMOS cascode bias stuck at VDDH.** The 2.5 uA sink meant for the cascode bias vbp2 had its drain
  on an unused net, so the load cascodes were off and the output sat at the rail. Fix: drain on vbp2.
- **PMOS load cascode in triode at typical (Vsd 0.09 V).** The triode bias device left 0.52 V across
  the mirror sources. Fix: that device widened from 2 um to 8 um; the mirror sources sit at 0.26 V
  and the cascode has 0.34 V.
- **No operating point in the block bench (singular matrix).** With the logic at 0 V both input-mux
  switches were off, so inm and the Cc-Rz nodes floated. Fix: benches hold the logic at static
  levels, and the ea got two minimum-size switches that hold the Cc-Rz nodes at the class-AB replica
  gate voltages while in cal (which also removes the stale charge at the exit from cal, R8).
- **Trim span ±62 mV with a 38-unit reference diode.** Fix: 43 units, which gives ±53 to ±55 mV
  typical (trim_sweep, typ).
- **Output quiescent current 237 uA with 1/50 class-AB replicas.** Body effect and unequal drain
  voltages break the planned ratio. Fix: replicas at 1/32, set in simulation.

## Unit-current generator and feedback DAC (ancrel_ugen, ancrel_fbdac)

- **Start-up into the Rset node too slow.** The first start-up branch pulled the PMOS diode node
  into the Rset node, self-limited to about 0.6 uA by the sense; it could not discharge the 8 pF of
  unit gates quickly, and idac was 3 % low 20 us after a 10 us ramp (ugen_start, typ). Fix: the
  start-up pulls the diode node to ground.
- **Start-up deadlock at slow with a 1 ms ramp.** An unbounded pull-down (1/20 um, gate at VDDH)
  sank about 9 uA at VDDH 0.9 V and left the follower without drain headroom, so the Rset node
  stayed below the cold sense threshold; every copy stuck near 9.5 uA (settle_err_pct 1280 %,
  ugen_start, slow, tramp 1 ms). Fix: the start-up current is a mirror of a clamp diode fed by a
  weak pull-up, bounded near 3 uA.

## Brown-out detector and level shifters (ancrel_bod, ancrel_ls)

- **Trips smeared by the ramp.** On a 100 us triangle the first cut tripped at 2.734 / 2.854 V
  (120 mV hysteresis): comparator delay with 0.5 uA branches into large mirror gates, and the lag of
  the divider's distributed capacitance. Fix: smaller mirror and second-stage devices, and a 1 ms
  triangle in the bod bench (under 1 mV of ramp error).
- **Run voided at slow in one mismatch sample.** With the comparator unbiased (ib absent) its inner
  nodes floated at -40 C and the operating point failed. Fix: a clamp NMOS gated by the Vref-present
  node gives the comparator a defined state without bias.
- **Macro operating point not found.** With the level shifter in the macro, Newton, gmin stepping
  and source stepping all failed and ngspice's transient fallback sometimes landed in a wrong state
  (trim_dc, typ, sample 1: VOUT at 0 V). Cause: the non-overlap generator was a NOR latch closed
  through two 500 kOhm RC delays; bistable while its inputs sit between the rails during gmin
  stepping, with delay nodes held only through 500 kOhm. Fix: a feed-forward generator (cal and
  calb from the request and its delayed copy, a unique DC state) and 100 kOhm / 1 pF delays (the
  same RC). The plain op then converged in 70 of 72 conditions (corners x code 0/15 x cal x trim
  0/32/63 x load), against 22 of 48 before; two slow conditions (code 0 trim 63, code 15 trim 0,
  cal 0) still stall, at the up-shifters' weak cross-coupled loads (open, listed).

## Integration

- **'unknown subckt ancrel_core' in the decks.** The core wrapper is a level above the listed cells,
  so signoff does not supply it. Fix: every deck that uses the core includes ip/ancrel_core.sp.
- **Sequencer counted about 12 % fast in co-simulation.** An adc_bridge with in_low 0.4 V and
  in_high 0.8 V passes each clock edge through the unknown state, and Verilog takes 0 -> x and
  x -> 1 as two rising edges. Fix: one threshold at VDDL/2 (in_low = in_high) in the bridge into the
  sequencer (tb/inc/seq_logic.inc); BIAS then lasts 200.0 cycles as designed.
- **The logic threshold in .control measures was not a number.** `{vddl/2}` is not expanded inside
  .control, so the PGOOD and cal_l crossing measures failed and voided the first function and
  power_up runs (both at typ, about 35 and 41 minutes). Fix: the decks measure VDDL in the run and
  use half of it.
- **Phase margin refused for the loaded loop.** tb/measure.py took a phase beyond ±45 degrees at
  the sweep's lowest frequency (10 Hz) as a sign error, but at 500 uA the dominant pole lies below
  10 Hz (-60 degrees there). Fix: the sweep starts at 0.1 Hz and the sign check accepts -135 to +45
  degrees (a sign error sits near 180); a test with a pole below the sweep was added.
- **Op convergence aids in the configuration.** The configuration's ngspice options hold
  rshunt = 1e12 (1 TOhm from every node, 3 pA at 3.3 V) and an init line `optran 1 1 1 10n 20u 0`
  (a transient fallback with a 10 ns step; the default 100 ns step failed with 'timestep too small'
  on vddh). They stay until the two slow conditions above converge by the circuit alone (listed).

## Rows missed in the first whole run (CI rehearsal of the first stage, schematic)

- **vout_error at slow, attempt 1: 25.2 mV against 25 mV** (trim_dc, slow, mismatch sample 8, code
  15 at 500 uA). In that sample the errors jump between neighbouring codes (18 mV at code 11 and
  500 uA against 4 to 5 mV at codes 10 and 12), as they do in sample 7 (13.3 mV at code 8 against
  3.6 mV around it), and both runs took about ten of their .op points from ngspice's transient
  fallback: the cause is taken to be unsettled operating points, not the circuit's accuracy, and
  the systematic part at code 15 (about 7 mV in those samples) is within the budget. Fix planned:
  the up-shifter with a stiffer high side so that every .op converges without the fallback
  (op_convergence), then trim_dc again at slow.
- **trim_dc runs voided at fast (4 of 10 samples).** A .op in the -2/+2 LSB section failed, and a
  ngspice error voids the whole run, though its main sweep had finished. Fix planned: that section
  and the temperature-drift section move to a bench of their own, so that vout_error, trim_span and
  offset_untrimmed rest on the search and the sweep alone.
- **psrr (stretch) 19.0 to 24.2 dB against 25 dB** at 1 MHz, code 8 (psrr, slow to fast): the
  output stage's supply coupling above the loop's crossover; not yet worked on.
- **power_up's post script never ran.** Its command passed `v(vout)` to bash unquoted, a syntax
  error, so startup_settle and regulation had no figure at any corner in the first whole run
  (t_pgood_us and the deck's own figures were printed). Fix: the column name is quoted. Run by
  hand on that run's files with the same command: slow t_settle_us 53.0, err_abs_mv 1.02.
- **function run voided by its last diagnostic line.** A `>` inside a `let` (reading the trim code
  from the pins) was taken by ngspice as an output redirect ('ambiguous output redirect'), an
  error that voids the run under signoff, though VOUT had been measured (0.77 mV, by hand on that
  run's files). Fix: the comparison is written `gt`.
- **function_typ read as a lost unit prefix.** Rerun at typ with the mended deck (signoff sim):
  every code within 0.77 mV, PGOOD at 59.0 us, trim code 100000; signoff took 0.77 mV against a
  25 mV limit for a figure printed in volts and refused it. Fix: the bench lists err_abs_mv under
  as_printed.

## Corners stage: operating points and run time (F1, F2)

- **Operating point at slow, trim 63, code 0 not found without the transient fallback.** With
  optran and rshunt out of the configuration, gmin stepping, source stepping and ngspice's default
  transient op all failed (NaN in every node). Debug runs in a scratch copy, not kept, replaced
  the level shifter's outputs by ideal levels one group at a time: the point converged when either
  cal/calb or cca/ccb was ideal, and also with both real but the ea's two precharge switches
  removed. Cause: the precharge switches (gates on cca and ccb) joined the Cc-Rz nodes, and so the
  output gates gp and gn, to the class-AB replica nodes kp and kn while the switch controls sat
  between the rails during the search, a loop through the replicas with no unique solution. Fix:
  the precharge switches are gated by cal and calb, so they are off whenever the mux is in
  regulation. Node sets on the shifter and core nodes did not help (the search failed and took
  166 s against 50 s).
- **Every .op needs dynamic gmin stepping, 9 s at typ and about 25 s at slow.** About 3,200 Newton
  iterations; most of the time is the sparse factorisation. With KLU (`.options klu`) the same
  point took 8.5 s against 32 s at slow, but at typ the point at trim 0 then failed in every
  method while Sparse converged, so the decks keep Sparse. Fix for run time: trim_dc and trim_hold
  read both loads of a code from one two-point DC sweep of the load current, whose second point
  starts from the first (16 searches fewer in trim_dc). A DC sweep of the temperature from -40 C to
  85 C did not converge at its second point, so the temperature holds stay separate operating
  points.
- **trim_dc split.** The ±2 LSB and temperature-hold sections are the bench trim_hold, so a failed
  point there no longer voids vout_error, trim_span and offset_untrimmed.

## Corners stage: VREF absent (F5) and the late supplies

- **F5 shows with VREF low, not at 0 V.** With VREF at 0 V the first cut kept VOUT at 1.31 V even
  with 5.2 uA copies, because the amplifier holds fb at 0 V and the DAC's sinks have no headroom.
  With VREF present but low (0.6 V) it put VOUT at VDDH, 3.30 V, with Iu at 4.7 uA (vref_absent,
  typ). A series device gated by VREF would not help there: the copies ran 5 times high for any
  VREF up to about 0.6 V, where such a gate is fully on. Fix: a second start-up sense (XSD2) on the
  copies' own bias vbn turns the start-up down once the copies carry about 0.6 Iu; VOUT then stays
  at 1.43 V (VREF 0 V) and 1.71 V (VREF 0.6 V) at typ, 1.37 and 1.96 V at slow.
- **Two start-up variants failed before that one.** XS3's source on vs: the start-up current fell
  to vs/Rset, about 0.15 uA, and ugen_start failed at slow (100 %). XSD's gate on vbn alone: the
  start-up switched off at 0.2 uA and the OTA slewed its 1.5 pF on it (1.29 % at typ, 4.2 % at
  slow). A copy sense of l = 4 um passed with 0.46 % at slow; l = 6 um keeps more margin.
- **A sequencer register that powers up set is cleared only by a reset edge in simulation.** In an
  Icarus test from a random state, PGOOD = register AND ok rose while RST_N was still low, because
  the reset is modelled on its falling edge and it started low. On silicon the low reset level
  holds the flop. Fix: PGOOD is also gated by the reset level (RST_N AND ok).
- **A second model of the same name is ignored.** ngspice keeps the first `.model` of a name, so
  the late-VDDL deck defines the random-start sequencer before it includes the logic fragment.
- **Whole-circuit runs with the extracted core are slow.** The function bench took 39 minutes at
  typ (schematic first stage: 22 minutes); the absent-VREF case 13 minutes at typ and 39 at slow
  for 40 us. About 12,000 time points in the first 12 us, most of the time in loading the 400 MOS
  models, with ngspice's time-step tolerance cut to 1 for the co-simulated logic. Fix: KLU and
  `set xtrtol=7` in the whole-circuit decks (first 12 us of function: 270 s, 210 s with KLU alone, 209 s with xtrtol = 7 alone; both together not timed apart), the absent-VREF cases
  stop at 20 us, and the two 90 us late-supply cases run at typ in CI and at slow and fast by
  `make mode-corners`. A looser reltol (1e-3) was faster still but was not taken, for accuracy.
- **Sparse pivoting.** At every operating point of the macro, ngspice's Sparse solver spent 21 of
  its 32 s in factorisation, rejecting pivots below the default pivtol of 1e-13 during gmin
  stepping. With pivtol = 1e-20 in the configuration the same point took 8.7 s with the same
  solution, at slow and at typ (where KLU had failed).

## Corners stage: crossings

- **trim_lsb missed fast and hot at 3.0 V.** make crossings gave a mean trim step of 2.137 mV at
  the crossing fast_hot_3v0 (ff, 85 C, 3.0 V, res and cap bcs; limit 2.1 mV), with 2.065 mV at
  the fast corner itself. Cause: at 85 C and low passives Iu is at its highest (1.53 uA), so each
  trim unit carries its most current, while the input pair's gm per current is at its lowest.
  Fix: the trim's reference diode has 45 units in place of 43, so a unit carries 4/45 of 4 Iu;
  the step is 2.023 mV at fast_hot_3v0 and 1.618 mV at typ, and the smallest span side 40.1 mV at
  slow_cold (trim_sweep, extracted core). The 108 units now fill the 6 × 18 array of the drawn
  core; the layout script takes the diode's unit count from the netlist.

## Gain error (ancrel_ugen, ancrel_fbdac)

- **Gain error 0.76 % at code 15 in mismatch sample 9** (gain_parts, typ, 10 samples; schematic
  generator and DAC with the extracted core). The Rfix drop at code 15 was 1.5 V × 1.0076, so 11.4
  mV of sample 9's 12.81 mV error at code 15 after the trim (trim_dc, typ, same samples) grows with
  the code, and the offset trim cannot remove it. gain_parts splits the error into four ratios,
  whose sum stays within 0.003 % of it. Their spreads (one sigma over the 10 samples, typ) were:
  idac against 4 Iu 0.21 %, the code-15 sinks against 15/4 idac 0.14 %, Rfix against an Rset unit
  0.13 %, the generator OTA's offset 0.09 %. In sample 9 all four were positive (0.16 to 0.22 %). At
  slow the two MOS ratios spread more (0.26 and 0.18 %) and sample 9 reached 0.85 %. Cause: the
  copy's single 144 um2 PMOS diode and the DAC's 160 um2 units were sized for about 0.15 % each,
  which leaves no room when four parts add. Fix: the diode and the four idac units at four times the
  area (12u × 48u), the DAC's 19 units at four times the area (8u × 80u), the OTA pair at four times
  the area (48u × 8u), and the Rset and Rfix unit at twice the area (4.24u × 305.8u; four times
  would put fb near 200 fF by the twofold step, over its 180 fF budget). After: spreads 0.10, 0.07,
  0.09 and 0.05 % at typ, gain error from -0.25 to +0.44 % at typ, -0.29 to +0.48 % at slow and
  -0.22 to +0.41 % at fast, the worst being sample 9 at every corner (gain_parts, schematic).
  vout_error over the same 10 samples went from 1.55 to 12.81 mV to 0.99 to 7.91 mV, sample 9 at
  code 15 being the worst both times (trim_dc, typ); slow and fast were not rerun with trim_dc. Side
  effects at typ: the generator's phase margin 64.6 against 73.7 degrees (60.5 at fast), fb
  capacitance 136 against 109 fF, regulation-loop phase margin unchanged within 0.6 degrees
  (ugen_ac, fbdac_dc, loop_ac).
- **Larger idac units slowed the generator's settling.** With the diode and idac units enlarged and
  the 17 bias copies left at 6u × 24u, idac was 1.18 % short 20 us after a 10 us ramp (ugen_start,
  typ, against 0.08 % before), because the diode node carried more gate capacitance for the same
  diode gm. Fix: the bias copies at 2.9u × 12u; settle_err_pct 0.03 % at typ, 0.08 % at slow. The
  shorter length had put them 3.4 % high (ugen_ac, ibea_ratio 1.034), which the width of 2.9 um in
  place of 3 um takes out (1.0006).

- **The DAC at four times the area slowed VOUT after every calibration.** In cal_timed at fast,
  VOUT at code 15 was still 12 mV high 5 us after the last trial (about 2 us time constant),
  against about 0.6 us with the 160 um2 units (attempts 2 and 3 of the timed calibration below).
  Cause: the sinks collapse while VOUT is low in calibration, and the 19 gates on the mirror node,
  4 times larger, recover through the reference diode's gm. Fix: the DAC's units back at
  4u × 40u; the other three enlarged parts stay. The DAC part's spread is again about 0.14 % at
  typ, so sample 9's gain error rises by about 0.1 % from the 0.44 % above; the whole run measures
  it (gain_parts and vout_error).

## Corners stage: timed calibration (F4)

All figures from cal_timed (signoff sim at the corner named; schematic blocks with the extracted
core), with the input pair's inp half offset so that the settled .op search balances 0.3 LSB above
code 16 or 48, at code 15. Three sequencer timings were tried; cal_timed_code (found code within
1 LSB of the settled search) is still missed at slow and stays on the pending list.

- **Attempt 1, 32 open cycles a trial: 8 LSB from balance at slow.** Above code 48, the trial of
  code 56 (7.7 LSB below balance) followed two decisions high, which had left both output gates
  near 0.1 V. The PMOS gate rose at about 0.6 V/us and VOUT crossed VDDH/2 3.4 us into the trial,
  after the decision: found 56 against 48 (VOUT error 10.6 mV). At typ and slow above code 16 it
  ended 1 LSB low.
- **Attempt 2, the loop closed for 10 cycles before each 32-cycle trial.** The precharged Miller
  capacitors pull the gates back, so slow above code 48 ended 1 LSB off and fast 0, but slow above
  code 16 ended at 21 against 16 (VOUT error 6.3 mV). A waveform of that run shows
  two causes. At every rise of cal the output is kicked to the upper rail within 0.2 us (the
  Miller switches and the mux switch onto high-impedance gates), so a trial starts high. After a
  decision low, the closed loop pulls VOUT from 0 V at about 1.9 V/us and overshoots to the upper
  rail, because the DAC's sinks, collapsed while fb sat at 0 V, draw extra current until they
  recover. The trials 3.7 and 4.7 LSB below balance then read high.
- **Attempt 3, 24 closed cycles and CLOSE cut to 60: no better.** Slow above code 16 again ended at
  21. This run used the DAC with four times the unit area (gain_parts below), and VOUT after the
  last trial took about 2 us more to settle (still 12 mV high 5 us after the calibration at fast),
  because the 19 larger gates on the DAC's mirror node recover through the reference diode's gm.
- Kept: 10 closed and 32 open cycles a trial, CLOSE 100 cycles, so PGOOD comes 6 us later than
  with the first sequencer; the DAC back at its 160 um2 units. The whole-circuit benches moved
  their later events to leave room (function codes from 72 us, power_up's second half 12 us later,
  the late-supply cases to 100 us), and cal_timed starts from the settled operating point with a
  20-cycle bias wait. Not yet tried: a trial start without the kick (the order or size of the
  switches at the gates), and a DAC that keeps its sinks in saturation while VOUT is low.

## Corners stage: whole-run rehearsal

- **function measured each code one slot early.** The codes' start moved from 70 to 72 us in the
  deck's parameters, but the measurement loop in its control section kept its own copy of the
  start (braces are not expanded there), so the first CI rehearsal of this stage gave
  function_typ 99.3 mV: every level was measured at the previous code. The same run's waveform,
  measured at the right times, gave 0.84 mV. Fix: the control section's start is 72 us too.

## Corners stage: the whole run in CI (commit f0fafd5)

CI ended SIGNOFF FAIL after 5,603 s. The figures below come from signoff sim runs of the named
bench on the present design (schematic blocks with the extracted core) unless a CI run is named.

- **regulation and possibly vout_error read as unmeasured.** power_up printed its error in mV,
  0.72 mV at typ, which signoff's unit check takes for a value with a lost prefix (it asks for
  as_printed when a figure is far below its limit); trim_dc's trimmed samples print errors near
  0.7 mV too. Fix: power_up, trim_dc and trim_hold list their mV figures as printed, as function
  already did.
- **trim_hold, typ sample 1: no operating point at -40 C, code 0, 500 uA.** Dynamic and true gmin
  stepping, source stepping and the transient op all failed (the Miller nodes singular during
  source stepping), in the CI rehearsal of 7c27b01. Fix: each end of the temperature hold is
  reached by a DC sweep of the temperature from 27 C in two steps (27, -6.5, -40 C and 27, 56,
  85 C), each point starting from the last. The whole sweep from -40 to 85 C had failed at its
  second point (the note on operating points above); the short steps from 27 C converge. The same
  sample then gave err_tdrift_mv = 2.57 mV.
- **bod, slow sample 6: time step too small.** In part 2, with VREF ramping, ngspice's step fell
  to 1.25e-19 s at 175.4 us ("trouble with node vh") as the comparator's first stage switched.
  The same point failed with trapezoidal integration, with KLU and with pivtol 1e-13, so it was no
  solver setting. The block carried wire-load estimates on four nets only. Fix: estimates on the
  six internal nets that switch (5 fF each, 10 fF on the string's top); the run then passed, and
  all 33 bod runs met their rows.
- **miller_controls_swapped not counted caught.** With cca and ccb swapped, both halves of each
  Miller switch are off in regulation and the precharge switches are off too, so the Cc-Rz nodes
  float. At slow, 3 of the 12 loop_ac operating points then failed, the row had no value, and
  signoff does not count a row with no value as failed. The product never leaves these nodes
  floating. Fix, in the planted bug only: it now inverts every control of the Miller branches
  (cca with ccb at the transmission gates, cal with calb at the precharge switches), a polarity
  slip of the same kind that holds the branches at the replica voltages in regulation. loop_ac at
  slow on a patched copy: phase margin -47.7 to -21.1 degrees (limit 50), every point measured.
- **CI time: the clock's kit buffer.** The whole-circuit runs took 31 (function) to 52 minutes
  (power_up at fast) in the rehearsal of 7c27b01. The bench's 10 MHz CLK went through 1 kohm into
  a kit buffer before the logic's bridge, and its 20 edges a microsecond, each switching that
  buffer's transistors, set the analog time step. First 15 us of power_up at typ, ngspice alone:
  156 s as it was; 149 s and 147 s with a maximum step of 25 ns and 100 ns (no gain); 47 s with
  the pulse straight into the bridge; 33 s with an XSPICE digital oscillator, which however left
  two "time reversal" errors in the co-simulation (the analog step rejected after the logic had
  taken a clock edge), so it was not kept. Fix: CLK is the bench's pulse straight into the bridge;
  in late_vddl it starts when VDDL is in range. Whole runs at typ: power_up 11 minutes, function
  6.5, late_vddl 6. The late-supply cases now run at every corner in CI, and make mode-corners is
  gone. The next whole run (commit 8d504b7, fresh clone, empty HOME) took 52 minutes, 27 of them
  filled by the 30 trim_dc runs; still over the 30-minute aim.
- **Not kept: `noopiter`.** Skipping ngspice's first plain Newton attempt saved 6 % of a trim_dc
  run (178 s against 190 s at typ sample 1).

- **cal_timed at typ above code 48: no operating point with KLU.** After the clock change, the
  timed deck's operating point failed in every method (NaN in the resistors' inner nodes); the
  same deck without `.options klu` found it with Sparse at the first gmin stepping (VOUT 2.776 V).
  KLU had failed at an operating point before (the note on operating points above). Fix: the timed
  deck runs on Sparse; the other whole-circuit decks keep KLU, whose points all converged in these
  runs.
## Corners stage: VREF 20 us late at slow

- **VOUT peaks at 2.852 V (limit 2.725 V) at slow when VREF arrives 20 us after VDDH.** First seen
  when the late-supply cases came into CI at every corner (vref_absent, signoff sim: 2.698 V at
  typ, 2.699 V at fast). A rerun of the slow case to 40 us, saving the DAC's nodes, shows VOUT
  held near 0 V while VREF is absent, then rising from 0 V at about 1.6 V/us once VREF is up
  (30.1 us), crossing 2.7 V and peaking 2.6 us later. Meanwhile fb lags (0.62 V when VOUT is at
  2.36 V, a drop of 1.74 V against 1.50 V set across Rfix) and the DAC's reference line (the
  cascode gates) rises from 1.38 to 1.50 V: the sinks, collapsed while fb sat at 0 V, draw extra
  current until they recover, and that recovery is slowest at slow. Iu stays at its bounded
  0.59 uA up to the first peak. Not mended in this stage; listed in signoff/pending with its
  figure. Attempts 2 and 3 below removed that first peak and found a second one behind it, 8 us
  after VREF arrives, which comes from the generator; neither they nor the timed calibration's
  figures support the first guess of a shared cause with the timed calibration's misses.
- **Attempt 1, 10 pF on the DAC's unit gate line (a scratch copy, not kept): 2.797 V.** A
  cap_cmim of 81.65 um square from the gate line of the 19 DAC units to VSS, to hold that line
  against the charge the recovering sinks push into it. vref_absent at slow with VREF 30 us late
  (signoff sim, schematic blocks with the extracted core): VOUT's peak fell from 2.852 to 2.797 V
  (2.788 V with VREF at 0.6 V before it arrives), still above 2.725 V; cal_timed at slow above
  code 16 was unchanged (5 LSB, 6.04 mV). So the gate line's kick is part of the overshoot, not
  all of it, and it is not what moves the timed search. Not kept: it misses the row and costs
  6,700 um2.
- **Attempt 2, a keeper on each bit's steered node (not kept): 2.814 V.** An hv NMOS of 8u × 2u per
  bit from VDDH to d0 to d3, its gate on a line of two stacked 2u × 2u diodes fed by a 1u × 50u PMOS
  with its gate on VSS, so that the line falls with the threshold from 1.89 V at slow to 1.59 V at
  fast. While VREF is absent it holds the steered nodes at 0.86 V and the unit drains at 0.51 V (0 V
  before); in regulation it moves ratio15 by 0.0006 % at most (fbdac_dc at typ, slow and fast).
  vref_absent at slow with VREF 30 us late (signoff sim, schematic blocks with the extracted core):
  2.814 V against 2.852 V. The peak 2.6 us after VREF's arrival is gone, but a second one 8 us after
  it remains, and the unmended design has it too (2.814 V at 38.2 us, behind the first). It is the
  generator's. A scratch rerun to 55 us shows the bench's copy of Iu rising from 0.59 to 0.760 uA at
  37.0 us, as the OTA brings vs up to Vref and the start-up turns off (su low at 35.5 us), then
  settling to 0.697 uA over the next 10 us: 9 % high when VOUT peaks, while the DAC's nodes sit at
  their regulated levels. The copies' gate line nd falls 18 mV below its settled level and takes
  about 10 us to return. cal_timed at slow above code 16 was unchanged (5 LSB, 6.05 mV), so the
  sinks' collapse is not what moves the timed search either. Not kept: it misses the row, fb's
  capacitance rose from 141 to 142 fF to 162 to 163 fF, and in code_step, whose VSEL pins sit at
  VDDH/2 (each pin driven by two 1 kohm sources), the keepers hold the steered nodes at 0.84 V,
  where the half-driven fb switches (gate at 1.5 V) are off, so VOUT stayed at 1.2 V (scratch copy
  at slow). A keeper on a steered node takes the bit's current whenever that bit's VSEL high level
  falls well short of VDDH.
- **Attempt 3, one keeper on fb (not kept): 2.814 V.** The same bias line and one 16u × 2u keeper
  from VDDH to fb in place of the four. It holds fb at 0.82 V at slow while VREF is absent, adds one
  source to fb (151 to 153 fF) and leaks 38 pA into fb at fast (fbdac_dc). vref_absent: 2.814 V at
  slow, equal to attempt 2 within 0.1 mV, 2.698 V at typ and 2.699 V at fast. cal_timed at slow
  above code 16 was unchanged (5 LSB, 6.05 mV). loop_ac at slow was unchanged within 0.1 degree. Not
  kept: besides the row, code_step at slow settled in 1,381 ns against 948 ns (limit 1,000 ns). The
  keeper holds fb at 0.88 V or more through the step (0.51 V before), and VOUT now approaches from
  below (2.661 V 1 us after the step, against 2.706 V before) and creeps up as the DAC's unit gate
  line, which the step pulled down by 4 mV, recovers. A DAC change alone cannot meet the row: the
  generator's Iu must first settle without its 9 % rise after a late VREF.

## Corners stage: CI time, second pass

The whole run of commit 8d504b7 took 52 minutes; its runs summed to about 390 core-minutes, 147 of
them in the 30 trim_dc runs, each 25 operating points from a cold start (about 1,900 Newton
iterations under dynamic gmin stepping, 8 to 12 s). The figures below come from ngspice on copies
of that run's trim_dc deck at typ sample 1, or from signoff sim where named.

- **Attempt 1, DC sweeps that start each point from the last (not kept).** The shared fragment's
  code and trim sources became behavioural sources decoding one swept level each. A sweep of all
  64 trim codes at cal = 0 took 12 s (10 s for its first point, 2 s for the other 63), against
  three cold points for the offset and span. But every code step failed its Newton iterations from
  the previous point and fell back to a cold start: 16 fallbacks for the 32 points of the code
  and load sweep in either nesting order, 29 with the VSEL levels ramped over eighth-code steps, so
  the run took as long as before. A side find: decoding the level with floor() flickered between
  two codes during the iterations (31.999 against 32), which lost the operating point in cal; half
  an LSB of offset in the decoder removed it. Not kept, since it saves only the span's two points.
- **Attempt 2, KLU and a gmin-stepping factor of 3 (not kept).** A cold point took 2.5 s against
  7.7 s, but in trim_dc (signoff sim, two samples at each corner) 8 of 25 points failed at typ and
  3 at slow, and KLU alone failed at typ and slow and put fast sample 2 on a wrong point (15.1 mV
  error). The same KLU failure had been seen before (the note on operating points above).
- **Attempt 3, node sets from a converged point (not kept).** With all 281 macro nodes set from a
  converged point the same point took 25 iterations (0.9 s). Any smaller set (every block but the
  core, the core alone, the generator, the shifters, the bod) or the nodes of a neighbouring code
  left the search at 1,700 to 2,900 iterations.
- **Kept: maximum time steps.** ngspice takes the maximum step from the printing step when none is
  given, so power_up, late_vddl, vref_absent and the timed calibration ran at 5 ns at most; they now
  allow 25 ns, as function did. power_up at typ: 10 minutes instead of 16 (beside other runs), the
  same figures within one clock cycle (pgood_time 65.30 against 65.20 us, regulation 0.72 mV).
  vref_absent at slow, VREF 30 us late: 2.8520 V against 2.8522 V. bod's supply ramps are 1 ms
  long, so it steps at 1 us at most instead of 100 ns: all 33 runs in 7.6 core-minutes instead of
  40, every trip within 0.1 mV of the last whole run (signoff sim build/w_bod1u).
- **Not met: the whole run stays over 30 minutes** (pending, ci_time). The whole run of commit
  99b4b6f (fresh clone, empty HOME) took 46 minutes against 52, its runs 340 core-minutes against
  390, with the same figures (SIGNOFF OPEN, both faults caught). trim_dc's cold points are as they
  were: 131 core-minutes. The next whole run (commit 927fd96, the same runs and figures) took 53
  minutes: every run took about 13 % longer, trim_dc 145 core-minutes.

## Corners stage: code_step drove its pins at half VDDH

- **code_step misses its stretch limit at slow once its pins are driven properly: 1,311 ns.** The
  bench stepped each VSEL pin through 1 kohm while the shared fragment's code-0 source still held
  it through another 1 kohm, so the pins went to VDDH/2 and the DAC's switches were half driven
  (found in a helper's run of the keeper attempts above). Fix: the bench's step drives nets of its
  own, one 1 kohm source a pin, rail to rail. code_step then gives 552 to 1,311 ns (typ 857, slow
  1,311, fast 552; signoff sim build/w_cs) against 528 to 948 ns before. At slow VOUT slews at
  about 1.7 V/us, overshoots to 2.750 V and returns with a tail (13 mV high 1.2 us after the step)
  as the DAC recovers from fb's dip. It is a stretch row, so it is listed in signoff/pending
  (code_step_stretch) and gates nothing.

## Model stage: the real-number model

- **The model's first trial read no offset.** The offset left by the trim was computed in an
  `always @*` block, which Icarus runs only on a change of its inputs. The trim starts at 100000
  and the first trial is 100000 too, so the block never ran before that trial and the offset read
  0: with any positive offset the search cleared bit 5 and ended at 31. Found by the model's own
  test (an offset of 10.3 steps must end at code 42; it ended at 31). Fix: continuous assignments
  of reals, which are evaluated at time 0. The first whole-corner runs of the model bench had
  negative offsets at every corner, where the right answer also clears bit 5, so their figures
  stand (model_agree 0.13 to 0.37 mV, signoff sim build/w_model and build/w_model2).
- **bod.sp's operating point fails at the typical process at -10 C** ("timestep too small",
  trouble with node vh), found when `make model-temperature` first ran every block of the model
  at -40, -10, 27, 55 and 85 C. It passes at the three corners' own temperatures (-40, 27 and
  85 C). Not mended: the temperature record takes the brown-out trips from the model bench's run
  at 27 C instead, since they do not bear on VOUT. The brown-out bench has not been run at -10 C
  otherwise; its trips there are unknown.

## Model stage: the whole run of commit 391ce23

- **A planted fault's build failed, so the whole run failed** (SIGNOFF FAIL, faults 3 of 4).
  signoff builds each fault's copy of the tree while the others build theirs; with the Rset
  fault's `make layout` added, three copies drew the core at once. The kit's PCell library
  writes its preprocessed bondpad code to TMPDIR (here /tmp) and deletes it after loading, so one
  build deleted the file another was about to read (FileNotFoundError on
  /tmp/bondpad_code_pre.py in the Miller fault's build). Fix: the layout rule gives KLayout a
  TMPDIR inside the tree's own build folder. Three `make layout` in three copies at once then all
  passed.
- **The Rset fault added 10 minutes to the whole run.** signoff reruns a fault's row with two
  jobs, one fault after another, and the model bench's row ran the transistor macro's sweep at
  each corner (about 5 minutes a corner). Fix: the model's own error row (model_ideal) comes from
  a bench of its own, model_own, which runs the same block runs and the model without the
  transistor sweep (1 minute at typ, signoff sim build/w_mo); model_agree stays on the model
  bench.

## Model stage: CI time, a fourth attempt at the trim searches' operating points

- **Attempt 4, not kept: each point from the last point's sources, and gmin stepping retuned.**
  A helper's study in a separate clone (ngspice alone on copies of trim_dc's deck at typ) found
  that every cold op in trim_dc first spends its 100 direct Newton iterations on a NaN at vddh,
  then creeps through about 85 gmin steps while the generator starts up, the brown-out
  comparator flips and the shifters' latches go rail to rail. `.option noopiter itl2=15`, with
  the sources set by `alter` instead of `alterparam` and `reset` (a reset re-parses the deck),
  cut the iterations at typ from 63,738 to 36,346 with the same figures. signoff sim of trim_dc
  with that deck at every corner and sample (build/w_tdc_alter) gave the same levels as the whole
  run of commit 391ce23 in 28 of 30 runs (every VOUT within 0.01 uV), but at slow samples 1 and 3
  an op failed (gmin stepping, source stepping and ngspice's own transient op all failed) and the
  runs did not finish in 30 minutes. The same option in trim_hold failed an op at slow sample 1;
  in cal_timed's settled search it gave the same six results. None of it is kept, because a run
  that stops on a failed op voids its rows. What did work in the study: node sets of all named
  nodes, predicted for each code by superposition of its bits' solutions, converged in 16
  iterations, but the deck would have to name about 190 nodes, some of them made by the
  extraction.

## Model stage: the whole run of commit 72c56dc

The whole run in a fresh clone with an empty HOME took 3,216 s (54 minutes) and ended SIGNOFF OPEN
on ancrel (spec 48 of 50; cal_timed_code and vref_late_vout, both pending after their attempts)
and SIGNOFF PASS on ancrel_core. All four planted faults were caught in 162 s: Rset of eleven
units by model_ideal (118.7 to 138.2 mV), the SAR's wrong sign by seq_bench (102 failures), the
cut ties by latchup_ties (16) and the swapped Miller controls by phase_margin (down to
-47.7 deg). The time is still over the 30-minute aim (pending, ci_time).
The next whole run (commit 2f6c0b2, documents and one label of the datasheet table's script on
top) took 2,814 s (47 minutes) with a values.csv identical to the one above, the same verdicts
and all four faults caught in 155 s.

## Stage 4: the review's lesser findings (G4, G5, G6, the stopped clock)

- **ugen_start ran its transient twice.** The first version kept the deck's `.tran` and `.meas`
  lines and added a control block that called `run` for the new measures. In batch mode ngspice
  then ran the transient a second time after the control block, and on that run every `param`
  measure failed ("insertnumber: fails"), so settle_err_pct, the locked figure, had no value.
  Fix: the analysis and every measure in the control block, with the times handed over by
  `.csparam`. The locked figures keep their definitions; at each corner they agree with the old
  deck's to within 3e-5 % (absolute), the difference between the two kinds of measure.
- **Rset's flow vector is not kept in a transient.** gain_parts reads each rhigh unit's current
  from its flow vector (`n.<unit>.nr1#flow(b_re1)`) after an operating point; saved by name in
  ugen_start's transient it does not exist ("no such function"). The r3_cmc model's operating
  value `ibody`, saved as `@n.xdut.xr1.nr1[ibody]`, is kept. It is counted from the unit's far
  end, so Rset first read -1,200 kOhm; the deck negates it.
- **seq_tb case f against the model as it was (G5).** Written first against the model that held
  the last trim without VDDL, the case failed on all 4 channels: VOUT stayed on the calibrated
  trim, 26.7 to 54.4 mV from its value on the forced trim 100000 (Icarus, commit cc7b28a's model).
  With the model forcing 100000, as the shifters do, failures = 0.
- **seq_tb case g's reset release raced a clock edge.** The first version changed RST_N and the
  clock's enable on the clock's 50 ns ticks. After the clock ran again its edges had moved by
  50 ns onto the release time, so the sequencer released one cycle early and the channels' BIAS
  check counted 211 cycles (4 failures). Fix: every change of case g lies 25 ns off the ticks.
- **The smallest trim step over a signed mean passed a reversed trim.** The first step_min_lsb
  divided the smallest step by the signed mean step; with every step reversed both are negative
  and the ratio stays positive. Fix: the ratio is taken over the mean's magnitude. This stage's
  slow and fast runs of trim_sweep used the first version; their mean is positive, so the values
  stand.

## Stage 4: CI time, the trim searches' operating points (G2)

Not kept in the end: the path below lost an operating point at typ sample 2 in the whole run of
commit 750b7ce (a fallback from the middle of a ramp: "Transient op failed, timestep too
small"), so vout_error and trim_span had no value there. trim_dc is back to its cold points.

Runs on copies of trim_dc's deck at typ (ngspice alone, schematic blocks with the extracted core),
then `signoff sim signoff/ancrel.toml trim_dc` at each corner without mismatch.

- **Where the NaN at vddh comes from.** With `set ngdebug`, every cold operating point first
  reports vddh as NaN; with vddh fed by an ideal source the NaN moves to vddl, the next node fed
  through 1 ohm, so the whole solution vector is NaN, not one device's node. The r3_cmc resistors
  warn that the voltage across their inner nodes exceeds vmax, whose default is 9.9e9 V: within a
  few iterations the Newton updates run to 1e10 V and overflow. Neither the kit's PSP 103 nor its
  r3_cmc Verilog-A code calls `$limit`, so ngspice has no junction or gate limiting for these
  devices, and a chain of high-gain stages linearised at the all-zero guess amplifies the first
  update without bound. Removing blocks narrows it to pairs of stages (in the shifters, a VDDH
  inverter into the down-shifter's low-voltage inverter), but every block alone and many pairs
  show it, so it is the missing limiting, not one device. No model or circuit was changed for it.
- **Solver settings tried, none kept.** `.options nodedamping` (5.5 s against 7.3 s for the cold
  point, the NaN stays), KLU (4.0 s, but it has failed and found a wrong point before), a shunt
  on every node (rshunt 1e6 to 1e14), classic gmin stepping (every step count fails), source
  stepping and the transient operating point (`optran`: NaN at the first step) all fail or leave
  the dynamic gmin stepping as the only route.
- **Continuation along a path.** A DC sweep whose points start from the last one's solution does
  not overflow when the steps are small: the deck's pins are driven by B-sources that are
  piecewise-linear in one path source, each state of the bench at a whole number and the pins
  ramped between states. With 64 points between states and the codes in Gray order (one VSEL bit
  at a time), the 32 code and load points need no new gmin stepping and take about 9 s, where 16
  cold points took about 100 s. A trim step flips a level shifter's latch, which no step size
  gets across (every trim step fell back to gmin stepping, which then cost more than a cold
  point), so the offset, span and search points stay cold operating points, and so do trim_hold's
  (its temperature sweeps along the path fell back at 36 points and took 4.6 minutes against
  1.8). trim_dc at typ: 68 s against 180 s, the same trim, offset, span and 32 levels to the
  10 uV that the levels file prints.
- **The path's saving shrinks with mismatch and at slow.** A fallback from the sweep is a whole
  cold operating point (ngspice restarts from the junction guess), so every code step that the
  continuation does not get across costs a cold point or more. At slow without mismatch about
  one code step in two falls back (3.2 minutes, as before; 1/128 and 1/256 steps fell back as
  often, since VOUT and the DAC's drain node jump within a few mV of VSEL there). In the whole
  run's first typ samples 0 to 8 steps fell back, 67 to 244 s a run against about 180 s.

## Stage 4: whole-circuit transients on two cores (G2)

The figures below are ngspice's CPU time on this machine beside other runs (signoff sim with
-j 2 at most, or ngspice alone on copies of signoff's decks where named), schematic blocks with
the extracted core.

- **Kept: the mode rows at their worst corner.** vref_absent and late_vddl ran every case at
  every corner in CI: 12 runs, 29 core-minutes in the whole run of commit 72c56dc. Each row now
  runs at the corner where it stands nearest its limit (vref_late_vout missed at slow, the others
  with wide margins), and `make modes` runs every corner outside CI into `doc/modes.md`. CI keeps
  6 of the 12 runs. The late cases also stop 2 us after their error's window, which now lies 1 to
  3 us after PGOOD (PGOOD comes 10 us after the loop closes) instead of at 96 to 99.9 us: 93 us
  against 100 us, every figure the same to its printed digits at every corner.
- **Not kept: a larger maximum step.** The co-simulated benches step at the clock's edges, not
  at the maximum step: the first 30 us of power_up at typ (ngspice alone) took 7,713 time points
  with 25 ns and 7,658 with 100 ns (55 s either way). Before calibration the run takes about 26
  points a clock period, during it about 44 (20,831 points for 60 us).
- **Not kept: the clock inside the logic simulation.** A wrapper that toggles the sequencer's
  clock by Verilog delays, with the bench's CLK source held at 0, cut the first 30 us of power_up
  at typ to 1,713 time points (16 s against 69 s, the same VOUT), but Icarus cannot go back when
  ngspice rejects a step: at the first cal edges (39.5 and 42.7 us) the shim reported a time
  reversal and the run stopped at 42.9 us. This is the digital oscillator's failure noted in the
  corners stage.
- **Not kept: a sine clock.** A 10 MHz sine from 0 to VDDL that crosses VDDL/2 where the pulse
  did sets no breakpoints: the first 60 us of power_up at typ (ngspice alone) took 8,833 time
  points against 20,831 (89 s against 173 s), with the same six trials, the same trim code and the
  cal edges within 21 ns. But the whole power_up run at typ (signoff sim, build/w_pu_sine) stopped
  at 85.28 us with "timestep too small" as VSEL stepped to code 15, with steps of up to 25 ns
  around the step. power_up keeps the pulse.
- **Kept as they are: power_up and function.** Their events (the code steps at 85 and 167 us, the
  dip at 95 us, the code sweep from 72 us) are left where they are, with the slack for a longer
  calibration, and each run already stops at the end of its last window, so only the time step
  could be cut, which the two notes above did not do.
- **Not kept: trim_sweep's 64 codes as operating points.** Each code's 1.5 us transient became an
  .op with the trim bits' DC values (ngspice alone on a copy of the deck at typ): 114 s against
  170 s, every op through gmin stepping, lsb_mv 1.6135 against 1.6177 and span_hi_mv 51.60 against
  51.74 (both 0.26 % lower: the transient's window is not quite settled). Not taken in this stage,
  since it moves a figure and saves about 1 core-minute a corner; the slow and fast ops were not
  tried.

## Stage 4: operating points from a stored solution (G2, kept)

Runs on copies of trim_dc's analyses at typ without mismatch (ngspice alone, schematic blocks with
the extracted core), then `tb/trim_search.py` on the same netlist as the all-cold deck.

- **A start from a solution converges when the moved nodes are left out.** With every node of
  code 0's solution given as `.nodeset`, code 15 still fell back to gmin stepping (2,594
  iterations), and so did each code from the code before it. With the 20 nodes that differ by
  more than 50 mV between codes 0 and 15 left out (the VSEL nodes and their inverses, VOUT and
  its wires, the DAC's drain nodes), codes 7 and 15 took 21 and 18 iterations; codes 1 and 7 from
  code 0 at the found trim with a 20 mV tolerance, 30 each. Leaving out the nodes near a rail
  instead failed (2,402 iterations). Each result equals the cold point's to 1e-9 V.
- **The trim and the open loop do not start warm.** Trim 32 to 0 from trim 32's solution
  converged (39 iterations) with the nodes that trim 0 moved left out, but trim 32 to 31 with the
  nodes left out that any of trims 0, 32 and 63 moved (51) fell back: leaving out every latch's
  nodes leaves too much free. A search trial from the one before, one LSB away with the loop open
  (cal = 1), fell back too (891 iterations). So the offset, span and search points and the held
  and moved trims of trim_hold stay cold.
- **Kept.** trim_dc: 11 cold points, 14 codes from code 0 with the VSEL sources changed by alter
  (no new parse: 18 s against 32 s for the 14), 112 s against 233 s at typ and 101 s at slow
  without mismatch. trim_hold: 10 cold points, its four temperature runs from the 27 C points
  (about 5 s each against a cold point each before) and code 15 with the moved trims from code
  0 at the same trim (3 s each), 86 s at typ. The model bench runs trim_dc's
  sequence through the same code. KLU would be faster still but refuses node sets (it cannot make
  the matrix entries that a node set needs). `noopiter` with `gminfactor=30` cut the cold points by
  about 15 % (six trials at slow sample 2: 42 s against 49 s); not taken, as it changes the
  solver's path for every cold point for a small gain.

## Stage 4: trim_sweep in one transient (G2, kept)

The 64 runs of 1.5 us, each with a cold operating point, took 208 s at typ (signoff sim without
mismatch). One transient that counts the trim bits up at 1.5 us a code took 34 s, but read the
largest step 0.12 mV high (2.022 against 1.904 mV) and span_hi 0.13 mV apart: an adjacent code's
start leaves a slower tail than the start from the operating point. At 3 us a code, span_hi_mv is
51.604 and lsb_mv 1.6135, the values that 64 settled operating points gave (failure note above,
"not kept: trim_sweep's 64 codes as operating points"), and the old runs' 1.5 us window read
0.26 % high. Kept at 3 us a code.

## Stage 4: the clock's edges in the co-simulated benches (G2, kept)

The first 45 us of power_up at typ (ngspice alone on a copy of the deck of commit 750b7ce,
schematic blocks with the extracted core) took 13,296 time points with the CLK source's 2 ns
edges, 11,921 with 5 ns, 11,053 with 10 ns and 10,115 with 25 ns: each edge is a breakpoint, after
which ngspice restarts with a step of a tenth of the distance to the next one, and the analog
circuit sets most of the other steps (about 44 a clock period during calibration). CLK reaches
only the bridge's threshold at VDDL/2, so its edge rate changes nothing but the time of each
clock edge (4 ns later with 10 ns edges). Kept: 10 ns edges in power_up, function, vref_absent,
late_vddl and cal_timed; 25 ns would be slower than a clock pin should see.

## Stage 4: cal_timed's settled part once for both codes (G2, kept)

cal_timed ran once for each output code, and each run repeated the settled part (two balances of
16 operating points each and a search of 6, all cold with the loop open: 4.6 minutes at slow),
which does not depend on the output code. One run now does the settled part once and then the
timed search at codes 0 and 15; the rows take the worse code, and the figures of each code are
printed beside them. A start from the last operating point does not help in the balances: with
the loop open, every bisection step from the nearer end's solution fell back to gmin stepping
(1,100 to 2,350 iterations, slow without mismatch).

## Stage 4: the brown-out's rising trip stopped at typ samples 3 to 5

In the whole run of commit 750b7ce the bod bench stopped at typ samples 3 and 5 ("timestep too
small", node vh, 1.4475 and 1.4485 ms, as VDDH rose through the rising trip), and in signoff sim
at typ sample 4. VDDH reached the macro through 1 ohm with no capacitance at vh, and the comparator's
stack and bias nodes (vpres, the NAND's stack node, the mirror's gate, the pair's tail, the
Vref-present stack node) had only their junctions. A 1 pF or 100 pF capacitor at vh let typ
sample 3 through but not typ sample 4; wire load estimates on those five nodes (2 to 5 fF), or a
0.5 us maximum step, let typ sample 4 through, its falling trip within 1 uV of the stopped run's. Kept: the rail's
100 pF of decoupling at vh in the bench and the five wire loads in the block, which is what the
drawn block will have. All 30 runs at typ, slow and fast then met the three rows (signoff sim).

## Stage 4: the whole run on two cores, third attempt (G2)

Fresh clones with an empty HOME, `.ci/run` under taskset on two cores each, on this machine.

| commit | cores | CI wall time | spec check | faults | verdict |
|---|---|---|---|---|---|
| 750b7ce (second attempt) | 2, 3 | about 125 min | 7,141 s | 293 s | SIGNOFF FAIL (lost runs) |
| 41f454a (stored solutions, trim_sweep in one transient, the bod mended) | 2, 3 | 5,112 s | 4,830 s | not kept | SIGNOFF OPEN |
| d02d1b4 (also the clock's 10 ns edges and cal_timed's settled part once) | 0, 1 | 4,897 s | 4,617 s | 245 s | SIGNOFF OPEN |

The last two ran side by side for 72 minutes on four of the eight cores. In the run of d02d1b4 the
spec check's runs add up to 154 core-minutes (about 240 in the run of 750b7ce): trim_dc 48 (30 runs,
11 cold points each, about 7 s a point at slow), power_up 21, trim_hold 16, cal_trial 14, cal_timed
8, vref_absent 7, model 6, bod 6, the rest 28. The trim rows kept the figures of the whole run of
72c56dc (vout_error 0.71 to 10.33 mV, trim_span and trim_residual to their printed digits,
trim_drift within 2 uV), and bod_fall, bod_hyst and bod_rise had a value in all 30 runs. Still over
the 75-minute aim after three recorded attempts (the path of ramped pins, the worst corners and
shorter late cases, and this one), so ci_time stays pending with its figure. What is left is mostly
cold operating points with the loop open or a trim change (the search's six trials and the offset
and span points, which no start from a stored solution got through) and the co-simulated transients,
whose step the analog circuit sets.

## Stage 4: the timed calibration's bias (review G3)

Figures from cal_trial and cal_timed (signoff sim at the corner named, no mismatch, schematic
blocks with the extracted core). cal_trial plants the pair offset halfway between the balances of
trim codes 32 and 33 (0.5 LSB from each) and counts wrong decisions from the rail that the last
trial left, at codes 0 and 15, 0 and 500 uA. The sequencer timing was 10 closed and 32 open cycles
a trial until attempt 4.

- **Before: 4 wrong decisions of 16 at typ.** Every trial of code 33 at output code 15 read high
  (both loads, started from either rail). The reader compared VOUT with VDDH/2, so at code 15 a
  trial starts 1.05 V above the threshold, and every rise of cal kicked VOUT further up.
- **Attempt 1, the Miller switches closed through the mux's gap (ancrel_ls): 2 wrong of 16 at
  typ.** cca fell with the request, so in the gap (calb low, cal not yet high) inm floated and
  both output gates were left without their Miller capacitors. cca now falls one RC delay after
  the request (from the request delayed and calb delayed), as cal rises (15 ns before it at typ,
  31 ns at slow, 7 ns at fast, ls_tb). Through the gap gp is held at the replica voltage kp by the
  closed switch and the precharge switch on calb, and gn keeps its Miller capacitor. The first
  try of this change added a second RC delay meant to open the switches a delay after cal rose;
  ls_tb showed that calb's delayed copy still set the fall, so that delay was removed (the same
  edge times within 0.1 ns). The two misses were code 33 at output code 15 again. A waveform
  shows why: in the first 0.15 us after cal rises gp still dips by 40 mV and gn rises by 20 mV,
  so VOUT rises by 0.3 to 0.45 V, and half an LSB then moves VOUT by only about 1.4 V in 2.8 us:
  from 3.0 V it ends at 1.62 V, just short of VDDH/2. Kept, with attempt 2.
- **Attempt 2, the reader on fb with a threshold near VREF (ancrel_ls, ip/ancrel.sp): the VSEL
  code no longer matters.** fb is VOUT less the DAC's drop across Rfix, so a reader of fb compares
  VOUT with its own set value at every code. The NAND's stack was resized (NMOS 2 um and 4 um,
  PMOS 1 um): its threshold is 1.10, 1.18 and 1.27 V at slow, typ and fast. Without attempt 1:
  typ 0 wrong of 8, slow 2 wrong of 8 (code 33 at output code 15, both loads). With attempt 1:
  typ 0 of 16, slow 0 of 8, fast 0 of 8. The model's comparator follows (fb against VREF, and its
  calibration level centred on the set value).
- **Attempt 3, cal_timed with attempts 1 and 2 at slow: code 15 still 4 LSB off (found 20 against
  16, err 4.8 mV); code 0 met (0 LSB, 0.37 mV).** The trial of code 20 (3.7 LSB above balance)
  followed a low decision. In the 10 closed cycles VOUT climbed only from 0 V to 1.58 V (the loop
  slews at about 1.5 V/us, and fb sat at 0.18 V with the DAC's sinks collapsed), so the trial
  opened while the first stage was still driving gp down: gp fell to 1.5 V through the soft hold,
  VOUT went to 3.0 V within 0.1 us and came back down only to 2.70 V (fb 1.22 V) by the read.
  cal_trial had not caught it, because it started each trial from the rail opposite to its
  answer only. Fix, in cal_trial: a third trial per case, of the code that settles low, from the
  low rail.
- **Attempt 4, 20 closed and 22 open cycles a trial (rtl/ancrel_seq.sv), not kept.** The trial
  kept its 42 cycles, so the calibration's length and PGOOD kept their times, and cmp was read 20
  cycles after cal rose. cal_timed at slow, code 15: found 16 against 16 (0 LSB, err 0.14 mV).
  But cal_trial at slow then missed 4 of 12: at no load, code 33 read high from either rail at
  codes 0 and 15. Half an LSB needs the 3 us that the 32 open cycles gave (0 of 8 at slow in
  attempt 2).
- **Attempt 5, 20 closed and 32 open cycles a trial (rtl/ancrel_seq.sv), not kept.** 52 cycles a
  trial: the calibration took 31.2 us instead of 25.2 us and PGOOD came 6.0 us later. cal_trial:
  0 wrong of 12 at typ, slow and fast. cal_timed at slow: code 0 met (0 LSB, 0.37 mV), code 15
  5 LSB off (found 21 against 16, err 6.0 mV). A waveform of the code-15 run shows the cause that
  is left: after a strong low decision (the trial of 24, 7.7 LSB above balance) the reclosed loop
  lifts VOUT from 0 V to the upper rail within the 20 cycles, while fb is still 1.0 V against the
  1.2 V it should show (the DAC's sinks, collapsed while fb sat at 0 V, still draw extra current).
  The trial of 20 then opens with VOUT at 3.0 V and gp at 1.9 V; through the gap gp is pulled back
  to 2.1 V, but 0.2 us after cal rises it has fallen to 1.3 V, as the first stage, saturated by the
  slew, still drives it down. VOUT stays at the rail and fb reaches only 1.49 V, so the trial reads
  high. A longer closed phase only moves the overshoot; the cause is the DAC's recovery after fb
  sat at 0 V (the same one as in "Corners stage: VREF 20 us late at slow"). cal_trial's
  trials from the low rail follow a weak decision (half an LSB) and do not meet this state.
- Kept: attempts 1 and 2 (the Miller switches closed through the gap, the reader on fb) with the
  sequencer's timing unchanged (10 closed and 32 open cycles, 42 a trial, calibration 25.2 us,
  PGOOD at the same time). The bias of the start state is gone for the VSEL code and for the rail
  that the last trial left (cal_wrong_decisions), but not for a trial that follows a strong low
  decision at code 15: cal_timed_code stays pending. Next: keep the DAC's sinks out of collapse
  while VOUT is low in calibration (for example fb clamped near VREF in calibration only, where a
  keeper cannot hurt code_step), or end each trial before VOUT reaches the low rail.
- **cal_timed's settled search at code 15 lost its operating point in two of three typ samples
  (make cal-records, first run).** The search had been moved to the output code of the timed run;
  with mismatch, .op at cal = 1 and code 15 failed in every method (gmin, source stepping and the
  transient op). Fix: the settled search stays at code 0, as before this stage; the timed run
  takes the output code.
- **Over mismatch the search still misses by up to 2 LSB (make cal-records, doc/cal_records.md).**
  cal_timed at typ and fast, three samples each, codes 0 and 15, with attempts 1 and 2 and the
  sequencer's timing unchanged: 0 to 2 LSB off, 2 LSB in 5 of 12 runs, now on the low side as
  often as the high (typ code 0: found 14 against 16 in two samples); VOUT's error after it 0.21
  to 8.03 mV. cal_timed_code stays pending.

## Stage 5: output noise (issue 13, part 3)

- **The noise analysis ran nothing.** VREF's bench source is DC only, so ngspice stopped with
  "Noise input source vref_src has no AC value". Fix: `alter vref_src ac = 1` in the deck's
  control block, which leaves the shared fragment `tb/inc/macro_dc.inc` alone.
- **`save v(vout)` left .noise without data** ("no data saved for Noise analysis"). Fix: no save
  line in the noise deck.
- **`meas` does not read a noise plot** ("measure limited to tran, dc, sp, or ac analysis"). Fix:
  1 kHz and 100 kHz are points of the grid (10 Hz start, 20 points a decade) and are read by index.
- **`print all` of the noise2 plot made every device's integral a figure** (86 names on the first
  run). Fix: the plot is written as an ASCII raw file and `tb/noise_parts.py` reads it.
- **ngspice's per-device total is wrong for the kit's Verilog-A devices.** At typ code 0, Rfix's
  own vector read 2.893e-9 V² against 1.477e-9 V² for the sum of its sources, and the devices'
  totals added up to 4.46e-9 V² against ngspice's output total of 2.600e-9 V². The sources alone
  add up to the output total to 14 digits. Fix: the script sums each device's sources and checks
  that they add up to the output total.
- **The extracted core's Rfloat resistors (1e15 ohm on floating nets) broke the naming**, as they
  sit in the listed cell and not in a kit device. Fix: a primitive element of a listed cell is
  named as such.
- **The rows missed at code 15 (reported, stretch).** At typ, code 15 gives 213.2 uV rms (10 Hz to
  1 MHz), 620.7 nV/sqrt(Hz) at 1 kHz and 316.2 at 100 kHz, and slow gives 238.9, 702.5 and 369.0
  (signoff sim of noise, schematic blocks with the extracted core). Code 0 meets all three
  (51.0 uV, 223.6 and 50.3 at typ). The cause is the unit current's noise, which the DAC
  multiplies by code x Rfix: at typ code 15 the generator gives 51 % of the output noise power
  (its master unit XP0 21 %, the four idac units 24 %, the twelve Rset units 5 %) and the DAC 46 %
  (its four reference units 27 %, the fifteen sinks about 16 %, Rfix 3 %). At code 0, Rfix's
  thermal noise gives 57 % and the ea's input stage most of the rest. Not fixed in this stage.
  Next: filter the unit current's noise at the DAC, for example a resistor in the gate line m with
  a capacitor to VSS, weighed against the DAC's recovery after calibration (a larger gate area on
  m already gave a 2 us tail) and against code_step.

## Stage 5: the generator's hand-over after a late VREF

Scratch figures come from ngspice on a copy of a bench's deck with the generator's schematic
changed: the generator alone, loaded as in ugen_start, with VREF stepping from 0 V to 1.2 V at 30 us
as in vref_absent ("alone"); copies of the ugen_ac and ugen_start decks; and a copy of the
vref_absent run deck at slow with VREF 30 us late ("bench copy", schematic blocks with the
extracted core), which also saved the generator's nodes.

- **Why the copies rise 9 % above Iu at slow.** Alone at slow, the copies wait at 0.591 uA while
  VREF is absent. Once it arrives the OTA slews ng (its tail is a copy) and vs rises at 0.32 V/us
  from 33 to 37 us. At 36.5 us the follower carries 0.96 uA while vs/Rset is 0.66 uA: about 0.3 uA
  charges Rset's capacitance to ground. The follower draws that current from nd, and the master
  unit, behind nd's large gate load, lags it, so nd falls 18 mV below its settled level. The
  copies peak at 0.760 uA at 37.0 us against 0.697 uA (9.1 %) while vs overshoots Vref by only
  0.15 %, then return with nd's time constant of about 4 us. At typ and fast the copies wait at
  0.64 and 0.46 of Iu, so nd must move farther and the extra charge is spent in the rise (0.002 %
  over). In the bench copy the unmended design peaks twice: 2.857 V at 32.68 us (the DAC's
  recovery, with the copies still at 0.593 uA) and 2.814 V at 38.16 us (this rise).
- **Attempt 1, the compensation capacitor doubled to 3 pF (not kept): 2.857 V.** A slower slew
  halves the charging current. Alone at slow the overshoot fell to 0.32 % (2.0 % at 2.5 pF), and
  in the bench copy VOUT stayed at or below 2.709 V after 35 us, but the DAC's first peak was
  unchanged (2.857 V), since the copies still waited at 0.591 uA. The phase margin rose to 75.4
  and 72.6 degrees at typ and fast; ugen_start at typ with a 10 us ramp settled to 0.24 % against
  0.03 %, because the start-up slews the larger capacitor too. Besides the missed row, the
  capacitor needs 1,000 um2 more.
- **Attempt 2, 0.4 pF of the compensation capacitor from ng to nd (not kept): 2.886 V.** The other
  1.1 pF stayed on VSS, so the area did not change. The OTA's slew current then returns to nd what
  the follower draws for Rset. Alone at slow the overshoot was 0.0004 %, the phase margin 66.7,
  64.1 and 59.8 degrees at slow, typ and fast (67.2, 64.6 and 60.5 before), and ugen_start 0.17 %
  at worst (fast, 10 us ramp). In the bench copy the second peak was gone (VOUT at most 2.699 V
  after 35 us), but the first one rose to 2.886 V. With VREF at 0 V the OTA leaves ng floating,
  and nd's rise with VDDH coupled it up through the new capacitor to 0.54, 0.65 and 0.72 V at
  slow, typ and fast. The generator then started its rise earlier (0.641 uA at the first peak),
  and at fast the follower conducted while VREF was absent (vs 0.19 V, copies 0.74 uA). A gate
  that coupling sets while VREF is absent is not acceptable, besides the missed row.
- **Attempt 3, the copies wait lower without VREF (kept): 2.697 V.** The copy sense XSD2 went from
  l = 6 um to 4.5 um. A sweep alone at slow (l = 6, 5.5, 5, 4.5 and 4 um) gave waiting currents
  of 0.591, 0.544, 0.496, 0.447 and 0.398 uA and overshoots of 9.1, 3.7, 0.0006, 0.004 and
  0.010 %. In the bench copy, l = 5 um gave 2.699 V (first peak 2.580 V), l = 4.5 um 2.697 V (first
  peak 2.438 V) and l = 4 um 2.694 V (first peak 2.293 V): the highest VOUT is now the settled
  value at the end of the window, reached from below. The DAC's first peak follows the copies'
  current when VREF arrives (about 2.9 V per uA at slow, so 2.725 V near 0.545 uA), and the
  generator's own overshoot starts between 0.50 and 0.54 uA. l = 4.5 um leaves about 18 % between
  the waiting current at slow and both thresholds, for XSD2's mismatch against XNB, and keeps the
  start-up fast. signoff sim at each corner without mismatch, against the same runs of the
  commit before (dc49b19) where the last column gives them:

  | figure | slow | typ | fast | before |
  |---|---|---|---|---|
  | vref_late_vout (V) | 2.697 | 2.696 | 2.699 | 2.857 at slow |
  | vref_late_pgood_time (us) | 56.61 | 56.72 | 59.82 | 56.41 at slow |
  | iu_without_vref (uA) | 0.447 | 0.497 | 0.551 | 0.591 at slow |
  | vout_without_vref (V) | 1.643 | 1.510 | 1.478 | |
  | ugen_startup, worse ramp (%) | 0.080 | 0.104 | 0.081 | 0.079, 0.029, 0.062 |
  | ugen_pm (deg) | 67.22 | 64.62 | 60.48 | 67.22, 64.62, 60.48 |

  The typ and fast figures before are from scratch copies of the ugen_start deck. make modes on
  commit e9a6eb5 had vref_late_vout at 2.698 and 2.699 V at typ and fast, and the whole run of
  d02d1b4 had iu_without_vref at 0.710 uA at fast and vout_without_vref at 1.948 V at slow. With VREF at 0.6 V until it
  arrives late, VOUT peaked at 2.698 V at slow (2.819 V before). The settled generator did not
  move: ugen_ac's Iu and copy ratios are unchanged at every corner, trim_dc at typ gave the same
  figures as the commit before (vout_error 0.851 mV), and iq was 291.4 uA at typ. power_up at typ
  gave PGOOD at 65.41 us and the start settled at 56.15 us, 0.2 us later than in the whole run of
  d02d1b4, with regulation, recovery_time, pgood_drop and vref_at_cal_exit unchanged.

## Stage 5: the reference drawn (ancrel_ref)

- **Contact spacing in the guard ring (Cnt.b, 12 markers).** The kit's ptap1 places its contacts
  by the bar's length, so at the reference's height the side bars' end contacts came within
  0.18 um of the bottom bar's. Fix: the side bars' Activ stops 0.5 um short of the other bars
  (the Metal1 stays whole); the core keeps its ring as it was.
- **Metal3 area (M3.d, 42 markers).** A track with one terminal next to its column was 0.3 um
  long. Fix: every track is at least 0.6 um long.
- **A layout error that built nothing.** The schematic reader stopped on the two XCW1 lines
  (one in each subcell) with SystemExit, which KLayout ends with status 0 and no GDS. Fix: the
  reader raises an error, which KLayout reports with status 1.
- **The rule script refused in the analog configuration.** signoff gives every command bench of
  an analog configuration a cell, and voids a run that does not read `$SIGNOFF_NETLIST`, so
  layout/rules.py could not judge the reference there. Fix: its bench (ref_layout_rules), rows
  and the fault ref_ties_cut are in signoff/ancrel.toml beside the core's; signoff/ancrel_ref.toml
  has an LVS fault (ref_straps_cut) instead.
- **The mismatch row ran at typ only.** A row with samples runs only at the typical corner. Fix:
  a second row on the same figure, ref_sink_corners, without samples at every corner.
- **Extracted wiring on the gate lines.** With every bias copy's cascode in a row of its own and
  full-length gate bars, the extraction had 1009 capacitors (4960 fF), with 583 fF on m and
  515 fF on nd against the 20 fF estimates. Fix: each copy beside its cascode and long single
  gates contacted at their centre only: 820 capacitors and 4522 fF, m 502 fF (to vss) and nd
  487 fF (to vddh). Most of what is left grows with gate area (about 0.16 fF/um2 on m), as on
  the core's ibtrm (977 fF), so it is Magic's reading of the long gates more than wiring. The 15
  floating nets of about 135 fF each are the rhigh bodies, which Magic extracts apart from the
  circuit; they cost no simulation time that could be measured (iq at typ: 20.1 s of ngspice with
  them, 19.9 s without the reference's capacitors, 20.0 s without its 17 dummies).
- **fb over its budget with the drawn reference (fb_node_capacitance 286 fF against 250 fF, typ).**
  fb's track ran from Rfix across the cell to its spine column, and the column the whole height
  (90 fF of wiring against the 20 fF estimate); at code 15 the steered drains d0 to d3 add theirs,
  which ran from a cascode row at the right to the switches' row (37 to 74 fF each). Fix: fb on a
  column of its own beside the resistors, pinned at the bottom, Cff and the switches' row drawn
  from the left (279 fF), the cascodes grouped by bit from the left (257 fF), and each bit's
  steering pair beside its group in the cascode row (231 to 235 fF at the three corners; fb 31 fF,
  d0 to d3 3 to 17 fF). The code lines s0 to s3 now run side by side from that row to the spine
  and couple 42 to 58 fF to each other; they are static between code changes.

## Stage 5: the benches on the drawn reference

- **Device currents in a plain deck.** The extraction renumbers devices (x0, x1, ...), so the
  decks that read a unit's current by its schematic name (ugen_start: Rset's first unit;
  gain_parts: every Rset unit, Rfix and Rb; the model's generator run: an ammeter in idac, which is
  now inside the cell) had nothing to read. Fix: ugen_start and fbdac_dc read from the cell's pins
  (idac as the code-15 sink over 15/4, Rset as twelve Rfix from out's current, Iu as VS over that
  Rset); gain_parts became a command bench, and it and the model bench find the units by their
  nets in the cells' netlist (`tb/spice_deck.py`, leaf_devices, resistor_chain, resistor_between;
  tests/test_spice_deck.py on a schematic and a flat case).
- **Units drawn either way round.** The first whole run with the drawn reference (signoff run of
  e70b637 on 8 cores) printed gain_part_rfix from -1.5e7 to 1.4e6 %: half of the extracted Rset
  units have their pins the other way round, so their flow vectors are negative. Fix: each unit's
  current is read from whichever pin the extraction lists first (runs_from); gain_error then reads
  -0.366 to 0.381 % over the 10 typ samples with its parts adding up (signoff sim of gain_parts
  at typ on 21956ba).
- **A probe under two levels of wrapper.** vref_absent's bench copy of a generator unit took its
  gates from xdut.xloop.xref.xugen.nd; signoff rewrites a schematic path into the extraction's
  name only for a cell instantiated in the deck itself, so in the whole run the gates floated and
  iu_without_vref read 4.4e-5 uA (signoff's unit check refused it). Fix: the deck names the nets
  as the extraction does (xugen_nd, xugen_vbpc) and voids the figure when nd sits less than 0.4 V
  below VDDH, so a name that is not there can't read as a low current (0.447 uA at slow, 0.551 uA
  at fast, nd 0.98 V below VDDH).
- **bod stopped at slow sample 4** ("timestep too small" at node vh, 1.6865 ms, at the rising
  trip), with the generator now biased through the whole reference cell. A 0.5 us maximum step,
  which let typ sample 4 through in stage 4, let it through: all 30 runs meet bod_fall, bod_hyst
  and bod_rise (signoff sim of bod at typ, slow and fast on 21956ba), at about twice the bench's
  run time (7 core-minutes in the whole run before the change).

## Stage 5: the extraction's capacitance on the long gate lines

The drawn reference puts 480 fF on the DAC's gate line m (to VSS) and 414 fF on the generator's
nd (to VDDH), against 20 fF estimated before: about 0.16 fF per um2 of the 19 DAC units' and the
22 PMOS units' gates, as on the core's ibtrm. In the whole run of e70b637 (8 cores) this slowed
the DAC's recovery after fb's dip: code_step 1,424 ns at typ and 1,866 ns at slow (864 and 1,324
ns with the reference as a schematic), and function_typ 6.4 mV (0.84 mV before: some levels are
not settled in their 1.5 us). Every locked row stays met. Not mended in this stage: the same
recovery is what cal_timed_code and code_step wait on.

## Stage 5: the whole run on two cores, fourth attempt (G2)

Drawing the reference adds its extraction to every bench: about a tenth more time in the
co-simulated transients (power_up at typ 386 s against 347 s with the reference as a schematic,
signoff sim side by side on this machine); the operating points gain nothing that could be
measured, since capacitors are open there. bod's 0.5 us step doubled its 33 runs (11
core-minutes). Kept: trim_hold, which ran the same settled search on the same 10 typ samples as
trim_dc, is folded into trim_dc's typical runs (`tb/trim_search.py dc --hold-at typ`): the search,
codes 0 and 15 at the found trim and their points are shared, and trim_residual and trim_drift
read trim_dc's figures at typ (3.83 to 9.38 mV and 1.29 to 6.76 mV over the 10 samples in the
run of c5ec440; the analyses are those of the former bench, but the two were not run side by side
on one netlist). Tried and not kept: cal_trial at a 25 ns maximum step (136 s
against 146 s at fast: its steps are set by the PWL edges and the slewing loop, not the limit).

| commit | cores | CI wall time | spec check | faults | core-minutes | verdict |
|---|---|---|---|---|---|---|
| d02d1b4 (stage 4, reference as schematic) | 0, 1 | 4,897 s | 4,617 s | 245 s | 154 | SIGNOFF OPEN |
| c5ec440 (reference drawn, trim_hold folded into trim_dc) | 0, 1 | 4,613 s | 4,319 s | 238 s | 144 | SIGNOFF OPEN |

In the run of c5ec440: trim_dc 52, power_up 21, cal_trial 13, bod 11, cal_timed 8, vref_absent
6, model 6 core-minutes. Still over the 75-minute aim by two minutes, so ci_time stays pending.

## Stage 6 layout: the drawn reference redrawn (review H2, H6, H8)

The reference is now drawn with its sensitive nets (idac, m, nd and the OTA's nodes) each between
two VSS tracks, the switches and inverters in rows of their own next to the resistor block, the
DAC in a 3 × 7 array with dummy rows and columns and the precision PMOS row with end dummies.
The couplings that the review listed (doc/ref_coupling.md, from make coupling):

| coupling | before (6fb9483) | after (ed27613) |
|---|---|---|
| idac–s0 | 12.5 fF | 0.21 fF |
| idac–xugen_ng | 15.4 fF | 5.1 fF |
| xdac_m–xugen_ngf | 11.0 fF | 0.9 fF |
| idac–out | 6.8 fF | 0.06 fF |
| out–xdac_m | 3.7 fF | 0.14 fF |

code_step at typ went from 1,424 ns to 893 ns (`signoff sim signoff/ancrel.toml code_step
--corner typ`, ed27613); slow and fast were not run.

- **Risers shorted to VSS.** The resistor block's heads reach the first channel on Metal2 risers
  beside the block. The first LVS shorted fb and later vs to VSS: a riser shared its x with the
  first row's tie-strip strap, and another with a dummy's gate strap, both of which come down into
  the same channel. Fix: each strip's own strap sits at the strip's right end, past the rows, and
  the risers are placed clear of every strap that comes down into the block's channel, which is
  now a channel of its own.
- **Resistor spacing.** A 0.6 um gap between the Rset units broke pSD.b, EXTB.b, EXTB.c and Sal.b
  (0.31 and 0.42 um between the units' implant and salicide blocks). The gap stays at 1.0 um.
- **fb over its capacitance budget.** With the switches at the right end of the steering row and
  the code rows above the DAC, fb_node_capacitance read 260.8 fF at typ (limit 250; 231 to 235 fF
  before). The steered drains ran across the larger bits' cascodes, and fb's column ran from the
  cell's bottom edge past the DAC array. Fix: the steering and code rows directly above the
  resistor block, the smallest bits' cascodes nearest the switches, fb's tracks 1.5 um from any
  other, and fb's column starting at the block's channel with its pin there. Result: 243.5 to
  246.2 fF over typ, slow and fast (fb_node).
- **Shield capacitance.** The VSS tracks beside the shielded nets add to their capacitance to
  the supplies: m 480.6 to 566.1 fF and nd 414 to 518 fF, a few percent of their gate
  capacitance (about 14 pF on m).
- **Area not met.** The cell is 411.7 x 329.4 um (135,584 um2), against at most 80,000 um2
  (118,645 um2 before). Every row spans from the rows' left end to the spine, so the width is set
  by the DAC array with its dummy columns (374 um) and the precision row with its end dummies
  (347 um), and the resistor block (306 x 82 um, laid along x) sits under them. The narrow rows
  (steering 94 um, OTA 172 um) and the space beside the resistor block leave about a quarter of
  the cell empty. The 13 Rset-sized units alone take 306 x 82 um, so 80,000 um2 needs rows side
  by side (the narrow rows beside the block and beside each other), which the channel router
  cannot do yet, since every track runs to the spine at the right. A scratch copy with the four
  devices still to come (a follower, four w=4u l=40u bias units and a 50 x 50 um MIM on m) placed
  them in the generic rows and over the rows, with DRC and LVS clean and the same area.

The compaction for issue 18 places rows side by side in bands that share their channels (the
steering and code rows in a band of their own), runs the spine over the rows' right ends and
brings the cell to 386.9 × 274.4 um (106,185 um²). The cell measured 141,512 um² with the
follower, XCM and the two ibc copies in the schematic. The limit of 80,000 um² is not met.

- **idac shorted to VSS by XCM.** The first LVS with the new schematic merged idac into VSS.
  XCM's top plate lands on Metal5 at idac's column, and that column ran under the capacitor, so
  the landing pad lay inside the bottom plate's Metal5. Fix: a capacitor whose top net's column
  would lie under it is moved left of that column.
- **XFM beyond the ties' reach.** XFM (w = 24 um, one finger) reached more than 20 um from its
  row's tie strip (LU.b). Fix: a device wider than 12 um is drawn in equal pieces of at most
  12 um, which LVS joins in parallel.
- **Channel heights.** Each channel below a row was given the height of the channel above it,
  so most gate channels had microns to spare and a few were short. Each channel is now as tall as
  its own tracks, with its tracks 0.3 um from the rows' pads instead of 1.0 um.
- **fb over its budget again.** With the follower and bias changes in the schematic,
  fb_node_capacitance read 265.7 fF at typ on the old floorplan, and 271.8 fF once the code rows
  shared a band. At code 15 every steered drain is on fb, and the drains' tracks ran 0.3 um from
  the sink drains' tracks, which the cascodes hold at a low impedance. Fix: the steered drains
  keep 1.5 um from other tracks as fb does (250.2 fF), and fb and the steered drains lie nearest
  the pads in each channel, so their straps are short. Result: 240.0 fF at typ and 239.4 fF at
  fast, with fb_capacitance 152.9 to 155.1 fF. Gaps of 2 um read 252.2 fF because the straps
  grew longer, and the inverters' pmos right of the switches read 252.0 fF because fb's track
  then crossed that row. Both were dropped.
- **Shields at the least spacing.** The VSS shields now lie 0.3 um from their nets (0.6 um
  before), which saves 0.6 um of channel for each shielded net. m's capacitance to the supplies
  rose to 791 fF, about 6 % of its gate capacitance, and code_step reads 843 ns at typ.
- **Area not met.** The DAC array (374 um with its dummy columns) and the resistor block (306 um,
  with its risers about 340 um) cannot lie side by side, so they are stacked. At the cell's width
  of 387 um, 80,000 um² allows a height of 207 um, and the block with its channel (93 um), the
  code band (33 um) and the DAC's five bands (66 um) already take 192 um. The OTA band (37 um),
  the bias band (24 um) and the precision band (22 um) cannot merge: the OTA row (183 um) and the
  bias row (365 um) together exceed the width, the precision row (347 um) leaves no room beside
  it, and bias copies beside the code rows would bring nd into the code lines' channels. Beside
  the resistor block there are about 30 um. Even with the bands' empty space (about 15,000 um²,
  left of the OTA and code rows and right of the block) filled, the cell would stay near
  91,000 um². Reaching 80,000 um² needs another shape for the DAC array or the resistor block,
  which changes structures that this pass was asked to keep.

The second compaction for issue 18 changes the shapes of the resistor block, the DAC array and
the precision row, and brings the cell to 307.6 × 308.0 um (94,722 um²). Each Rset unit, Rfix
and the dummies are drawn as four straight rhigh segments in series, side by side and joined on
Metal1 at alternate ends, so that both ends of a unit are at the top, where they meet the
block's channel. LVS joins the segments into one rhigh of w = 4.24 um. The DAC fills 5 × 5
slots inside a ring of dummies, and the precision units lie in two rows. The limit of
80,000 um² is still not met.

- **The kit's bent rhigh reads low in simulation.** The units were first drawn with the PCell's
  bends (three bends, four legs of 69.955 um). Magic counts each bend as 2w + 0.18 um of length
  and read l = 305.8 um, so LVS passed. The extraction that the benches simulate keeps the leg
  length and the bend count, and the kit's model counts a bend as 2w/1.85 + 0.18 um, so Rfix
  read 96.15 kOhm in fbdac_dc and ref_sink_error read +3.8 to +4.4 % (limit 0.6 %). No leg
  length satisfies both LVS's 1 % and the model, since the two counts differ by 1.3 % of l for
  each bend. Fix: straight segments joined on Metal1, as above.
- **Extra heads in series.** Each further segment adds two heads, which the kit's model counts
  as rzspec / w each, about 0.12 um of body at typ. Four straight segments of l/4 read 0.11 %
  above one piece (100.124 against 100.011 kOhm). Fix: the segments are shortened by that
  amount (76.365 um each, l = 305.46 um in LVS, inside its 1 %). Rfix reads 100.01 kOhm,
  ref_sink_corners reads -0.015 to +0.002 % and ref_sink_error -0.537 to +0.226 % over its ten
  samples (-0.303 to +0.240 % on the drawing of fb44126). Each segment draws its own mismatch
  from its own area, so a unit's spread is that of one piece. The loop-probe resistor XRG keeps
  its full length, since its correction would exceed 0.5 % of l.
- **Heads that met no neighbour.** Each unit was turned only to meet the previous one at the same
  net, so XR1 put r1 at its left end and no strap formed along the chain (34 heads went to the
  channel instead of 14). Fix: a resistor that cannot meet the previous one is turned to meet
  the next one.
- **Segment spacing.** Separate rhigh cells need 1.0 um between them (pSD.b, EXTB.b and Sal.b),
  which made the block 325 um wide and the cell 344.5 um wide (106,335 um²). Fix: neighbours of the
  Rset size are 0.4 um apart, with their pSD, nSD, EXTBlock and SalBlock joined across the gap.
  The first joins left 0.04 um notches at the heads (EXTB.b), so the joining shapes now overlap
  both neighbours by 0.3 um. The block is 287.6 um wide, and every unit-sized segment has the
  same pitch and neighbours.
- **Bias row wider than the cell.** The bias copies with their cascodes were given to the row
  filler as one block, which never wraps, so that row stayed 343 um wide against the DAC's
  291 um. Fix: each copy and its cascode form a group that is kept in one row, and rows wrap
  between groups. The rows other than the code, DAC and precision rows then go into the first
  band with room for them.
- **Bias copies beside the precision rows (tried, not kept).** Groups placed in the free space
  beside the precision rows raised those bands' channels from 2 to 3 um to 8 to 11 um, and the
  cell grew to 109,825 um².
- **Matching cost of the new shapes.** The DAC's moment error over 5 × 5 slots is 5,285 unit
  um² (4,978 over 3 × 7). Bit 3 takes the four corners and four slots next to the centre, the
  reference four slots on the edges in a pinwheel, and bit 0 the centre slot, and six slots
  inside the ring hold dummies. The precision units lie in two rows: the idac units at the four
  corners, each diagonal pair point-symmetric about the centre, and the master above a dummy at
  the centre, so the master sits half a band pitch (about 9 um) above the idac units'
  centroid. A vertical gradient now reaches the master's ratio to idac, which the single row
  did not allow. Horizontal gradients still cancel. The resistor units keep Rfix in the middle
  and a dummy at each end.
- **Couplings of the new floorplan.** xdac_m–idac rose from 1.12 to 2.91 fF and
  xdac_m–xugen_ng from 2.10 to 3.13 fF, along the longer columns over the taller DAC array.
  Rfix's two ends now rise side by side into the block's channel, so fb–out reads 2.86 fF,
  which lies across Rfix and adds to Cff. fb_node_capacitance reads 243.2 fF at typ and
  240.0 fF at fast (limit 250), with fb_capacitance 157.9 to 159.2 fF. code_step reads
  614.5 ns at typ, against 590.8 ns on the drawing of fb44126 with the same schematic.
- **Area not met.** The DAC array with its dummy ring is 291 um wide, so the cell is 308 um wide,
  and 80,000 um² allows a height of about 260 um. The block with its channels (96 um), the code
  band (28 um), the DAC's seven bands (92 um), the OTA band (35 um), the bias band (17 um) and
  the two precision bands (34 um) take 301 um. The rows other than the code, DAC and precision
  rows do not fit beside the OTA and precision rows, so the bias band cannot go. The code band
  cannot take other rows, since its channels carry the code lines, and the block leaves no room
  beside it. Reaching 80,000 um² needs DAC and bias rows that share their tie strips (mirrored
  row pairs), or a channel router that runs rows beside the block.

## Stage 6: the DAC's gate line

The probe bench (`make probe`, bench probe_m, which gates no row) follows the DAC's gate line m,
fb and the four bit drains through three events in one transient: code 0 to 15 at 2 us, a
calibration trial at code 15 (the trim 13 LSB above the target for 1 us with the loop closed, then
cal high for 3.2 us, so that VOUT goes to the low rail, then the loop recloses at the target trim)
and code 15 to 0 at 26 us. Each event has a 10 us window. m's excursion is its largest signed
deviation from its final value in the window, and its recovery is counted until it stays within
0.1 % of that value (from the step, or from the reclose in the trial). The charge is the integral
of the current that the fb-side switches draw from fb, less its final value, so a negative charge
means that the DAC drew less than it settles to.

These are the figures before any change (signoff sim of probe_m at typ on commit 05b3a60, whose
circuits are those of 6fb9483, the extracted reference and core with schematic bod and shifters).
m settles at 1.051 V, so its 0.1 % band is 1.05 mV.

| event | m excursion | m recovery | lowest fb | charge from fb | bit drains, lowest | bit drains, highest |
|---|---|---|---|---|---|---|
| code 0 to 15 | -5.44 mV | 1,636 ns | 0.509 V | +0.13 pC | 0.496 to 0.508 V | 2.160 to 2.314 V |
| calibration trial | -100.3 mV | 3,684 ns after the reclose | -0.040 V | -41.5 pC | -0.040 to -0.036 V | 1.284 to 1.302 V |
| code 15 to 0 | -2.56 mV | 1,302 ns | 1.194 V | +0.06 pC | 0.689 to 0.788 V | 2.161 to 2.337 V |

In the trial the sinks lose nearly all their current while fb stays near 0 V (15 Iu for 3.2 us
would be 48 pC), and m falls by 100 mV, which it needs 3.7 us to recover after the loop recloses.
In both code steps m moves by a few millivolts only, but it still takes 1.3 to 1.6 us to settle.

The stop of review H9 is reproduced by the new record's configuration. power_up at typ over two
mismatch samples (signoff sim of signoff/records/ancrel_power_up.toml with `--samples 2`, as
committed in 26dec2d, on the circuits of 6fb9483 with the extracted reference and core) stopped in
sample 1 with "timestep too small" at 167.279 us. That is 0.27 us after the second code 8 to 15
step (167.01 us) and before its 500 uA load (168 us). Sample 2 met every row (err_abs_mv 4.90,
t_pgood_us 65.5, t_settle_us 55.8). The cause is not found yet, and no fix is made in this stage.
Note that signoff gives a row no figure at all when one of its samples stops, so the record now
lists the stopped runs with ngspice's message.

Scratch figures below come from ngspice on copies of the reference alone (its schematic, fb and out
held by sources, codes through 1 kohm) or of a bench's run folder, and from signoff sim with a
scratch configuration that runs the reference as a schematic and the core extracted ("schematic
reference"); the last column of each line names the run.

- **The gate line driven by a follower (kept).** iref (the generator's 4 Iu) now flows into the
  reference cascodes' drains, the loop's only high-impedance node, with Cc = 1.5 pF there; a
  follower XFM (gate iref, source m) drives the 19 gates, biased by a diode XFB at m; the cascode
  gates ibc come from a 2 Iu copy through Rb (215 kohm) to m. On the reference alone at typ, with
  fb pulled to 0.3 V for 0.5 us at code 15, m recovered to 0.1 % 1.54 us after fb returned, and
  410 ns with the follower (w=8u l=1u, XFB w=8u l=5u); a code 0 to 15 step with fb held moved m
  out of its 0.1 % band for 514 ns before and not at all after. dac_copy is unchanged (the DAC's
  current at code 15 moved by 0.002 % at every corner).
- **First follower too tall for the copy (not kept).** With w=8u l=1u, iref sat at 2.147 V at
  ss, 85 C, 3.0 V, 0.08 V from the source of the generator's idac cascodes. w=24u l=0.5u
  (short and wide, a lower Vgs) puts iref at 1.97 to 1.98 V at slow and slow-hot.
- **A capacitor from ibc to m (not kept).** The fb dip kicks ibc by -0.34 V and +0.69 V through
  the 19 cascode gates. 2 pF from ibc to m cut the recovery from 410 to 380 ns but passed the kick
  to m (excursion +30 mV against +21 mV).
- **ugen_startup after the follower: the generator's nd, not m.** signoff sim of ugen_start at the
  crossing slow_hot_3v0 (10 us ramp, commit 7359cd6, both blocks extracted) read 1.39 % (1.38 %
  with the wider follower). Saved device currents show Iu in Rset settled 9 us after the ramp,
  but the master unit still 1.2 % below it at 20 us: nd carries the gates of the 24 PMOS units
  (about 10 pF with 576 um2 precision units), charged by the master's gm alone, with a time
  constant of 3.7 to 3.9 us there; the copies follow the master. On the schematic the row read
  1.12 %.
- **Attempt 1, a weaker copy sense (not kept).** XSD2 at l = 8 um keeps the start-up on until the
  copies run higher: 0.29 % at the worst crossing (schematic, all ten crossings and both ramps),
  but while VREF is absent the copies then wait at 0.77 uA at slow, and vref_late_vout read
  3.000 V at slow (signoff sim of vref_absent at slow and fast, both blocks extracted).
- **Attempt 2, a second copy sense only while VREF is absent (not kept).** XSD2 at l = 8 um plus
  an equal sense switched by a VREF-absent flag (a weak pull-up against an NMOS on VREF): the
  copies waited at 0.42 to 0.50 uA and ugen_startup read 0.29 %, but vref_late_vout still read
  3.000 V at slow. When VREF arrives the flag falls at once, before vs rises, and the start-up
  pulls nd again.
- **Attempt 3, smaller precision units (kept).** The master and the four idac units went from
  w=12u l=48u to w=10u l=40u (400 um2, W/L unchanged): nd's load falls by a third. ugen_startup
  on the schematic at all ten crossings and both ramps: 0.20 % at worst (slow_hot_3v0, 10 us
  ramp; 1.12 % before); 289 um2 gave 0.033 %, but 400 um2 keeps the mismatch at 0.081 % a unit
  (idac against the diode 0.091 %, 0.075 % before). vref_late_vout read 2.6997 V at fast and the
  other VREF-absent rows were met (schematic reference).
- **code_step at slow is the amplifier's slew.** With the follower, code_step read 886, 1,320 and
  580 ns at typ, slow and fast (commit 7359cd6, both blocks extracted). m moved by at most 2.4 mV
  during the slow step; VOUT slewed at about 1.8 V/us and overshot by 48 mV. The amplifier's tail
  is 10 Iu into 3.4 pF of Cc. Its bias at 14 Iu gave 877 ns at slow but Iq 657 uA at fast (limit
  600, not kept); 12 Iu gave 1,018 ns; 12 Iu with Cc at 2 x 1.44 pF gives 837 ns at slow, 388 ns
  at typ (code_step_down 708 ns, code_step_carry 421 ns at slow), phase margin 62.2 degrees at
  worst (67.4 before), Iq 555 uA at fast (schematic reference). The core's layout drew Cc at a
  fixed 33.7 um, so the first Cc run read the old value from the extraction; the core now takes
  Cc's size from the schematic.
- **A drawing whose extraction no bench checks.** After the merge of the redrawn reference with
  the follower, the extraction had idac shorted to VSS and XCM's top plate open (its landing pad
  inside its own bottom plate), and code_step stopped at its operating point. Benches run
  signoff's extraction without its LVS, so a wrong drawing shows only as a bench that stops or a
  figure that moves. Fix: the landing pad moved (stage 6 layout notes); every drawing change is
  followed by `signoff run signoff/ancrel_ref.toml --only drc,lvs`.
- **Noise at code 15, attempt 1: the follower's loop passes the unit noise to 1 MHz.** noise_int
  at code 15, typ, schematic reference: 213.6 uV on the circuits of 6fb9483, 292.2 uV with the
  follower. noise_parts: the master (16 %), the idac units (31 %) and the reference units (34 %).
  The diode-connected reference filtered its own and idac's noise above about 0.3 MHz (its gm
  into m's 10 pF); the follower's loop crosses near 2 MHz, so the same noise reaches VOUT up to
  the band's end. The 576 um2 units give 284.5 uV: the units' size is a small part of it.
- **Noise, attempt 2: Cff at 2 pF (not kept).** 266.5 uV at typ and 283.5 uV at slow, but
  code_step 1,035 ns at typ and 1,650 ns at slow (schematic reference).
- **Noise, attempt 3: Cc on iref at 6 pF (not kept).** The loop's crossover falls to about
  0.5 MHz: 233.6 uV at typ (267.9 uV at 3 pF), but code_step rose from 388 to 702 ns at typ and
  the capacitor needs 4,000 um2 (schematic reference). Left: a filter on m that is bypassed while
  the line must move, which needs the sequencer's BIAS and CAL in the reference cell (stage 7).
- **The follower at l = 0.5 um stopped bod's operating point (not kept).** In make crossings on
  commit 35c6a82 (both blocks extracted) bod stopped at slow_cold_3v0 and ss_passives_bcs with
  "Transient op failed, timestep too small", and so did the nominal run of bod at slow in
  signoff/ancrel.toml (its ten mismatch samples ran); ugen_start met ugen_startup at every
  crossing (0.343 % at worst, slow_hot_3v0, 10 us ramp). The same bench on the schematic reference
  found its operating point, and so did the extraction with the follower at w=24u l=0.6u, 16u 0.5u
  failing like 24u 0.5u: a numerical edge of the short device's model in a high-gain loop, not a
  second state. Fix: l = 0.6 um, which puts iref at 2.00 to 2.01 V at slow and slow-hot (0.03 V
  higher).
- **bod stops at quiet points on this stage's circuits (mended in the bench).** signoff sim of bod
  on commit 4f94f03 (both blocks extracted) stopped 2 of 10 runs at typ with "timestep too small;
  trouble with node vh" at times where no node moves (vh ramping at 0.8 V/ms, every other node
  steady to 0.1 mV in a copy that saved them), and the reference as a schematic stopped 1 of 10; a
  copy of a stopped run with more vectors saved ran through, so the stop depends on the step
  sequence, not on an event. The same bench passed every run before this stage. Not kept: 10 ohm
  in place of the 1 ohm rail source (11 of 30 runs stopped). Kept: `.options rshunt=1e12` in the
  bod deck, 1 TOhm from every node to ground (at most 3.6 pA, a millionth of the bod's 2 uA bias):
  30 of 30 runs and the three crossings that had stopped ran, bod_fall 2.744 to 2.754 V. The suspect
  is the DAC's new node iref, whose only DC paths are two cascoded current sources; this is not
  proven, and the other benches did not stop.
- **gain_parts could not read the segmented Rset.** The redrawn resistor block makes each unit of
  four series segments, which the extraction keeps as 48 rhigh devices, and gain_parts stopped
  with "Rset has 48 units, not 12" (every sample). Fix: Rset is read as twelve times Rfix's count
  of segments, found the same way from out to fb (test). The first run after it: gain_error -0.458
  to +0.233 % over three corners and ten samples each, 2 of 30 outside the stretch limit (pending).

The probe's figures after this stage (signoff sim of probe_m at typ on commit bec55ef, the
extracted reference and core with schematic bod and shifters), against those before:

| event | m excursion | m recovery | lowest fb | charge from fb | bit drains, lowest | bit drains, highest |
|---|---|---|---|---|---|---|
| code 0 to 15 | -1.16 mV (-5.44) | 17 ns (1,636) | 0.596 V (0.509) | -0.14 pC (+0.13) | 0.582 to 0.594 V | 2.159 to 2.296 V |
| calibration trial | -26.5 mV (-100.3) | 1,219 ns after the reclose (3,684) | -0.034 V (-0.040) | -46.4 pC (-41.5) | -0.034 to -0.028 V | 1.316 to 1.334 V |
| code 15 to 0 | +0.86 mV (-2.56) | 0 ns, never out of the band (1,302) | 1.164 V (1.194) | +0.06 pC (+0.06) | 0.757 to 0.925 V | 2.159 to 2.294 V |

The follower holds m within 1.2 mV through both code steps; in the trial the sinks still lose
their current while fb sits at 0 V (the charge is the same), and m falls by a quarter as far and
comes back three times sooner. Keeping the sinks out of triode in the trial needs the sequencer's
cal in the reference cell (stage 7).
- **Two planted faults no longer matched the circuit.** The whole CI run of bec55ef ended SIGNOFF
  FAIL because tests/faults/miller_controls_swapped.patch did not apply to the amplifier once Cc's
  lines changed (its context quoted the old size), and ugen_copies_halved applied only with fuzz
  and added a second master of the old 576 um2. Fix: both patches regenerated at the present
  lines (the second master now at the master's 400 um2), `git apply --check` on every patch. The
  whole CI run of 3facaf4 ran the fault check to its end: six of six planted faults caught.
