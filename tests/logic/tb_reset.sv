`timescale 1ns / 1ps

module tb_reset #(parameter real TIMEOUT = 20000.0);

`include "harness.svh"

  real first_edge;

  task automatic expect_reset_state(input string what);
    check(outputs_known(), {what, ": an output is unknown"});
    check(dac == MID && !sample && !cal_sample && !latch_en && !valid && !busy &&
          code == 10'd0 && decisions == 12'd0, {what, ": outputs not at their reset values"});
  endtask

  task automatic release_and_time(input string what);
    rst_n = 1'b1;
    @(posedge clk) first_edge = $realtime;
    @(posedge sample);
    check($realtime - first_edge == 5 * PERIOD,
          $sformatf("%s: tracking began %0.1f ns after the first edge past release", what, $realtime - first_edge));
  endtask

  initial begin
    // reset with the clock stopped, before any edge
    clock_running = 1'b0;
    start = 1'b1;
    #5 rst_n = 1'b0;
    #1 expect_reset_state("reset without a clock");
    watch_unknown = 1'b1;

    // held in reset with the clock running
    clock_running = 1'b1;
    cycles(8);
    #1 expect_reset_state("reset with the clock running");

    // wake count after release, mid-cycle
    #40 release_and_time("first release");

    // reset during a conversion
    cycles(9);
    #20;
    interruptions++;
    rst_n = 1'b0;
    #1 expect_reset_state("reset during a conversion");
    cycles(3);
    #30 release_and_time("release after an abandoned conversion");

    @(posedge valid);
    cycles(2);
    check(valids == 1 && conversions == 1, $sformatf("%0d valids, %0d conversions", valids, conversions));
    finish_bench();
  end

endmodule
