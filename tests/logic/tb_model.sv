`timescale 1ns / 1ps

module tb_model #(parameter real TIMEOUT = 80000.0);

`define MODEL_COMPARATOR
`include "harness.svh"

  localparam int CONVERSIONS = 24;
  // least distance in volts from a trial to the comparator's threshold, so that the
  // expected decisions cannot hinge on the order of a floating-point sum
  localparam real EDGE_MARGIN = 0.25e-3;
  localparam real DESIGN_SUM = 1023.75;

  real vin = 0.0;

  majra_model model (
    .vin        (vin),
    .sample     (sample),
    .cal_sample (cal_sample),
    .latch_en   (latch_en),
    .dac        (dac),
    .comp       (comp)
  );

  // model values, read from the same file as the model
  real vref = 0.0;
  real c_total = 0.0;
  real capacitance [12];
  real threshold = 0.0;
  real noise = -1.0;
  real temperature = -1.0;
  real step [12];
  real half_range;

  task automatic read_model();
    string path;
    string name;
    string digits;
    real   value;
    real   total;
    int    file;
    int    index;

    foreach (capacitance[i])
      capacitance[i] = 0.0;
    if (!$value$plusargs("model=%s", path))
      $fatal(1, "tb_model: no +model=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_model: cannot open %s", path);
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      digits = name.substr(7, name.len() - 1);
      index = (name.len() > 7 && name.substr(0, 6) == "weight_") ? digits.atoi() : 0;
      if (name == "vref")
        vref = value;
      else if (name == "c_total")
        c_total = value;
      else if (name == "offset")
        threshold = value;
      else if (name == "noise")
        noise = value;
      else if (name == "temperature")
        temperature = value;
      else if (index >= 1 && index <= 12)
        capacitance[12 - index] = value;
    end
    $fclose(file);

    // the expected transfer is exact only without noise
    check(noise == 0.0 && temperature == 0.0, "the model file must set noise and temperature to 0");
    check(vref > 0.0 && c_total > 0.0, "the model file has no vref or c_total");

    total = 0.0;
    foreach (capacitance[i]) begin
      check(capacitance[i] > 0.0, $sformatf("weight %0d is missing", 12 - i));
      step[i] = 2.0 * vref * capacitance[i] / c_total;
      total += capacitance[i];
    end
    half_range = vref * total / c_total;

    // coefficients of the model's own weights, scaled to the design sum, in quarters
    for (int i = 0; i < 12; i++)
      coef[12*i +: 12] = 12'(int'($floor(4.0 * DESIGN_SUM * capacitance[i] / total + 0.5)));
  endtask

  // ideal SAR in real arithmetic over the model's steps
  real sampled_vin = 0.0;

  always @(negedge sample) sampled_vin = vin;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real level_input(input logic [11:0] level_code);
    real total = 0.0;
    for (int i = 0; i < 12; i++)
      total += (real'(MID[i]) - real'(level_code[i])) * step[i];
    return total;
  endfunction

  function automatic logic [11:0] reference_decisions(input bit calibrating, input logic [11:0] level_code);
    logic [11:0] bits;
    real input_volts;
    real difference;
    real margin;

    input_volts = calibrating ? level_input(level_code) : sampled_vin;
    bits = 12'd0;
    margin = vref;
    for (int i = 11; i >= 0; i--) begin
      bits[i] = 1'b1;
      difference = input_volts;
      for (int j = 0; j < 12; j++)
        difference += (real'(bits[j]) - real'(MID[j])) * step[j];
      if (magnitude(difference - threshold) < margin)
        margin = magnitude(difference - threshold);
      bits[i] = difference <= threshold;
    end

    // a function cannot call check, so the count is kept here
    if (margin < EDGE_MARGIN) begin
      failures++;
      $display("FAIL at %0.1f ns: input %0.6f V lies %0.3f mV from a decision edge", $realtime, input_volts, margin * 1e3);
    end
    return bits;
  endfunction

  // stimulus of each conversion begun, cut short or not
  real         inputs [CONVERSIONS] = '{
    0.0015, -1.552, 1.554, -1.109, 1.109, -0.665, 0.665, -0.222, 0.223, 1.86, -1.86,
    0.45, 0.0, 0.0, 0.0, 0.0, -0.9, 1.3, 0.0, -0.9, 0.45, 1.3, -0.222, 0.665
  };
  bit          calibrating [CONVERSIONS] = '{
    0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
    0, 1, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0
  };
  logic [11:0] levels [CONVERSIONS] = '{
    MID, MID, MID, MID, MID, MID, MID, MID, MID, MID, MID,
    MID, 12'b0011_0110_1100, 12'b1011_1111_0000, 12'b1110_1110_0101, MID,
    MID, MID, 12'b1100_1101_1001, MID, MID, MID, MID, MID
  };

  // inputs and the next conversion's mode, 20 ns into each tracking phase
  int started = 0;

  always @(posedge sample or posedge cal_sample) begin
    started++;
    #20;
    vin = inputs[started - 1];
    if (started < CONVERSIONS) begin
      cal = calibrating[started];
      cal_level = levels[started];
    end
  end

  // conversions cut short by power-down or reset
  int cut [$];
  int valids_at_cut;

  task automatic cut_short(input string what);
    cut.push_back(started - 1);
    interruptions++;
    valids_at_cut = valids;
    #1 check(outputs_known() && !busy && !valid && !sample && !cal_sample && !latch_en && dac == MID &&
             code == 10'd0 && decisions == 12'd0, {what, ": outputs not at their reset levels"});
  endtask

  task automatic expect_no_valid_since_cut(input string what);
    check(valids == valids_at_cut, {what, ": valid from the conversion cut short"});
  endtask

  function automatic bit was_cut(input int index);
    foreach (cut[i])
      if (cut[i] == index)
        return 1'b1;
    return 1'b0;
  endfunction

  real ideal;
  int  complete;

  initial begin
    read_model();
    cal = calibrating[0];
    cal_level = levels[0];
    start = 1'b1;
    #5 rst_n = 1'b0;
    #1 watch_unknown = 1'b1;
    #100 rst_n = 1'b1;

    // normal and calibration conversions back to back
    wait (started == 14);

    // cal lowered and cal_level changed for a cycle in the decisions of calibration conversion 13
    cycles(8);
    #20 cal = 1'b0;
    cal_level = 12'hfff;
    cycles(1);
    cal = calibrating[14];
    cal_level = levels[14];

    // power-down in the tracking phase of conversion 16, with the rail off for four cycles
    wait (started == 17);
    cycles(1);
    #20 pd = 1'b1;
    cut_short("power-down in tracking");
    cycles(4);
    #1 check(!dut.powered, "the rail is still up in power-down");
    #30 pd = 1'b0;
    wait (started == 18);
    expect_no_valid_since_cut("power-down in tracking");

    // reset in the decisions of conversion 18
    wait (started == 19);
    cycles(9);
    #20 rst_n = 1'b0;
    cut_short("reset in the decisions");
    cycles(3);
    #30 rst_n = 1'b1;
    wait (started == 20);
    expect_no_valid_since_cut("reset in the decisions");

    // start lowered in the decisions of conversion 20, which must finish alone
    wait (started == 21);
    cycles(6);
    #20 start = 1'b0;
    @(posedge valid);
    cycles(12);
    check(started == 21 && !busy, "a conversion began with start low");
    #30 start = 1'b1;

    // power-down in the decisions of conversion 22
    wait (started == 23);
    cycles(7);
    #20 pd = 1'b1;
    cut_short("power-down in the decisions");
    cycles(3);
    #30 pd = 1'b0;
    wait (started == 24);
    expect_no_valid_since_cut("power-down in the decisions");
    #20 start = 1'b0;
    @(posedge valid);
    cycles(2);

    // every conversion begun finished but those cut short
    check(track_times.size() == CONVERSIONS && cut.size() == 3,
          $sformatf("%0d conversions begun, %0d cut short", track_times.size(), cut.size()));
    check(conversions == CONVERSIONS - 3 && valids == conversions,
          $sformatf("%0d conversions checked, %0d valids", conversions, valids));

    // the reference itself against the ideal line, inside the range
    complete = 0;
    for (int n = 0; n < CONVERSIONS; n++)
      if (!was_cut(n) && complete < codes_seen.size()) begin
        if (!calibrating[n] && magnitude(inputs[n]) < 0.95 * half_range) begin
          ideal = 512.0 + DESIGN_SUM * (inputs[n] - threshold) / (2.0 * half_range);
          check(magnitude(codes_seen[complete] - ideal) <= 1.0,
                $sformatf("conversion %0d: code %0d for %0.4f V, ideal %0.2f", n, codes_seen[complete], inputs[n], ideal));
        end
        complete++;
      end
    finish_bench();
  end

endmodule
