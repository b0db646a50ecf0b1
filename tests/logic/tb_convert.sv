`timescale 1ns / 1ps

module tb_convert #(parameter real TIMEOUT = 50000.0);

`include "harness.svh"

  real levels [8] = '{0.3, 1300.0, 648.0, 648.0, 200.25, 1000.75, 777.5, 431.9};
  bit  ties [8] = '{0, 0, 0, 1, 0, 0, 0, 0};
  real released;
  real first_edge;
  logic [11:0] tie_outcomes;

  initial begin
    #20 rst_n = 1'b0;
    #1 watch_unknown = 1'b1;
    start = 1'b1;
    #100 rst_n = 1'b1;
    released = $realtime;
    @(posedge clk) first_edge = $realtime;

    for (int n = 0; n < 8; n++) begin
      @(posedge sample);
      #20;
      input_level = levels[n];
      tie_high = ties[n];
      if (n == 7)
        #500 start = 1'b0;
    end

    @(posedge valid);
    #1;
    check(!busy, "busy after the last code with start low");
    cycles(20);
    check(!busy && !sample && !latch_en, "a conversion began with start low");

    // wake and tracking
    check(track_times[0] - first_edge == 5 * PERIOD,
          $sformatf("tracking began %0.1f ns after the first edge past release", track_times[0] - first_edge));

    // back-to-back timing
    check(conversions == 8 && valids == 8, $sformatf("%0d conversions, %0d valids", conversions, valids));
    for (int n = 0; n < 8; n++) begin
      check(sample_times[n] - track_times[n] == 3 * PERIOD, $sformatf("conversion %0d tracked for %0.1f ns",
                                                                    n, sample_times[n] - track_times[n]));
      check(valid_times[n] - track_times[n] == 16 * PERIOD, $sformatf("conversion %0d took %0.1f ns",
                                                                     n, valid_times[n] - track_times[n]));
      if (n > 0)
        check(track_times[n] == valid_times[n - 1], $sformatf("conversion %0d did not begin at the code", n));
    end

    // tie at decision 11
    check(codes_seen[2] == 512 && codes_seen[3] == 512,
          $sformatf("zero input gave %0d and %0d", codes_seen[2], codes_seen[3]));
    tie_outcomes = decisions_seen[2] ^ decisions_seen[3];
    check(tie_outcomes == 12'b0000_0000_0011, "the tie outcomes did not differ at decisions 11 and 12 alone");

    // extremes
    check(decisions_seen[0] == 12'd0 && codes_seen[0] == 1023, "level below every trial");
    check(decisions_seen[1] == 12'hfff && codes_seen[1] == 0, "level above every trial");

    finish_bench();
  end

endmodule
