`timescale 1ns / 1ps

// ngspice's icarus shim carries at most 32 bits a port, so the logic is
// reached through one vector each way and the coefficients come in as a
// plusarg. Only the gated logic runs here, and its reset comes from the
// always-on synchroniser, which the decks simulate as transistors.
module majra_cosim (
  input  wire [16:0] digital_in,
  output wire [26:0] digital_out
);

  logic [143:0] coef;
  logic [11:0]  dac;
  logic         sample;
  logic         cal_sample;
  logic         latch_en;
  logic [9:0]   code;
  logic         valid;
  logic         busy;
  logic [11:0]  decisions;

  majra_logic logic_core (
    .clk        (digital_in[16]),
    .rst_n      (digital_in[15]),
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

  assign digital_out = {sample, cal_sample, latch_en, dac, busy, valid, code};

  // coefficients
  string text;
  bit    readable;

  initial begin
    coef = '0;
    if (!$value$plusargs("coef+%s", text))
      $fatal(1, "majra_cosim: no +coef+ argument");
    readable = text.len() == 36;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || (text[i] >= "a" && text[i] <= "f") ||
            (text[i] >= "A" && text[i] <= "F")))
        readable = 0;
    if (!readable || $sscanf(text, "%h", coef) != 1)
      $fatal(1, "majra_cosim: +coef+ needs 36 hex digits, got '%s'", text);
  end

  // conversion record
  integer record;
  string  record_name;

  initial begin
    record = 0;
    if ($value$plusargs("record+%s", record_name)) begin
      record = $fopen(record_name, "w");
      if (record == 0)
        $fatal(1, "majra_cosim: cannot open %s", record_name);
    end
  end

  always @(posedge valid)
    if (record != 0) begin
      $fdisplay(record, "%0.3f %0d %b", $realtime, code, decisions);
      $fflush(record);
    end

endmodule
