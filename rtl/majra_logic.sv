module majra_logic (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         cal,
  input  logic [11:0]  cal_level,
  input  logic [143:0] coef,
  input  logic         comp,
  output logic [11:0]  dac,
  output logic         sample,
  output logic         cal_sample,
  output logic         latch_en,
  output logic [9:0]   code,
  output logic         valid,
  output logic         busy,
  output logic [11:0]  decisions
);

  logic [11:0] decided;
  logic [9:0]  sum_code;

  majra_ctrl ctrl (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .cal        (cal),
    .cal_level  (cal_level),
    .comp       (comp),
    .sum_code   (sum_code),
    .dac        (dac),
    .sample     (sample),
    .cal_sample (cal_sample),
    .latch_en   (latch_en),
    .decided    (decided),
    .code       (code),
    .valid      (valid),
    .busy       (busy),
    .decisions  (decisions)
  );

  majra_sum sum (
    .decisions (decided),
    .coef      (coef),
    .code      (sum_code)
  );

endmodule
