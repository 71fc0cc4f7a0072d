// Sequencer bench around the model
`timescale 1ns / 1ps

module seq_tb;

  localparam int NA = 22;  // calibration, brown-out and recovery
  localparam int ND = 3;   // VDDL late
  localparam int NE = 4;   // VREF absent, then late
  localparam int NF = 4;   // VDDL lost after calibration
  localparam int NG = 2;   // clock stopped in a trial
  localparam real BOD_FALL_V = 2.75;
  localparam real BOD_RISE_V = 2.82;
  localparam real TRIM_STEP_V = 1.7e-3;
  localparam realtime RAMP_NS = 10000.0;

  // balances 0.3 LSB beside codes across the whole range
  function automatic real balance_a(int i);
    case (i)
      0: return 0.3;
      1: return 0.7;
      2: return 3.3;
      3: return 7.7;
      4: return 11.3;
      5: return 15.7;
      6: return 16.3;
      7: return 20.7;
      8: return 24.3;
      9: return 27.7;
      10: return 31.3;
      11: return 32.7;
      12: return 36.3;
      13: return 39.7;
      14: return 44.3;
      15: return 47.7;
      16: return 48.3;
      17: return 52.7;
      18: return 56.3;
      19: return 59.7;
      20: return 62.7;
      default: return 63.3;
    endcase
  endfunction

  function automatic real balance_d(int i);
    case (i)
      0: return 16.3;
      1: return 48.3;
      default: return 62.7;
    endcase
  endfunction

  function automatic real balance_e(int i);
    case (i)
      0: return 16.3;
      1: return 48.3;
      2: return 0.7;
      default: return 31.7;
    endcase
  endfunction

  function automatic real balance_f(int i);
    case (i)
      0: return 16.3;
      1: return 48.3;
      2: return 0.7;
      default: return 62.7;
    endcase
  endfunction

  function automatic real balance_g(int i);
    return i == 0 ? 16.3 : 48.3;
  endfunction

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  // clocks: group a's stops for case b, group g's for case g
  logic clk_a = 1'b0, clk_de = 1'b0, clk_g = 1'b0, clock_on_a = 1'b1, clock_on_g = 1'b1;
  real  t_edge_a = -1.0;
  always #50 clk_de = ~clk_de;
  always #50 clk_a = clock_on_a ? ~clk_a : 1'b0;
  always #50 clk_g = clock_on_g ? ~clk_g : 1'b0;
  always @(posedge clk_a) t_edge_a = $realtime;

  // supplies of each group
  real vddh_a, vddl_a, vref_a, vddh_d, vddl_d, vref_d, vddh_e, vddl_e, vref_e[2];
  real vddh_f, vddl_f, vref_f, vddh_g, vddl_g, vref_g;
  supply_ramp src_vddh_a (.v(vddh_a));
  supply_ramp src_vddl_a (.v(vddl_a));
  supply_ramp src_vref_a (.v(vref_a));
  supply_ramp src_vddh_d (.v(vddh_d));
  supply_ramp src_vddl_d (.v(vddl_d));
  supply_ramp src_vref_d (.v(vref_d));
  supply_ramp src_vddh_e (.v(vddh_e));
  supply_ramp src_vddl_e (.v(vddl_e));
  supply_ramp src_vref_e0 (.v(vref_e[0]));
  supply_ramp src_vref_e6 (.v(vref_e[1]));
  supply_ramp src_vddh_f (.v(vddh_f));
  supply_ramp src_vddl_f (.v(vddl_f));
  supply_ramp src_vref_f (.v(vref_f));
  supply_ramp src_vddh_g (.v(vddh_g));
  supply_ramp src_vddl_g (.v(vddl_g));
  supply_ramp src_vref_g (.v(vref_g));

  logic rst_n_a = 1'b0, rst_n_d = 1'b0, rst_n_e = 1'b0, rst_n_f = 1'b0, rst_n_g = 1'b0;
  logic [7:0] phase_a = "a";
  logic quiet_a = 1'b0, quiet_d = 1'b1, quiet_e = 1'b1, no_ok_d = 1'b1, no_ok_e = 1'b1;
  logic quiet_f = 1'b1, no_ok_f = 1'b0, quiet_g = 1'b1;

  // what each channel reports
  int fails_a[NA], cals_a[NA], code_a[NA], first_a[NA];
  int fails_d[ND], cals_d[ND], code_d[ND], first_d[ND];
  int fails_e[NE], cals_e[NE], code_e[NE], first_e[NE];
  int fails_f[NF], cals_f[NF], code_f[NF], first_f[NF];
  int fails_g[NG], cals_g[NG], code_g[NG], first_g[NG];
  logic pgood_a[NA], ok_a[NA], cal_a[NA], pgood_d[ND], ok_d[ND], cal_d[ND];
  logic pgood_e[NE], ok_e[NE], cal_e[NE], pgood_f[NF], ok_f[NF], cal_f[NF];
  logic pgood_g[NG], ok_g[NG], cal_g[NG], macro_cal_g[NG];
  logic [5:0] trim_a[NA], trim_d[ND], trim_e[NE], trim_f[NF], trim_g[NG];
  real vout_a[NA], vout_d[ND], vout_e[NE], vout_f[NF], vout_g[NG];
  real rel_a[NA], okf_a[NA], pgf_a[NA], pgr_a[NA], below_a[NA];
  real rel_d[ND], okf_d[ND], pgf_d[ND], pgr_d[ND], below_d[ND];
  real rel_e[NE], okf_e[NE], pgf_e[NE], pgr_e[NE], below_e[NE];
  real rel_f[NF], okf_f[NF], pgf_f[NF], pgr_f[NF], below_f[NF];
  real rel_g[NG], okf_g[NG], pgf_g[NG], pgr_g[NG], below_g[NG];

  for (genvar i = 0; i < NA; i++) begin : g_a
    seq_channel #(
        .BAL(balance_a(i)), .VSEL(i % 16), .ILOAD(i % 2 == 1 ? 500.0e-6 : 0.0),
        .TRIM_STEP_V(TRIM_STEP_V), .BOD_FALL_V(BOD_FALL_V),
        .BOD_RISE_V(BOD_RISE_V)
    ) ch (
        .vddh(vddh_a), .vddl(vddl_a), .vref(vref_a), .clk(clk_a), .rst_n(rst_n_a),
        .phase(phase_a), .quiet(quiet_a), .no_ok(1'b0), .failures(fails_a[i]),
        .calibrations(cals_a[i]), .code(code_a[i]), .first_code(first_a[i]), .pgood(pgood_a[i]),
        .ok(ok_a[i]), .cal(cal_a[i]), .trim(trim_a[i]), .vout(vout_a[i]), .t_release(rel_a[i]),
        .t_ok_fall(okf_a[i]), .t_pgood_fall(pgf_a[i]), .t_pgood_rise(pgr_a[i]),
        .t_below(below_a[i])
    );
  end

  for (genvar i = 0; i < ND; i++) begin : g_d
    seq_channel #(
        .BAL(balance_d(i)), .VSEL(8 + 3 * i), .TRIM_STEP_V(TRIM_STEP_V), .BOD_FALL_V(BOD_FALL_V),
        .BOD_RISE_V(BOD_RISE_V)
    ) ch (
        .vddh(vddh_d), .vddl(vddl_d), .vref(vref_d), .clk(clk_de), .rst_n(rst_n_d),
        .phase(8'("d")), .quiet(quiet_d), .no_ok(no_ok_d), .failures(fails_d[i]),
        .calibrations(cals_d[i]), .code(code_d[i]), .first_code(first_d[i]), .pgood(pgood_d[i]),
        .ok(ok_d[i]), .cal(cal_d[i]), .trim(trim_d[i]), .vout(vout_d[i]), .t_release(rel_d[i]),
        .t_ok_fall(okf_d[i]), .t_pgood_fall(pgf_d[i]), .t_pgood_rise(pgr_d[i]),
        .t_below(below_d[i])
    );
  end

  // VREF held at 0 V on the first two, at 0.6 V on the others
  for (genvar i = 0; i < NE; i++) begin : g_e
    seq_channel #(
        .BAL(balance_e(i)), .VSEL(15 - 5 * i), .ILOAD(500.0e-6), .TRIM_STEP_V(TRIM_STEP_V),
        .BOD_FALL_V(BOD_FALL_V), .BOD_RISE_V(BOD_RISE_V)
    ) ch (
        .vddh(vddh_e), .vddl(vddl_e), .vref(vref_e[i / 2]), .clk(clk_de),
        .rst_n(rst_n_e), .phase(8'("e")), .quiet(quiet_e), .no_ok(no_ok_e),
        .failures(fails_e[i]), .calibrations(cals_e[i]), .code(code_e[i]),
        .first_code(first_e[i]), .pgood(pgood_e[i]), .ok(ok_e[i]), .cal(cal_e[i]),
        .trim(trim_e[i]), .vout(vout_e[i]), .t_release(rel_e[i]), .t_ok_fall(okf_e[i]),
        .t_pgood_fall(pgf_e[i]), .t_pgood_rise(pgr_e[i]), .t_below(below_e[i])
    );
  end

  // half of them at 500 uA
  for (genvar i = 0; i < NF; i++) begin : g_f
    seq_channel #(
        .BAL(balance_f(i)), .VSEL(3 + 4 * i), .ILOAD(i % 2 == 1 ? 500.0e-6 : 0.0),
        .TRIM_STEP_V(TRIM_STEP_V), .BOD_FALL_V(BOD_FALL_V), .BOD_RISE_V(BOD_RISE_V)
    ) ch (
        .vddh(vddh_f), .vddl(vddl_f), .vref(vref_f), .clk(clk_de), .rst_n(rst_n_f),
        .phase(8'("f")), .quiet(quiet_f), .no_ok(no_ok_f), .failures(fails_f[i]),
        .calibrations(cals_f[i]), .code(code_f[i]), .first_code(first_f[i]), .pgood(pgood_f[i]),
        .ok(ok_f[i]), .cal(cal_f[i]), .trim(trim_f[i]), .vout(vout_f[i]), .t_release(rel_f[i]),
        .t_ok_fall(okf_f[i]), .t_pgood_fall(pgf_f[i]), .t_pgood_rise(pgr_f[i]),
        .t_below(below_f[i])
    );
  end

  // trial and release times are not judged in ns: the clock stops
  for (genvar i = 0; i < NG; i++) begin : g_g
    seq_channel #(
        .BAL(balance_g(i)), .VSEL(5 + 5 * i), .ILOAD(500.0e-6), .TRIM_STEP_V(TRIM_STEP_V),
        .BOD_FALL_V(BOD_FALL_V), .BOD_RISE_V(BOD_RISE_V), .CLOCK_STOPS(1'b1)
    ) ch (
        .vddh(vddh_g), .vddl(vddl_g), .vref(vref_g), .clk(clk_g), .rst_n(rst_n_g),
        .phase(8'("g")), .quiet(quiet_g), .no_ok(1'b0), .failures(fails_g[i]),
        .calibrations(cals_g[i]), .code(code_g[i]), .first_code(first_g[i]), .pgood(pgood_g[i]),
        .ok(ok_g[i]), .cal(cal_g[i]), .trim(trim_g[i]), .vout(vout_g[i]), .t_release(rel_g[i]),
        .t_ok_fall(okf_g[i]), .t_pgood_fall(pgf_g[i]), .t_pgood_rise(pgr_g[i]),
        .t_below(below_g[i])
    );
    assign macro_cal_g[i] = ch.model.cal;
  end

  // every channel of a group calibrated this many times, PGOOD up
  task automatic expect_calibrations(input byte group, input int want);
    case (group)
      "a":
      for (int i = 0; i < NA; i++)
        if (cals_a[i] != want || pgood_a[i] !== 1'b1)
          fail($sformatf("case a, balance %.1f: %0d calibrations and PGOOD %b, want %0d and 1",
                         balance_a(i), cals_a[i], pgood_a[i], want));
      "d":
      for (int i = 0; i < ND; i++)
        if (cals_d[i] != want || pgood_d[i] !== 1'b1)
          fail($sformatf("case d, balance %.1f: %0d calibrations and PGOOD %b, want %0d and 1",
                         balance_d(i), cals_d[i], pgood_d[i], want));
      "e":
      for (int i = 0; i < NE; i++)
        if (cals_e[i] != want || pgood_e[i] !== 1'b1)
          fail($sformatf("case e, balance %.1f: %0d calibrations and PGOOD %b, want %0d and 1",
                         balance_e(i), cals_e[i], pgood_e[i], want));
      "g":
      for (int i = 0; i < NG; i++)
        if (cals_g[i] != want || pgood_g[i] !== 1'b1)
          fail($sformatf("case g, balance %.1f: %0d calibrations and PGOOD %b, want %0d and 1",
                         balance_g(i), cals_g[i], pgood_g[i], want));
      default:
      for (int i = 0; i < NF; i++)
        if (cals_f[i] != want || pgood_f[i] !== 1'b1)
          fail($sformatf("case f, balance %.1f: %0d calibrations and PGOOD %b, want %0d and 1",
                         balance_f(i), cals_f[i], pgood_f[i], want));
    endcase
  endtask

  // cases a, b and c
  task automatic run_a();
    real t_stop;

    $display("seq_tb: case a: %0d offsets, supplies up in 10 us, RST_N released at 12 us", NA);
    src_vddh_a.go(3.3, RAMP_NS);
    src_vddl_a.go(1.2, RAMP_NS);
    src_vref_a.go(1.2, RAMP_NS);
    quiet_a = 1'b1;
    #12000;
    quiet_a = 1'b0;
    rst_n_a = 1'b1;
    #68000;
    expect_calibrations("a", 1);

    $display("seq_tb: case b: clock stopped at 85 us, VDDH 3.3 to 2.5 V in 10 us from 90 us");
    phase_a = "b";
    #5000;
    clock_on_a = 1'b0;
    t_stop = $realtime;
    #5000;
    src_vddh_a.go(2.5, RAMP_NS);
    #15000;
    for (int i = 0; i < NA; i++) begin
      if (okf_a[i] < t_stop || below_a[i] < t_stop || okf_a[i] < below_a[i] - 10.0
          || okf_a[i] > below_a[i] + 20.0)
        fail($sformatf("case b, balance %.1f: ok fell at %.3f us, VDDH below %.2f V at %.3f us",
                       balance_a(i), okf_a[i] / 1000.0, BOD_FALL_V, below_a[i] / 1000.0));
      if (pgf_a[i] < t_stop || pgf_a[i] != okf_a[i])
        fail($sformatf("case b, balance %.1f: PGOOD fell at %.3f us, ok at %.3f us",
                       balance_a(i), pgf_a[i] / 1000.0, okf_a[i] / 1000.0));
      if (pgood_a[i] !== 1'b0 || cal_a[i] !== 1'b0 || trim_a[i] !== 6'b100000)
        fail($sformatf("case b, balance %.1f: in the dip PGOOD %b, cal %b, trim %b, want 0, 0, 100000",
                       balance_a(i), pgood_a[i], cal_a[i], trim_a[i]));
    end
    if (t_edge_a > t_stop)
      fail($sformatf("case b: a clock edge at %.3f us with the clock stopped", t_edge_a / 1000.0));
    $display("seq_tb: case b: ok fell at %.3f us, PGOOD at %.3f us (balance %.1f), last clock edge %.3f us",
             okf_a[0] / 1000.0, pgf_a[0] / 1000.0, balance_a(0), t_edge_a / 1000.0);

    $display("seq_tb: case c: clock again at 113 us, VDDH back to 3.3 V in 10 us from 115 us");
    phase_a = "c";
    #3000;
    clock_on_a = 1'b1;
    #2000;
    src_vddh_a.go(3.3, RAMP_NS);
    #75000;
    expect_calibrations("a", 2);
  endtask

  // case d
  task automatic run_d();
    real untrimmed;

    $display("seq_tb: case d: VDDH and VREF up in 10 us, VDDL from 30 to 40 us, RST_N at 42 us");
    src_vddh_d.go(3.3, RAMP_NS);
    src_vref_d.go(1.2, RAMP_NS);
    #28000;
    for (int i = 0; i < ND; i++) begin
      untrimmed = 1.2 + 0.1 * (8 + 3 * i) + (balance_d(i) - 32.0) * TRIM_STEP_V;
      if (vout_d[i] > untrimmed + 0.005 || vout_d[i] < untrimmed - 0.005)
        fail($sformatf("case d, balance %.1f: VOUT %.4f V before VDDL, not %.4f V on trim 100000",
                       balance_d(i), vout_d[i], untrimmed));
    end
    #2000;
    no_ok_d = 1'b0;
    src_vddl_d.go(1.2, RAMP_NS);
    #12000;
    quiet_d = 1'b0;
    rst_n_d = 1'b1;
    #68000;
    expect_calibrations("d", 1);
  endtask

  // case e
  task automatic run_e();
    $display("seq_tb: case e: VDDH and VDDL up in 10 us, VREF at 0 V and 0.6 V until 110 us, then 1.2 V in 10 us");
    src_vddh_e.go(3.3, RAMP_NS);
    src_vddl_e.go(1.2, RAMP_NS);
    src_vref_e6.go(0.6, RAMP_NS);
    #12000;
    rst_n_e = 1'b1;
    #98000;
    quiet_e = 1'b0;
    no_ok_e = 1'b0;
    src_vref_e0.go(1.2, RAMP_NS);
    src_vref_e6.go(1.2, RAMP_NS);
    #80000;
    expect_calibrations("e", 1);
  endtask

  // case f
  task automatic run_f();
    real t_loss, untrimmed;

    $display("seq_tb: case f: supplies up in 10 us, RST_N at 12 us; VDDL lost from 85 to 87 us, RST_N low at 88 us; VDDL back from 105 to 115 us, RST_N at 117 us");
    src_vddh_f.go(3.3, RAMP_NS);
    src_vddl_f.go(1.2, RAMP_NS);
    src_vref_f.go(1.2, RAMP_NS);
    #12000;
    quiet_f = 1'b0;
    rst_n_f = 1'b1;
    #68000;
    expect_calibrations("f", 1);

    // lose VDDL; RST_N follows it down once it is gone
    #5000;
    t_loss = $realtime;
    src_vddl_f.go(0.0, 2000.0);
    #3000;
    rst_n_f = 1'b0;
    quiet_f = 1'b1;
    no_ok_f = 1'b1;

    // VOUT on the forced trim 100000, PGOOD low
    #12000;
    for (int i = 0; i < NF; i++) begin
      untrimmed = 1.2 + 0.1 * (3 + 4 * i) + (balance_f(i) - 32.0) * TRIM_STEP_V;
      if (vout_f[i] > untrimmed + 0.005 || vout_f[i] < untrimmed - 0.005)
        fail($sformatf("case f, balance %.1f: VOUT %.4f V without VDDL, not %.4f V on trim 100000",
                       balance_f(i), vout_f[i], untrimmed));
      if (pgood_f[i] !== 1'b0 || pgf_f[i] < t_loss)
        fail($sformatf("case f, balance %.1f: PGOOD %b without VDDL, last fell at %.3f us",
                       balance_f(i), pgood_f[i], pgf_f[i] / 1000.0));
    end
    $display("seq_tb: case f: without VDDL VOUT %.4f V (balance %.1f, vsel 3), PGOOD fell at %.3f us",
             vout_f[0], balance_f(0), pgf_f[0] / 1000.0);

    // VDDL back with RST_N low until it is in range, then a new calibration
    #5000;
    no_ok_f = 1'b0;
    src_vddl_f.go(1.2, RAMP_NS);
    #12000;
    quiet_f = 1'b0;
    rst_n_f = 1'b1;
    #78000;
    expect_calibrations("f", 2);
  endtask

  // group g with the clock stopped in an open trial: VOUT at its rail, cal high, PGOOD low
  task automatic expect_stuck(input string when);
    for (int i = 0; i < NG; i++)
      if (macro_cal_g[i] !== 1'b1 || pgood_g[i] !== 1'b0
          || (vout_g[i] > 0.05 && vout_g[i] < vddh_g - 0.35))
        fail($sformatf("case g, balance %.1f, %s: cal at the macro %b, PGOOD %b, VOUT %.4f V, want 1, 0 and a rail",
                       balance_g(i), when, macro_cal_g[i], pgood_g[i], vout_g[i]));
  endtask

  // case g
  task automatic run_g();
    real untrimmed;

    $display("seq_tb: case g: supplies up in 10 us, RST_N at 12 us; clock stopped from 35 to 85 us, in the first trial");
    // every change of this case 25 ns off the clock's ticks, so none races an edge
    #25;
    src_vddh_g.go(3.3, RAMP_NS);
    src_vddl_g.go(1.2, RAMP_NS);
    src_vref_g.go(1.2, RAMP_NS);
    #12000;
    quiet_g = 1'b0;
    rst_n_g = 1'b1;
    #23000;
    clock_on_g = 1'b0;
    #5000;
    expect_stuck("5 us into the stop");
    #44000;
    expect_stuck("49 us into the stop");
    $display("seq_tb: case g: 49 us into the stop VOUT %.4f V (balance %.1f) and %.4f V (balance %.1f), PGOOD %b %b",
             vout_g[0], balance_g(0), vout_g[1], balance_g(1), pgood_g[0], pgood_g[1]);
    #1000;
    clock_on_g = 1'b1;
    #40000;
    expect_calibrations("g", 1);

    $display("seq_tb: case g: RST_N pulsed at 126 us; clock stopped from 150 us, RST_N low at 165 us, clock again at 180 us, RST_N at 181 us");
    #1000;
    rst_n_g = 1'b0;
    #1000;
    rst_n_g = 1'b1;
    #23000;
    clock_on_g = 1'b0;
    #10000;
    expect_stuck("10 us into the second stop");
    #5000;
    rst_n_g = 1'b0;
    #10000;
    for (int i = 0; i < NG; i++) begin
      untrimmed = 1.2 + 0.1 * (5 + 5 * i) + (balance_g(i) - 32.0) * TRIM_STEP_V;
      if (macro_cal_g[i] !== 1'b0 || pgood_g[i] !== 1'b0
          || vout_g[i] > untrimmed + 0.005 || vout_g[i] < untrimmed - 0.005)
        fail($sformatf("case g, balance %.1f, RST_N low, clock stopped: cal at the macro %b, PGOOD %b, VOUT %.4f V, want 0, 0, %.4f V",
                       balance_g(i), macro_cal_g[i], pgood_g[i], vout_g[i], untrimmed));
    end
    $display("seq_tb: case g: RST_N low, clock stopped: VOUT %.4f V and %.4f V", vout_g[0], vout_g[1]);
    #5000;
    clock_on_g = 1'b1;
    #1000;
    rst_n_g = 1'b1;
    #64000;
    expect_calibrations("g", 2);
  endtask

  initial begin
    fork
      run_a();
      run_d();
      run_e();
      run_f();
      run_g();
    join
    for (int i = 0; i < NA; i++) failures += fails_a[i];
    for (int i = 0; i < ND; i++) failures += fails_d[i];
    for (int i = 0; i < NE; i++) failures += fails_e[i];
    for (int i = 0; i < NF; i++) failures += fails_f[i];
    for (int i = 0; i < NG; i++) failures += fails_g[i];
    $display("seq_tb: done at %.1f us", $realtime / 1000.0);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
