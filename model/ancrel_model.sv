// ANCREL real-number model
`timescale 1ns / 1ps

module ancrel_model #(
    // generator and DAC
    parameter real RSET_OHM = 1.2e6,
    parameter real RFIX_OHM = 100.0e3,
    parameter real W0 = 1.0,
    parameter real W1 = 2.0,
    parameter real W2 = 4.0,
    parameter real W3 = 8.0,
    // amplifier, trim and loop
    parameter real VOS_V = 0.0,
    parameter real TRIM_STEP_V = 1.7e-3,
    parameter real ROUT_OHM = 2.0,
    parameter real TAU_NS = 120.0,
    parameter real SLEW_V_PER_NS = 1.7e-3,
    parameter real VDROP_V = 0.3,
    parameter real GAIN_CAL = 1.0e4,
    // brown-out detector and the logic supply
    parameter real BOD_FALL_V = 2.75,
    parameter real BOD_RISE_V = 2.82,
    parameter real VREF_OK_V = 0.9,
    parameter real VDDL_OK_V = 0.8,
    parameter real DT_NS = 10.0
) (
    input  real        vddh,
    input  real        vss,
    input  real        vddl,
    input  real        vref,
    output real        vout,
    input  logic [3:0] vsel,
    input  logic [5:0] trim_l,
    input  logic       cal_l,
    output logic       cmp_l,
    output logic       ok_l,
    input  real        iload  // the load's current out of VOUT (A); not a pin of the macro
);

  // logic supply present, and what the up-shifters pass
  logic       vddl_ok;
  logic       cal;
  logic [5:0] trim = 6'b100000;
  assign vddl_ok = vddl > VDDL_OK_V;
  assign cal     = vddl_ok && cal_l === 1'b1;

  // the shifters force trim to 100000 while VDDL is absent
  always @(trim_l or vddl_ok)
    if (!vddl_ok) trim = 6'b100000;
    else if (!$isunknown(trim_l)) trim = trim_l;

  // Iu = VREF / Rset; the DAC sinks the code's weights of Iu from fb
  real iu, idac;
  assign iu   = (vref > 0.0 ? vref : 0.0) / RSET_OHM;
  assign idac = iu * ((vsel[0] === 1'b1 ? W0 : 0.0) + (vsel[1] === 1'b1 ? W1 : 0.0)
                    + (vsel[2] === 1'b1 ? W2 : 0.0) + (vsel[3] === 1'b1 ? W3 : 0.0));

  // amplifier offset less the trim, at VOUT
  real residual;
  assign residual = VOS_V - TRIM_STEP_V * (real'(trim) - 32.0);

  // where VOUT goes: the follower in regulation, a comparator in calibration
  function automatic real clip(input real v, input real lo, input real hi);
    return v > hi ? hi : (v < lo ? lo : v);
  endfunction

  real target;
  assign target = clip(cal ? vref + RFIX_OHM * idac + GAIN_CAL * residual
                           : vref + residual + RFIX_OHM * idac - ROUT_OHM * iload,
                       vss, vddh - VDROP_V);

  // settle with the loop's time constant, no faster than the output's slew
  real step_v, slew_step;
  initial vout = 0.0;
  always #(DT_NS) begin
    step_v    = (target - vout) * (1.0 - $exp(-DT_NS / TAU_NS));
    slew_step = SLEW_V_PER_NS * DT_NS;
    if (step_v > slew_step) step_v = slew_step;
    if (step_v < -slew_step) step_v = -slew_step;
    vout = vout + step_v;
  end

  // brown-out: VDDH above its trip with hysteresis, and VREF present
  logic bod_high = 1'b0;
  always #(DT_NS) begin
    if (vddh < BOD_FALL_V) bod_high = 1'b0;
    else if (vddh > BOD_RISE_V) bod_high = 1'b1;
  end

  // down-shifters: 0 while VDDL is absent
  assign ok_l  = vddl_ok && bod_high && vref > VREF_OK_V;
  // the reader compares fb (VOUT less the drop across Rfix) with about Vref
  assign cmp_l = cal && vout - RFIX_OHM * idac > vref;

endmodule
