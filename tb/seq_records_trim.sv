// Timed calibration over the trim range
`timescale 1ns / 1ps

module seq_records_trim;

  localparam int N = 128;
  localparam realtime RAMP_NS = 10000.0;

  // 0.3 LSB above each code, then 0.3 LSB below
  function automatic real balance(int i);
    return i < 64 ? i + 0.3 : (i - 64) - 0.3;
  endfunction

  logic clk = 1'b0, rst_n = 1'b0;
  always #50 clk = ~clk;

  real vddh, vddl, vref;
  supply_ramp src_vddh (.v(vddh));
  supply_ramp src_vddl (.v(vddl));
  supply_ramp src_vref (.v(vref));

  int fails[N], cals[N], code[N], first[N];
  logic pgood[N], ok[N], cal[N];
  logic [5:0] trim[N];
  real vout[N], rel[N], okf[N], pgf[N], pgr[N], below[N];

  for (genvar i = 0; i < N; i++) begin : g
    seq_channel #(
        .BAL(balance(i)), .VSEL(i % 16)
    ) ch (
        .vddh, .vddl, .vref, .clk, .rst_n, .phase(8'("r")), .quiet(1'b0), .no_ok(1'b0),
        .failures(fails[i]), .calibrations(cals[i]), .code(code[i]), .first_code(first[i]),
        .pgood(pgood[i]), .ok(ok[i]), .cal(cal[i]), .trim(trim[i]), .vout(vout[i]),
        .t_release(rel[i]), .t_ok_fall(okf[i]), .t_pgood_fall(pgf[i]), .t_pgood_rise(pgr[i]),
        .t_below(below[i])
    );
  end

  initial begin
    $display("seq_records_trim: %0d offsets, supplies up in 10 us, RST_N released at 12 us", N);
    src_vddh.go(3.3, RAMP_NS);
    src_vddl.go(1.2, RAMP_NS);
    src_vref.go(1.2, RAMP_NS);
    #12000;
    rst_n = 1'b1;
    #70000;

    // one line a calibration
    for (int i = 0; i < N; i++)
      $display("trim_record balance=%.1f code=%0d calibrations=%0d pgood=%b t_pgood_us=%.2f vsel=%0d vout_err_mv=%.2f checks_failed=%0d",
               balance(i), code[i], cals[i], pgood[i], pgr[i] / 1000.0, i % 16,
               (vout[i] - 1.2 - 0.1 * (i % 16)) * 1000.0, fails[i]);
    $display("seq_records_trim: done at %.1f us", $realtime / 1000.0);
    $finish;
  end

endmodule
