`timescale 1ns / 1ps

// The gated logic on VDDL with the always-on cells around it, for simulation.
// The rail follows the header, and every output of the gated logic is unknown
// while the rail is down, so only the isolation can keep the pins known.
module majra_digital #(
  // VDDL comes up well within this once the header turns on, and the logic's
  // own capacitance holds it for microseconds after the header turns off,
  // far longer than the isolation takes to close
  parameter realtime RAIL_RISE = 50.0,
  parameter realtime RAIL_FALL = 1.0,
  // The kit's functional flops have no delay, so a release at a clock edge would race the
  // gated logic's flops on the same edge. A delay like the flop's own clock to output
  // keeps the transistor order, in which the logic first runs at the following edge.
  parameter realtime RELEASE_DELAY = 0.0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         pd,
  input  logic         start,
  input  logic         cal,
  input  logic [11:0]  cal_level,
  input  logic [143:0] coef,
  input  logic         comp,
  output wire  [11:0]  dac,
  output wire          sample,
  output wire          cal_sample,
  output wire          latch_en,
  output wire  [9:0]   code,
  output wire          valid,
  output wire          busy,
  output wire  [11:0]  decisions
);

  wire released;
  wire logic_reset;

  if (RELEASE_DELAY > 0.0) begin : delayed_release
    assign #(RELEASE_DELAY) logic_reset = released;
  end else begin : direct_release
    assign logic_reset = released;
  end

  // gated rail, on while pd is low
  wire powered;

  assign #(RAIL_RISE, RAIL_FALL) powered = !pd;

  // gated logic
  logic [11:0] logic_dac;
  logic        logic_sample;
  logic        logic_cal_sample;
  logic        logic_latch_en;
  logic [9:0]  logic_code;
  logic        logic_valid;
  logic        logic_busy;
  logic [11:0] logic_decisions;

  majra_logic gated (
    .clk        (clk),
    .rst_n      (logic_reset),
    .start      (start),
    .cal        (cal),
    .cal_level  (cal_level),
    .coef       (coef),
    .comp       (comp),
    .dac        (logic_dac),
    .sample     (logic_sample),
    .cal_sample (logic_cal_sample),
    .latch_en   (logic_latch_en),
    .code       (logic_code),
    .valid      (logic_valid),
    .busy       (logic_busy),
    .decisions  (logic_decisions)
  );

  wire [11:0] gated_dac = powered ? logic_dac : 'x;
  wire        gated_sample = powered ? logic_sample : 'x;
  wire        gated_cal_sample = powered ? logic_cal_sample : 'x;
  wire        gated_latch_en = powered ? logic_latch_en : 'x;
  wire [9:0]  gated_code = powered ? logic_code : 'x;
  wire        gated_valid = powered ? logic_valid : 'x;
  wire        gated_busy = powered ? logic_busy : 'x;
  wire [11:0] gated_decisions = powered ? logic_decisions : 'x;

  // always-on cells
  majra_aon always_on (
    .clk              (clk),
    .rst_n            (rst_n),
    .pd               (pd),
    .released         (released),
    .gated_dac        (gated_dac),
    .gated_sample     (gated_sample),
    .gated_cal_sample (gated_cal_sample),
    .gated_latch_en   (gated_latch_en),
    .gated_code       (gated_code),
    .gated_valid      (gated_valid),
    .gated_busy       (gated_busy),
    .gated_decisions  (gated_decisions),
    .dac              (dac),
    .sample           (sample),
    .cal_sample       (cal_sample),
    .latch_en         (latch_en),
    .code             (code),
    .valid            (valid),
    .busy             (busy),
    .decisions        (decisions)
  );

endmodule
