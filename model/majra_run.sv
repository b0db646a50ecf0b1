`timescale 1ns / 1ps

// The gated logic converting through the real-number model, back to back.
// Each line of +stimulus=FILE is "input VOLTS" or "level BITS" (twelve
// binary digits, MSB first), one conversion each.
module majra_run;

  localparam realtime PERIOD = 125.0;
  localparam realtime RESET_RELEASE = 100.0;
  localparam int      CYCLES = 16;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         start = 1'b1;
  logic         cal = 1'b0;
  logic [11:0]  cal_level = 12'd0;
  logic [143:0] coef = '0;
  real          vin = 0.0;

  wire        comp;
  wire [11:0] dac;
  wire        sample;
  wire        cal_sample;
  wire        latch_en;
  wire [9:0]  code;
  wire        valid;
  wire        busy;
  wire [11:0] decisions;

  majra_logic logic_core (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .cal        (cal),
    .cal_level  (cal_level),
    .coef       (coef),
    .comp       (comp),
    .dac        (dac),
    .sample     (sample),
    .cal_sample (cal_sample),
    .latch_en   (latch_en),
    .code       (code),
    .valid      (valid),
    .busy       (busy),
    .decisions  (decisions)
  );

  majra_model analog (
    .vin        (vin),
    .sample     (sample),
    .cal_sample (cal_sample),
    .latch_en   (latch_en),
    .dac        (dac),
    .comp       (comp)
  );

  always #(PERIOD / 2) clk = ~clk;

  // stimulus, read whole before the first conversion
  bit          calibrating [$];
  real         volts [$];
  logic [11:0] levels [$];
  int          conversions;

  function automatic bit is_number(input string text);
    bit digit = 0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] >= "0" && text[i] <= "9")
        digit = 1;
      else if (!(text[i] == "." || text[i] == "e" || text[i] == "E" || text[i] == "+" || text[i] == "-"))
        return 0;
    return digit;
  endfunction

  function automatic bit is_level(input string text);
    if (text.len() != 12)
      return 0;
    for (int i = 0; i < 12; i++)
      if (text[i] != "0" && text[i] != "1")
        return 0;
    return 1;
  endfunction

  task automatic read_stimulus(input string path);
    int          file;
    int          number;
    int          found;
    string       line;
    string       kind;
    string       value;
    string       extra;
    real         parsed;
    logic [11:0] bits;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "majra_run: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      kind = "";
      value = "";
      extra = "";
      found = $sscanf(line, "%s %s %s", kind, value, extra);
      if (found == 2 && kind == "input" && is_number(value) && $sscanf(value, "%f", parsed) == 1) begin
        calibrating.push_back(1'b0);
        volts.push_back(parsed);
        levels.push_back(12'd0);
      end else if (found == 2 && kind == "level" && is_level(value) && $sscanf(value, "%b", bits) == 1) begin
        calibrating.push_back(1'b1);
        volts.push_back(0.0);
        levels.push_back(bits);
      end else
        $fatal(1, "majra_run: unreadable line %0d of %s: %s", number, path, line);
    end
    $fclose(file);
    if (calibrating.size() == 0)
      $fatal(1, "majra_run: %s holds no conversion", path);
  endtask

  function automatic bit is_hex(input string text);
    if (text.len() != 36)
      return 0;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || (text[i] >= "a" && text[i] <= "f") ||
            (text[i] >= "A" && text[i] <= "F")))
        return 0;
    return 1;
  endfunction

  task automatic apply(input int index);
    cal = calibrating[index];
    vin = volts[index];
    cal_level = levels[index];
  endtask

  integer record;
  int     recorded = 0;
  int     applied = 0;

  initial begin
    string path;
    string text;

    if (!$value$plusargs("stimulus=%s", path))
      $fatal(1, "majra_run: no +stimulus=FILE");
    read_stimulus(path);
    conversions = calibrating.size();

    if (!$value$plusargs("coef=%s", text) || !is_hex(text) || $sscanf(text, "%h", coef) != 1)
      $fatal(1, "majra_run: +coef= needs 36 hex digits");

    if (!$value$plusargs("record=%s", path))
      $fatal(1, "majra_run: no +record=FILE");
    record = $fopen(path, "w");
    if (record == 0)
      $fatal(1, "majra_run: cannot open %s", path);

    apply(0);
    applied = 1;
    #(RESET_RELEASE) rst_n = 1'b1;
  end

  // The logic takes cal and cal_level at the edge that begins a conversion and the
  // model holds vin at the end of tracking, so the next conversion's stimulus is
  // applied just after this one samples.
  always @(negedge sample or negedge cal_sample)
    if (rst_n && applied < conversions) begin
      #1 apply(applied);
      applied++;
    end

  always @(posedge valid) begin
    $fdisplay(record, "%0.3f %0d %b", $realtime, code, decisions);
    recorded++;
    if (recorded == conversions) begin
      $fclose(record);
      $finish;
    end
  end

  // a conversion that never ends
  initial begin
    #1;
    #(RESET_RELEASE + (conversions + 4) * CYCLES * PERIOD);
    $fatal(1, "majra_run: %0d of %0d conversions recorded", recorded, conversions);
  end

endmodule
