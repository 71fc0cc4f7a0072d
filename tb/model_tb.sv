// ANCREL model sweep
`timescale 1ns / 1ps

module model_tb #(
    parameter real RSET_OHM = 1.2e6,
    parameter real RFIX_OHM = 100.0e3,
    parameter real W0 = 1.0,
    parameter real W1 = 2.0,
    parameter real W2 = 4.0,
    parameter real W3 = 8.0,
    parameter real VOS_V = 0.0,
    parameter real TRIM_STEP_V = 1.7e-3,
    parameter real ROUT_OHM = 2.0,
    parameter real TAU_NS = 120.0,
    parameter real SLEW_V_PER_NS = 1.7e-3,
    parameter real BOD_FALL_V = 2.75,
    parameter real BOD_RISE_V = 2.82,
    parameter real VREF_OK_V = 0.9,
    parameter real VDD = 3.3,
    parameter real VDDL = 1.2,
    parameter int HOLD_TRIM = -1
);

  real vddh = VDD, vss = 0.0, vddl = VDDL, vref = 1.2, iload = 0.0, vout;
  logic [3:0] vsel = 4'd0;
  logic [5:0] trim_l = 6'b100000;
  logic cal_l = 1'b0, cmp_l, ok_l;

  ancrel_model #(
      .RSET_OHM(RSET_OHM), .RFIX_OHM(RFIX_OHM), .W0(W0), .W1(W1), .W2(W2), .W3(W3),
      .VOS_V(VOS_V), .TRIM_STEP_V(TRIM_STEP_V), .ROUT_OHM(ROUT_OHM), .TAU_NS(TAU_NS),
      .SLEW_V_PER_NS(SLEW_V_PER_NS), .BOD_FALL_V(BOD_FALL_V), .BOD_RISE_V(BOD_RISE_V),
      .VREF_OK_V(VREF_OK_V)
  ) dut (.*);

  int found, weight, code;

  initial begin
    #20000;

    // settled trim search, as the .op search of the transistors, or a code held from elsewhere
    found = HOLD_TRIM;
    if (HOLD_TRIM < 0) begin
      cal_l = 1'b1;
      found = 0;
      for (weight = 32; weight >= 1; weight = weight / 2) begin
        trim_l = 6'(found + weight);
        #20000;
        if (cmp_l) found = found + weight;
      end
      cal_l = 1'b0;
    end
    trim_l = 6'(found);
    $display("model_trim = %0d", found);

    // every code at no load and 500 uA
    for (code = 0; code < 16; code++) begin
      vsel  = 4'(code);
      iload = 0.0;
      #20000;
      $display("level %0d 0 %.6f", code, vout);
      iload = 500e-6;
      #20000;
      $display("level %0d 500u %.6f", code, vout);
    end
    $display("ok_l = %0d", ok_l);
    $finish;
  end

endmodule
