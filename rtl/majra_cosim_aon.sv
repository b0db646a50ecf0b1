`timescale 1ns / 1ps

// The convert and model decks' logic: the gated logic with the always-on cells
// around it, from the kit's functional models. ngspice runs one Icarus image a
// process, so the synchroniser and the isolation cannot have a d_cosim of their
// own beside the logic's.
module majra_cosim_aon (
  input  wire [17:0] digital_in,
  output wire [27:0] digital_out
);

  logic [143:0] coef;
  wire  [11:0]  dac;
  wire          sample;
  wire          cal_sample;
  wire          latch_en;
  wire  [9:0]   code;
  wire          valid;
  wire          busy;
  wire  [11:0]  decisions;

  majra_digital #(.RELEASE_DELAY(0.35)) digital (
    .clk        (digital_in[17]),
    .rst_n      (digital_in[16]),
    .pd         (digital_in[15]),
    .start      (digital_in[14]),
    .cal        (digital_in[13]),
    .comp       (digital_in[12]),
    .cal_level  (digital_in[11:0]),
    .coef       (coef),
    .dac        (dac),
    .sample     (sample),
    .cal_sample (cal_sample),
    .latch_en   (latch_en),
    .code       (code),
    .valid      (valid),
    .busy       (busy),
    .decisions  (decisions)
  );

  assign digital_out = {digital.released, sample, cal_sample, latch_en, dac, busy, valid, code};

  // coefficients
  string text;
  bit    readable;

  initial begin
    coef = '0;
    if (!$value$plusargs("coef+%s", text))
      $fatal(1, "majra_cosim_aon: no +coef+ argument");
    readable = text.len() == 36;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || (text[i] >= "a" && text[i] <= "f") ||
            (text[i] >= "A" && text[i] <= "F")))
        readable = 0;
    if (!readable || $sscanf(text, "%h", coef) != 1)
      $fatal(1, "majra_cosim_aon: +coef+ needs 36 hex digits, got '%s'", text);
  end

  // conversion record
  integer record;
  string  record_name;

  initial begin
    record = 0;
    if ($value$plusargs("record+%s", record_name)) begin
      record = $fopen(record_name, "w");
      if (record == 0)
        $fatal(1, "majra_cosim_aon: cannot open %s", record_name);
    end
  end

  // The record reads the gated logic itself, as in majra_cosim. Behind the zero-delay
  // isolation models, valid can rise before the code has passed.
  always @(posedge digital.logic_valid)
    if (record != 0) begin
      $fdisplay(record, "%0.3f %0d %b", $realtime, digital.logic_code, digital.logic_decisions);
      $fflush(record);
    end

endmodule
