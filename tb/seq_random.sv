// Sequencer with random power-up state
`timescale 1ns / 1ps

module seq_random #(
    parameter int SEED = 20261233
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vddh_ok,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       pgood
);

  ancrel_seq u_seq (.*);

  // Fill every register from one draw after the time-0 events, so that no reset edge at time 0
  // clears them: the reset must come from the pins, as on silicon. The default seed gives the
  // worst state: reset synchroniser released, RUN, cal and pgood set.
  int seed = SEED;
  logic [31:0] draw;
  initial begin
    #0;
    draw = $random(seed);
    draw = $random(seed);
    u_seq.rst_sync  = draw[31:30];
    u_seq.cmp_sync  = draw[29:28];
    u_seq.state     = u_seq.state.first();
    u_seq.state     = u_seq.state.next(int'(draw[27:26]));
    u_seq.bit_idx   = draw[25:23];
    u_seq.cal       = draw[22];
    u_seq.pgood_reg = draw[21];
    u_seq.trim      = draw[20:15];
    u_seq.count     = draw[14:7];
    $display("seq_random: rst_sync=%b cmp_sync=%b state=%0d bit_idx=%0d cal=%b pgood_reg=%b trim=%b count=%0d",
             u_seq.rst_sync, u_seq.cmp_sync, u_seq.state, u_seq.bit_idx, u_seq.cal, u_seq.pgood_reg,
             u_seq.trim, u_seq.count);
  end

endmodule
