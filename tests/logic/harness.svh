  localparam realtime PERIOD = 125.0;
  localparam logic [11:0] MID = 12'b1000_1010_0110;
  localparam logic [11:0] FIRST_TRIAL = 12'b1000_0000_0000;
  localparam logic [143:0] DESIGN_COEF = 144'h7033f023613f0b4065039020013009006003;

  // stimulus
  logic         clk = 1'b0;
  bit           clock_running = 1'b1;
  logic         rst_n = 1'b1;
  logic         pd = 1'b0;
  logic         start = 1'b0;
  logic         cal = 1'b0;
  logic [11:0]  cal_level = 12'd0;
  logic [143:0] coef = DESIGN_COEF;
`ifdef MODEL_COMPARATOR
  wire          comp;
`else
  logic         comp = 1'b0;
`endif

  wire [11:0] dac;
  wire        sample;
  wire        cal_sample;
  wire        latch_en;
  wire [9:0]  code;
  wire        valid;
  wire        busy;
  wire [11:0] decisions;

  majra_digital dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .pd         (pd),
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

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // checks
  int failures = 0;
  bit watch_unknown = 1'b0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  task automatic finish_bench();
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL: %0d failed checks", failures);
    $finish;
  endtask

  // every bench sets its own limit in simulated time
  initial begin
    #(TIMEOUT);
    check(0, "timeout");
    finish_bench();
  end

  // $isunknown of a concatenation returns 1 in icarus 13, so the outputs
  // are gathered in a variable first
  function automatic bit outputs_known();
    logic [39:0] outputs;
    outputs = {dac, sample, cal_sample, latch_en, code, valid, busy, decisions};
    return !$isunknown(outputs);
  endfunction

  always @(clk or rst_n or pd)
    if (watch_unknown)
      #0.01 if (!outputs_known()) begin
        failures++;
        $display("UNKNOWN output at %0.1f ns: dac %b sample %b cal_sample %b latch_en %b code %b valid %b busy %b decisions %b",
                 $realtime, dac, sample, cal_sample, latch_en, code, valid, busy, decisions);
      end

  // reference
  function automatic int weight(input int bit_index);
    case (bit_index)
      11: return 568;
      10: return 319;
      9: return 179;
      8: return 101;
      7: return 57;
      6: return 32;
      5: return 18;
      4: return 10;
      3: return 6;
      2: return 3;
      1: return 2;
      default: return 1;
    endcase
  endfunction

  function automatic int units(input logic [11:0] bits);
    int total = 0;
    for (int i = 0; i < 12; i++)
      if (bits[i])
        total += weight(i);
    return total;
  endfunction

  function automatic bit too_large(input int trial, input real level, input bit tie_high);
    return (trial > level) || (trial == level && tie_high);
  endfunction

  function automatic logic [11:0] expected_decisions(input real level, input bit tie_high);
    logic [11:0] kept = 12'd0;
    for (int i = 11; i >= 0; i--)
      if (!too_large(units(kept) + weight(i), level, tie_high))
        kept[i] = 1'b1;
    return kept;
  endfunction

  function automatic int expected_code(input logic [11:0] bits, input logic [143:0] coefficients);
    real total;
    int rounded;
    total = 512.0 - coefficients[11:0] / 8.0;
    for (int i = 0; i < 12; i++)
      total += coefficients[12*i +: 12] / 4.0 * (int'(MID[i]) - int'(bits[i]));
    rounded = int'($floor(total + 0.5));
    if (rounded < 0)
      return 0;
    if (rounded > 1023)
      return 1023;
    return rounded;
  endfunction

`ifndef MODEL_COMPARATOR
  // behavioural comparator
  // a trial above the level held at sampling, in DAC units, is reset, so a
  // positive input sits below the mid code's 648 units
  real input_level = 648.5;
  real held_level = 0.0;
  bit  tie_high = 1'b0;

  always @(negedge sample) held_level = input_level;
  always @(negedge cal_sample) held_level = units(dac);

  always @(posedge latch_en)
    #2 comp = too_large(units(dac), held_level, tie_high);

  function automatic logic [11:0] reference_decisions(input bit calibrating, input logic [11:0] level_code);
    return expected_decisions(held_level, tie_high);
  endfunction
`endif

  // conversion follower
  // every output is checked twice a cycle until the code, and a bench that
  // abandons a conversion on purpose counts it in interruptions first
  int  conversions = 0;
  int  valids = 0;
  int  interruptions = 0;
  real track_times[$];
  real sample_times[$];
  real valid_times[$];
  real valid_rise = 0.0;
  int          codes_seen [$];
  logic [11:0] decisions_seen [$];

  always @(posedge valid) begin
    valids++;
    valid_rise = $realtime;
    valid_times.push_back($realtime);
    #1;
    codes_seen.push_back(code);
    decisions_seen.push_back(decisions);
  end

  always @(negedge valid)
    if (rst_n && !pd)
      check($realtime - valid_rise == PERIOD, "valid not high for exactly one cycle");

  always @(posedge sample or posedge cal_sample) begin
    track_times.push_back($realtime);
    fork
      follow_conversion(cal_sample, cal_level);
    join_none
  end

  always @(negedge sample or negedge cal_sample)
    if (track_times.size() > sample_times.size())
      sample_times.push_back($realtime);

  task automatic follow_conversion(input bit calibrating, input logic [11:0] level_code);
    logic [11:0] trials [16];
    logic [11:0] tracking;
    logic [11:0] expected;
    logic [11:0] previous;
    int          interrupted;
    real         begun;
    string       where;

    begun = $realtime;
    interrupted = interruptions;
    tracking = calibrating ? level_code : MID;
    previous = dac;

    for (int c = 0; c < 16; c++) begin
      #(10.0);
      if (interruptions != interrupted)
        return;
      where = $sformatf("cycle %0d high phase", c);
      if (c == 3) begin
        expected = reference_decisions(calibrating, level_code);
        trials[3] = FIRST_TRIAL;
        for (int k = 1; k < 12; k++) begin
          trials[3 + k] = expected;
          for (int i = 11 - k; i >= 0; i--)
            trials[3 + k][i] = 1'b0;
          trials[3 + k][11 - k] = 1'b1;
        end
        trials[15] = MID;
      end
      check(sample == (!calibrating && c < 3), {where, ": sample"});
      check(cal_sample == (calibrating && c < 3), {where, ": cal_sample"});
      check(latch_en == (c >= 4), {where, ": latch_en"});
      check(busy == 1'b1, {where, ": busy"});
      if (c > 0)
        check(valid == 1'b0, {where, ": valid"});
      if (c == 0)
        check(dac == previous, {where, ": dac moved before the falling edge"});
      else if (c <= 3)
        check(dac == tracking, $sformatf("%s: dac %b, expected tracking code %b", where, dac, tracking));
      else
        check(dac == trials[c - 1], $sformatf("%s: dac %b, expected %b", where, dac, trials[c - 1]));

      #(PERIOD / 2);
      if (interruptions != interrupted)
        return;
      where = $sformatf("cycle %0d low phase", c);
      check(latch_en == 1'b0, {where, ": latch_en"});
      if (c < 3)
        check(dac == tracking, $sformatf("%s: dac %b, expected tracking code %b", where, dac, tracking));
      else
        check(dac == trials[c], $sformatf("%s: dac %b, expected %b", where, dac, trials[c]));

      #(PERIOD / 2 - 10.0);
    end

    #(10.0);
    if (interruptions != interrupted)
      return;
    check(valid == 1'b1 && valid_rise == begun + 16 * PERIOD, "no valid at the end of cycle 15");
    check(decisions == expected, $sformatf("decisions %b, expected %b", decisions, expected));
    check(code == expected_code(expected, coef),
          $sformatf("code %0d, expected %0d", code, expected_code(expected, coef)));
    conversions++;
  endtask

  // helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask
