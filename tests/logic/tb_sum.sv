`timescale 1ns / 1ps

module tb_sum #(parameter real TIMEOUT = 10000.0);

`include "harness.svh"

  logic [11:0]  trial_decisions;
  logic [143:0] trial_coef;
  wire  [9:0]   trial_code;

  majra_sum sum (
    .decisions (trial_decisions),
    .coef      (trial_coef),
    .code      (trial_code)
  );

  function automatic logic [143:0] scaled(input real factor);
    logic [143:0] result;
    for (int i = 0; i < 12; i++)
      result[12*i +: 12] = 12'(int'($floor(DESIGN_COEF[12*i +: 12] * factor + 0.5)));
    return result;
  endfunction

  task automatic expect_code(input logic [11:0] bits, input logic [143:0] coefficients,
                             input int wanted, input string what);
    trial_decisions = bits;
    trial_coef = coefficients;
    #1;
    check(trial_code === 10'(wanted), $sformatf("%s: code %0d, expected %0d", what, trial_code, wanted));
  endtask

  int seed = 20240611;
  logic [11:0] bits;
  logic [143:0] coefficients;

  initial begin
    clock_running = 1'b0;

    // zero input, both outcomes of the tie at decision 11
    expect_code(MID, DESIGN_COEF, 512, "tie kept at decision 11");
    expect_code(MID ^ 12'b0000_0000_0011, DESIGN_COEF, 512, "tie reset at decision 11");
    expect_code(MID, DESIGN_COEF, expected_code(MID, DESIGN_COEF), "reference at the tie");

    // extremes with the design coefficients round to the end codes
    expect_code(12'h000, DESIGN_COEF, 1023, "all reset, design coefficients");
    expect_code(12'hfff, DESIGN_COEF, 0, "all kept, design coefficients");

    // clamping
    expect_code(12'h000, scaled(1.05), 1023, "all reset, coefficients 5% high");
    expect_code(12'hfff, scaled(1.05), 0, "all kept, coefficients 5% high");
    expect_code(12'h000, {12{12'hfff}}, 1023, "all reset, largest coefficients");
    expect_code(12'hfff, {12{12'hfff}}, 0, "all kept, largest coefficients");
    expect_code(12'h000, scaled(0.95), expected_code(12'h000, scaled(0.95)), "all reset, coefficients 5% low");
    check(expected_code(12'h000, scaled(0.95)) < 1000, "5% low coefficients should not reach the clamp");

    // one coefficient at a time
    for (int i = 0; i < 12; i++) begin
      expect_code(MID ^ (12'd1 << i), DESIGN_COEF, expected_code(MID ^ (12'd1 << i), DESIGN_COEF),
                  $sformatf("decision %0d flipped from the mid code", 12 - i));
      check(expected_code(MID ^ (12'd1 << i), DESIGN_COEF) != 512 || i < 2,
            "a flipped upper decision left the code at 512");
    end

    // random decisions and coefficients
    for (int n = 0; n < 4000; n++) begin
      bits = 12'($random(seed));
      for (int i = 0; i < 12; i++)
        coefficients[12*i +: 12] = 12'($random(seed));
      if (n % 2 == 0)
        coefficients = scaled(0.95 + 0.1 * ($unsigned($random(seed)) % 1001) / 1000.0);
      expect_code(bits, coefficients, expected_code(bits, coefficients), $sformatf("random case %0d", n));
    end

    finish_bench();
  end

endmodule
