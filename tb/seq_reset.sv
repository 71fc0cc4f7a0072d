// Sequencer reset test
`timescale 1ns / 1ps

module seq_reset;

  // one sequencer reset by RST_N, one by vddh_ok
  logic clk = 1'b0, clock_on = 1'b0, cmp = 1'b0;
  logic rst_n_r = 1'b1, ok_r = 1'b1, rst_n_o = 1'b1, ok_o = 1'b1;
  logic [5:0] trim_r, trim_o;
  logic cal_r, cal_o, pgood_r, pgood_o;

  always #50 clk = clock_on ? ~clk : 1'b0;

  ancrel_seq by_rst_n (
      .clk, .rst_n(rst_n_r), .vddh_ok(ok_r), .cmp, .trim(trim_r), .cal(cal_r), .pgood(pgood_r)
  );
  ancrel_seq by_ok (
      .clk, .rst_n(rst_n_o), .vddh_ok(ok_o), .cmp, .trim(trim_o), .cal(cal_o), .pgood(pgood_o)
  );

  // unknown output bits of one sequencer
  function automatic int unknown(input logic [5:0] trim, input logic cal, input logic pgood);
    int n = 0;
    for (int k = 0; k < 6; k++) if ($isunknown(trim[k])) n++;
    if ($isunknown(cal)) n++;
    if ($isunknown(pgood)) n++;
    return n;
  endfunction

  int x_outputs = 0, before_r, before_o, n;

  // count what is unknown after a reset
  task automatic count(input string which, input string when, input logic [5:0] trim,
                       input logic cal, input logic pgood);
    n = unknown(trim, cal, pgood);
    x_outputs += n;
    $display("seq_reset: by %s, %s: trim %b cal %b pgood %b (%0d unknown)", which, when, trim, cal,
             pgood, n);
  endtask

  task automatic count_r(input string when);
    count("RST_N", when, trim_r, cal_r, pgood_r);
  endtask

  task automatic count_o(input string when);
    count("vddh_ok", when, trim_o, cal_o, pgood_o);
  endtask

  initial begin
    // registers as Icarus starts them, inputs inactive, clock stopped
    #1000;
    before_r = unknown(trim_r, cal_r, pgood_r);
    before_o = unknown(trim_o, cal_o, pgood_o);
    $display("seq_reset: before reset: trim %b cal %b pgood %b and trim %b cal %b pgood %b (%0d and %0d of 8 unknown)",
             trim_r, cal_r, pgood_r, trim_o, cal_o, pgood_o, before_r, before_o);
    if (before_r != 8 || before_o != 8)
      $fatal(1, "seq_reset: the outputs were known before reset, so the test shows nothing");

    // assert each reset in turn, clock stopped
    rst_n_r = 1'b0;
    #1000;
    count_r("RST_N low, clock stopped");
    ok_r = 1'b0;
    #1000;
    count_r("vddh_ok low too, clock stopped");
    ok_o = 1'b0;
    #1000;
    count_o("vddh_ok low, clock stopped");
    rst_n_o = 1'b0;
    #1000;
    count_o("RST_N low too, clock stopped");

    // hold them with the clock running
    clock_on = 1'b1;
    #1000;
    count_r("both low, clock running for 1 us");
    count_o("both low, clock running for 1 us");

    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
