`timescale 1ns / 1ps

module tb_start #(parameter real TIMEOUT = 40000.0);

`include "harness.svh"

  real edge_time;
  real first_edge;

  initial begin
    #5 rst_n = 1'b0;
    #1 watch_unknown = 1'b1;
    #100 rst_n = 1'b1;

    // awake with start low
    cycles(20);
    #1 check(!busy && !sample && !latch_en && dac == MID && track_times.size() == 0, "idle with start low");

    // start raised mid-cycle begins tracking at the next rising edge
    #30 start = 1'b1;
    @(posedge clk) edge_time = $realtime;
    #1 check(sample && busy && track_times.size() == 1 && track_times[0] == edge_time,
             "tracking did not begin at the first edge with start high");

    // start lowered in cycle 4 lets the conversion finish, and no other begins
    cycles(4);
    #30 start = 1'b0;
    @(posedge valid);
    #1 check(!busy, "busy after the code with start low");
    cycles(20);
    check(track_times.size() == 1 && valids == 1, "a conversion began with start low");

    // a pulse of start inside a conversion is not seen
    start = 1'b1;
    @(posedge sample);
    #30 start = 1'b0;
    cycles(5);
    start = 1'b1;
    cycles(4);
    start = 1'b0;
    @(posedge valid);
    cycles(20);
    check(track_times.size() == 2 && valids == 2, "a start pulse inside a conversion began another");

    // start raised late in a conversion gives back-to-back conversions
    start = 1'b1;
    @(posedge sample);
    #30 start = 1'b0;
    cycles(13);
    #30 start = 1'b1;
    @(posedge valid);
    #1 check(sample && busy && track_times.size() == 4 && track_times[3] == valid_times[2],
             "start raised in cycle 13 did not begin the next conversion at the code");
    #30 start = 1'b0;
    @(posedge valid);
    cycles(2);

    // start raised during the wake count waits for its end
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    @(posedge clk) first_edge = $realtime;
    cycles(2);
    start = 1'b1;
    @(posedge sample);
    check($realtime - first_edge == 5 * PERIOD, "start during wake did not wait for the full count");
    start = 1'b0;
    @(posedge valid);
    cycles(2);

    check(valids == 5 && conversions == 5, $sformatf("%0d valids, %0d conversions", valids, conversions));
    finish_bench();
  end

endmodule
