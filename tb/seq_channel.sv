// Sequencer channel and supply ramp
`timescale 1ns / 1ps

module supply_ramp #(
    parameter real START = 0.0
) (
    output real v
);

  real     from_v = START, to_v = START;
  realtime t0 = 0.0, ramp_ns = 1.0;

  task automatic go(input real target, input realtime length_ns);
    from_v  = v;
    to_v    = target;
    t0      = $realtime;
    ramp_ns = length_ns;
  endtask

  // step every 10 ns, 1 ns after the model's own steps
  initial begin
    v = START;
    #1;
    forever begin
      #10;
      if ($realtime >= t0 + ramp_ns) v = to_v;
      else v = from_v + (to_v - from_v) * ($realtime - t0) / ramp_ns;
    end
  end

endmodule

module seq_channel #(
    parameter real BAL            = 32.3,
    parameter int  VSEL           = 0,
    parameter real ILOAD          = 0.0,
    parameter int  BIAS_CYCLES    = 200,
    parameter int  RECLOSE_CYCLES = 10,
    parameter int  BIT_CYCLES     = 32,
    parameter int  CLOSE_CYCLES   = 100,
    parameter real TRIM_STEP_V    = 1.7e-3,
    parameter real BOD_FALL_V     = 2.75,
    parameter real BOD_RISE_V     = 2.82,
    parameter real VREF_OK_V      = 0.9,
    parameter real VDDL_OK_V      = 0.8,
    parameter real VDDH_MIN_V     = 3.0,
    parameter real VOUT_TOL_V     = 0.025
) (
    input  real        vddh,
    input  real        vddl,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] phase,    // the case letter, for the messages
    input  logic       quiet,    // pgood and cal must stay 0
    input  logic       no_ok,    // ok must stay 0
    output int         failures,
    output int         calibrations,
    output int         code,
    output int         first_code,
    output logic       pgood,
    output logic       ok,
    output logic       cal,
    output logic [5:0] trim,
    output real        vout,
    output real        t_release,
    output real        t_ok_fall,
    output real        t_pgood_fall,
    output real        t_pgood_rise,
    output real        t_below
);

  localparam realtime PERIOD = 100.0;  // the benches' 10 MHz clock
  // VOUT is judged once VDDH has been in its range this long: a code that dropped out below
  // 3.0 V slews back after VDDH returns, while PGOOD stays up
  localparam realtime SETTLE_NS = 5000.0;
  localparam real VOS_V = (BAL - 32.0) * TRIM_STEP_V;
  localparam real IDEAL_V = 1.2 + 0.1 * VSEL;
  localparam int RELEASE_TO_CAL = 2 + BIAS_CYCLES + RECLOSE_CYCLES;
  localparam int RELEASE_TO_PGOOD = 2 + BIAS_CYCLES + 6 * (RECLOSE_CYCLES + BIT_CYCLES) + CLOSE_CYCLES;

  real        vss = 0.0, iload = ILOAD;
  logic [3:0] vsel = 4'(VSEL);
  logic       cmp;

  ancrel_model #(
      .VOS_V(VOS_V), .TRIM_STEP_V(TRIM_STEP_V), .BOD_FALL_V(BOD_FALL_V), .BOD_RISE_V(BOD_RISE_V),
      .VREF_OK_V(VREF_OK_V), .VDDL_OK_V(VDDL_OK_V)
  ) model (
      .vddh, .vss, .vddl, .vref, .vout, .vsel, .trim_l(trim), .cal_l(cal), .cmp_l(cmp), .ok_l(ok),
      .iload
  );

  ancrel_seq #(
      .BIAS_CYCLES(BIAS_CYCLES), .RECLOSE_CYCLES(RECLOSE_CYCLES), .BIT_CYCLES(BIT_CYCLES),
      .CLOSE_CYCLES(CLOSE_CYCLES)
  ) seq (
      .clk, .rst_n, .vddh_ok(ok), .cmp, .trim, .cal, .pgood
  );

  task automatic fail(input string what);
    failures++;
    $display("FAIL case %c, balance %.1f, vsel %0d, %.3f us: %s", phase, BAL, VSEL, $realtime / 1000.0,
             what);
  endtask

  initial begin
    failures     = 0;
    calibrations = 0;
    code         = -1;
    first_code   = -1;
    t_release    = -1.0;
    t_ok_fall    = -1.0;
    t_pgood_fall = -1.0;
    t_pgood_rise = -1.0;
    t_below      = -1.0;
  end

  // edges of ok, pgood and the reset
  logic arst_n;
  assign arst_n = rst_n & ok;
  always @(negedge ok) t_ok_fall = $realtime;
  always @(negedge pgood) t_pgood_fall = $realtime;

  // count the trials of each calibration; edges from X are no trials
  int   trials;
  real  t_cal_rise, t_decision;
  logic cal_open = 1'b0;
  always @(posedge arst_n) begin
    if (arst_n === 1'b1) begin
      t_release = $realtime;
      trials    = 0;
    end
  end
  always @(posedge cal) begin
    if (cal === 1'b1) begin
      cal_open   = 1'b1;
      t_cal_rise = $realtime;
      if (trials == 0 && t_release >= 0.0
          && (t_cal_rise - t_release <= (RELEASE_TO_CAL - 1) * PERIOD
              || t_cal_rise - t_release > RELEASE_TO_CAL * PERIOD + 1.0))
        fail($sformatf("first trial %.2f us after the reset release, not %0d cycles (BIAS)",
                       (t_cal_rise - t_release) / 1000.0, RELEASE_TO_CAL));
    end
  end
  // a reset that ends a trial is no decision
  always @(negedge cal) begin
    if (cal_open && arst_n !== 1'b1) cal_open = 1'b0;
    if (cal_open) begin
      cal_open   = 1'b0;
      t_decision = $realtime;
      trials++;
      if (trials > 6) fail($sformatf("trial %0d: more than 6 in one calibration", trials));
      if (t_decision - t_cal_rise < BIT_CYCLES * PERIOD - 1.0
          || t_decision - t_cal_rise > BIT_CYCLES * PERIOD + 1.0)
        fail($sformatf("trial %0d open for %.0f ns, not %0d cycles", trials,
                       t_decision - t_cal_rise, BIT_CYCLES));
    end
  end

  // judge each calibration when PGOOD rises
  always @(posedge pgood) if (pgood === 1'b1) begin
    t_pgood_rise = $realtime;
    code         = int'(trim);
    calibrations++;
    if (trials != 6) fail($sformatf("PGOOD rose after %0d trials, not 6", trials));
    if (t_pgood_rise - t_decision < CLOSE_CYCLES * PERIOD - 1.0
        || t_pgood_rise - t_decision > CLOSE_CYCLES * PERIOD + 1.0)
      fail($sformatf("PGOOD rose %.2f us after the last trial, not %0d cycles (CLOSE)",
                     (t_pgood_rise - t_decision) / 1000.0, CLOSE_CYCLES));
    if (t_pgood_rise - t_release <= (RELEASE_TO_PGOOD - 1) * PERIOD
        || t_pgood_rise - t_release > RELEASE_TO_PGOOD * PERIOD + 1.0)
      fail($sformatf("PGOOD rose %.2f us after the reset release, not %0d cycles",
                     (t_pgood_rise - t_release) / 1000.0, RELEASE_TO_PGOOD));
    if ($isunknown(trim) || real'(code) < BAL - 1.0 || real'(code) > BAL + 1.0)
      fail($sformatf("found code %0d, more than 1 LSB from the balance %.1f", code, BAL));
    if (calibrations == 1) first_code = code;
    else if (code != first_code)
      fail($sformatf("calibration %0d found code %0d, the first found %0d", calibrations, code,
                     first_code));
    $display("seq_channel: case %c, balance %.1f, vsel %0d: calibration %0d, code %0d, PGOOD at %.2f us (%.2f us after release)",
             phase, BAL, VSEL, calibrations, code, t_pgood_rise / 1000.0,
             (t_pgood_rise - t_release) / 1000.0);
  end

  // sample 5 ns off the model's steps; each kind of fault is reported once a PGOOD interval
  logic [5:0] trim_held;
  logic       vddh_was_high = 1'b0;
  real        t_in_range = -1.0;
  logic [6:0] told;
  always @(posedge pgood or posedge arst_n) told[4:0] = '0;
  always @(negedge quiet) told[5] = 1'b0;
  always @(negedge no_ok) told[6] = 1'b0;
  initial begin
    told = '0;
    #5;
    forever begin
      if (vddh < VDDH_MIN_V) t_in_range = -1.0;
      else if (t_in_range < 0.0) t_in_range = $realtime;
      if (vddh >= BOD_FALL_V) vddh_was_high = 1'b1;
      else if (vddh_was_high) begin
        vddh_was_high = 1'b0;
        t_below       = $realtime;
      end
      if (pgood === 1'b1) begin
        if (seq.state != seq.S_RUN && !told[0]) begin
          told[0] = 1'b1;
          fail($sformatf("PGOOD high in mode %s", seq.state.name()));
        end
        if (ok !== 1'b1 && !told[1]) begin
          told[1] = 1'b1;
          fail("PGOOD high with ok low");
        end
        if (cal !== 1'b0 && !told[2]) begin
          told[2] = 1'b1;
          fail("PGOOD high during a trial");
        end
        if (t_in_range >= 0.0 && $realtime - t_in_range >= SETTLE_NS
            && (vout > IDEAL_V + VOUT_TOL_V || vout < IDEAL_V - VOUT_TOL_V) && !told[3]) begin
          told[3] = 1'b1;
          fail($sformatf("VOUT %.4f V with PGOOD up, %.1f mV from %.1f V", vout,
                         (vout - IDEAL_V) * 1000.0, IDEAL_V));
        end
        if (trim !== trim_held && !told[4]) begin
          told[4] = 1'b1;
          fail($sformatf("trim moved from %0d to %0d with PGOOD up", trim_held, trim));
        end
      end
      trim_held = trim;
      if (quiet && (pgood === 1'b1 || cal === 1'b1 || model.cal === 1'b1) && !told[5]) begin
        told[5] = 1'b1;
        fail($sformatf("pgood %b, cal %b, cal at the macro %b before they may rise", pgood, cal,
                       model.cal));
      end
      if (no_ok && ok !== 1'b0 && !told[6]) begin
        told[6] = 1'b1;
        fail($sformatf("ok %b while it must stay 0", ok));
      end
      #10;
    end
  end

endmodule
