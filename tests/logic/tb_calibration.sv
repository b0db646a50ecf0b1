`timescale 1ns / 1ps

module tb_calibration #(parameter real TIMEOUT = 20000.0);

`include "harness.svh"

  localparam logic [11:0] FIRST_LEVEL = 12'b0101_1001_0011;
  localparam logic [11:0] SECOND_LEVEL = 12'b0011_0110_1100;
  localparam logic [11:0] THIRD_LEVEL = MID;

  // mode at each first edge, DAC at each sampling instant
  int          calibrating_seen [$];
  logic [11:0] dac_at_sampling [$];

  always @(posedge sample or posedge cal_sample) begin
    #1 calibrating_seen.push_back(cal_sample);
    @(negedge sample or negedge cal_sample) dac_at_sampling.push_back(dac);
  end

  initial begin
    #5 rst_n = 1'b0;
    #1 watch_unknown = 1'b1;
    #100 rst_n = 1'b1;
    cal = 1'b1;
    cal_level = FIRST_LEVEL;
    start = 1'b1;

    // calibration conversion, then cal_level and cal changed inside it
    @(posedge cal_sample);
    #20 cal_level = SECOND_LEVEL;
    cycles(8);
    cal = 1'b0;

    // normal conversion, with cal raised inside it
    @(posedge sample);
    #20 cal = 1'b1;

    // calibration conversion at the second level, with cal_level changed inside it
    @(posedge cal_sample);
    cycles(5);
    cal_level = THIRD_LEVEL;

    // calibration conversion at the mid code, an exact tie at decision 11
    @(posedge cal_sample);
    #20 start = 1'b0;
    @(posedge valid);
    cycles(2);

    check(conversions == 4 && valids == 4 && dac_at_sampling.size() == 4, $sformatf("%0d conversions, %0d valids", conversions, valids));
    check(codes_seen[3] == 512, $sformatf("the mid code level gave code %0d", codes_seen[3]));
    check(calibrating_seen[0] && !calibrating_seen[1] && calibrating_seen[2] && calibrating_seen[3],
          "calibration mode not taken from the first edge of each conversion");
    check(dac_at_sampling[0] == FIRST_LEVEL && dac_at_sampling[1] == MID &&
          dac_at_sampling[2] == SECOND_LEVEL && dac_at_sampling[3] == THIRD_LEVEL,
          "level code not taken from the first edge of each conversion");
    finish_bench();
  end

endmodule
