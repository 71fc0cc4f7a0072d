// ANCREL sequencer
`timescale 1ns / 1ps

module ancrel_seq #(
    parameter int BIAS_CYCLES    = 200,
    parameter int RECLOSE_CYCLES = 10,
    parameter int BIT_CYCLES     = 32,
    parameter int CLOSE_CYCLES   = 100
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vddh_ok,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       pgood
);

  localparam logic [5:0] TRIM_RESET = 6'b100000;
  localparam int TRIAL_CYCLES = RECLOSE_CYCLES + BIT_CYCLES;
  localparam int BIAS_OR_CLOSE = BIAS_CYCLES > CLOSE_CYCLES ? BIAS_CYCLES : CLOSE_CYCLES;
  localparam int LONGEST = BIAS_OR_CLOSE > TRIAL_CYCLES ? BIAS_OR_CLOSE : TRIAL_CYCLES;
  localparam int CW = $clog2(LONGEST + 1);

  typedef enum logic [1:0] {
    S_BIAS  = 2'd0,
    S_CAL   = 2'd1,
    S_CLOSE = 2'd2,
    S_RUN   = 2'd3
  } state_t;

  // Reset: asserted asynchronously by either input, released on the second clock edge.
  logic arst_n;
  assign arst_n = rst_n & vddh_ok;

  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  logic srst_n;
  assign srst_n = rst_sync[1];

  // Two-flop synchroniser on the comparator.
  logic [1:0] cmp_sync;
  always_ff @(posedge clk or negedge srst_n) begin
    if (!srst_n) cmp_sync <= 2'b00;
    else cmp_sync <= {cmp_sync[0], cmp};
  end

  state_t        state;
  logic [CW-1:0] count;
  logic [2:0]    bit_idx;    // the trial bit, 5 down to 0
  logic          pgood_reg;

  always_ff @(posedge clk or negedge srst_n) begin
    if (!srst_n) begin
      state     <= S_BIAS;
      count     <= '0;
      bit_idx   <= 3'd5;
      trim      <= TRIM_RESET;
      cal       <= 1'b0;
      pgood_reg <= 1'b0;
    end else begin
      case (state)
        S_BIAS: begin
          if (count == CW'(BIAS_CYCLES - 1)) begin
            state   <= S_CAL;
            count   <= '0;
            bit_idx <= 3'd5;
            trim    <= TRIM_RESET;  // trial of bit 5; lower bits cleared before the first trial
          end else begin
            count <= count + 1'b1;
          end
        end
        // Each trial first closes the loop for RECLOSE_CYCLES, so that the output stage leaves the
        // rail of the last decision (the precharged Miller capacitors pull its gates back), then
        // opens it for BIT_CYCLES and reads cmp.
        S_CAL: begin
          if (count == CW'(TRIAL_CYCLES - 1)) begin
            count <= '0;
            cal   <= 1'b0;
            // decide the trial bit: keep it on cmp = 1 (VOUT high: more trim needed)
            trim[bit_idx] <= cmp_sync[1];
            if (bit_idx == 3'd0) begin
              state <= S_CLOSE;
            end else begin
              trim[bit_idx-1] <= 1'b1;  // next trial bit
              bit_idx         <= bit_idx - 1'b1;
            end
          end else begin
            count <= count + 1'b1;
            if (count == CW'(RECLOSE_CYCLES - 1)) cal <= 1'b1;
          end
        end
        S_CLOSE: begin
          if (count == CW'(CLOSE_CYCLES - 1)) begin
            state     <= S_RUN;
            count     <= '0;
            pgood_reg <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end
        default: ;  // S_RUN: hold until reset
      endcase
    end
  end

  // gated by the reset itself too: a flop that powers up set is cleared only by a reset edge in
  // simulation, while on silicon the low reset level holds it
  assign pgood = pgood_reg & arst_n;

endmodule
