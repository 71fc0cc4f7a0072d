// Long brown-out sequences
`timescale 1ns / 1ps

module seq_records_bod;

  localparam int N = 6;
  localparam real BOD_FALL_V = 2.75;
  localparam real BOD_RISE_V = 2.82;
  localparam real VDDH_V = 3.3;

  function automatic real balance(int i);
    case (i)
      0: return 0.3;
      1: return 16.3;
      2: return 31.7;
      3: return 32.3;
      4: return 48.3;
      default: return 62.7;
    endcase
  endfunction

  function automatic real depth_of(int k);
    case (k)
      0: return 2.78;  // inside the hysteresis: no trip
      1: return 2.74;
      2: return 2.6;
      3: return 2.2;
      4: return 1.5;
      5: return 0.8;
      default: return 0.0;
    endcase
  endfunction

  function automatic real length_us_of(int k);
    case (k)
      0: return 0.5;
      1: return 2.0;
      2: return 10.0;
      default: return 50.0;
    endcase
  endfunction

  logic clk = 1'b0, clock_on = 1'b1, rst_n = 1'b0;
  int   edges = 0, edges_at_ok_fall = 0;
  always #50 clk = clock_on ? ~clk : 1'b0;
  always @(posedge clk) edges++;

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
        .BAL(balance(i)), .VSEL(3 * i), .ILOAD(i % 2 == 1 ? 500.0e-6 : 0.0),
        .BOD_FALL_V(BOD_FALL_V), .BOD_RISE_V(BOD_RISE_V)
    ) ch (
        .vddh, .vddl, .vref, .clk, .rst_n, .phase(8'("r")), .quiet(1'b0), .no_ok(1'b0),
        .failures(fails[i]), .calibrations(cals[i]), .code(code[i]), .first_code(first[i]),
        .pgood(pgood[i]), .ok(ok[i]), .cal(cal[i]), .trim(trim[i]), .vout(vout[i]),
        .t_release(rel[i]), .t_ok_fall(okf[i]), .t_pgood_fall(pgf[i]), .t_pgood_rise(pgr[i]),
        .t_below(below[i])
    );
  end

  always @(negedge ok[0]) edges_at_ok_fall = edges;

  function automatic bit all_pgood();
    for (int i = 0; i < N; i++) if (pgood[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  // one dip, judged on every channel
  int dips = 0, missed = 0;
  task automatic dip(input real depth, input real length_us, input real edge_us, input bit stop);
    int  cals_before[N], edges_at_start;
    real t_start, t_wait;
    int  tripped, with_ok, recal, same, late;
    real recovery_us;
    bit  trip_expected;

    dips++;
    trip_expected = depth < BOD_FALL_V;
    for (int i = 0; i < N; i++) cals_before[i] = cals[i];
    if (stop) begin
      clock_on = 1'b0;
      #1000;
    end
    t_start        = $realtime;
    edges_at_start = edges;

    // fall, hold, clock back at the bottom, rise
    src_vddh.go(depth, edge_us * 1000.0);
    #(edge_us * 1000.0 + length_us * 1000.0);
    if (stop) clock_on = 1'b1;
    src_vddh.go(VDDH_V, edge_us * 1000.0);
    #(edge_us * 1000.0);

    // wait for PGOOD on every channel
    t_wait = $realtime;
    if (trip_expected) begin
      while (!all_pgood() && $realtime < t_wait + 100000.0) #1000;
    end else begin
      #5000;
    end

    tripped     = 0;
    with_ok     = 0;
    recal       = 0;
    same        = 0;
    late        = 0;
    recovery_us = 0.0;
    for (int i = 0; i < N; i++) begin
      if (okf[i] > t_start) tripped++;
      if ((okf[i] > t_start) == (pgf[i] > t_start) && (pgf[i] <= t_start || pgf[i] == okf[i]))
        with_ok++;
      if (cals[i] == cals_before[i] + (trip_expected ? 1 : 0) && pgood[i] === 1'b1) recal++;
      if (code[i] == first[i] && pgood[i] === 1'b1) same++;
      if (trip_expected && pgr[i] > t_start && pgr[i] - rel[i] > recovery_us)
        recovery_us = (pgr[i] - rel[i]) / 1000.0;
    end
    if (stop && trip_expected && edges_at_ok_fall != edges_at_start) late = 1;
    if (tripped != (trip_expected ? N : 0) || with_ok != N || recal != N || same != N || late != 0)
      missed++;
    $display("bod_record dip=%0d depth_v=%.2f length_us=%.1f edge_us=%.1f clock=%s tripped=%0d/%0d pgood_with_ok=%0d/%0d recalibrated=%0d/%0d same_code=%0d/%0d clock_edges_before_ok_fell=%0d release_to_pgood_us=%.2f",
             dips, depth, length_us, edge_us, stop ? "stopped" : "running", tripped, N, with_ok, N,
             recal, N, same, N, stop && trip_expected ? edges_at_ok_fall - edges_at_start : -1,
             recovery_us);
    #5000;
  endtask

  initial begin
    $display("seq_records_bod: %0d offsets, supplies up in 10 us, RST_N released at 12 us", N);
    src_vddh.go(VDDH_V, 10000.0);
    src_vddl.go(1.2, 10000.0);
    src_vref.go(1.2, 10000.0);
    #12000;
    rst_n = 1'b1;
    #70000;
    for (int i = 0; i < N; i++)
      $display("bod_record first balance=%.1f code=%0d pgood=%b", balance(i), code[i], pgood[i]);

    // every depth and length, 1 us and 10 us edges, clock running and stopped
    for (int stop = 0; stop < 2; stop++)
      for (int d = 0; d < 7; d++)
        for (int l = 0; l < 4; l++)
          dip(depth_of(d), length_us_of(l), l % 2 == 0 ? 1.0 : 10.0, stop[0]);

    for (int i = 0; i < N; i++)
      $display("bod_record last balance=%.1f code=%0d calibrations=%0d checks_failed=%0d",
               balance(i), code[i], cals[i], fails[i]);
    $display("bod_record dips=%0d missed=%0d", dips, missed);
    $display("seq_records_bod: done at %.1f us", $realtime / 1000.0);
    $finish;
  end

endmodule
