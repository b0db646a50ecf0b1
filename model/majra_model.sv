`timescale 1ns / 1ps

// The converter's analog part in real numbers: bootstrapped sampling, the
// top-plate-sampled DAC of one side and its complement, and the comparator.
// Its values come from a file of "name value" lines named by +model=FILE.
module majra_model (
  input  real         vin,
  input  logic        sample,
  input  logic        cal_sample,
  input  logic        latch_en,
  input  logic [11:0] dac,
  output logic        comp
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  SCALE = 1000000;

  // block figures
  real vref = 1.8;
  real c_total = 0.0;
  real weight [12];
  real offset = 0.0;
  real noise = 0.0;
  real temperature = 300.15;
  real decide_ns = 2.0;
  int  seed = 1;

  // sampled state
  real         held = 0.0;
  logic [11:0] held_code = 12'd0;
  real         top = 0.0;
  real         drawn;

  initial begin
    string       path;
    string       name;
    real         value;
    int          file;
    int          index;
    int          slot;
    string       digits;
    logic [18:0] seen;

    comp = 1'b0;
    foreach (weight[k])
      weight[k] = 0.0;
    if (!$value$plusargs("model=%s", path))
      $fatal(1, "majra_model: no +model=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "majra_model: cannot open %s", path);

    // every value exactly once, in any order
    seen = '0;
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      digits = name.substr(7, name.len() - 1);
      index = (name.len() > 7 && name.substr(0, 6) == "weight_") ? digits.atoi() : 0;
      if (index >= 1 && index <= 12 && name == $sformatf("weight_%0d", index)) begin
        weight[12 - index] = value;
        slot = 6 + index;
      end else if (name == "vref") begin
        vref = value;
        slot = 0;
      end else if (name == "c_total") begin
        c_total = value;
        slot = 1;
      end else if (name == "offset") begin
        offset = value;
        slot = 2;
      end else if (name == "noise") begin
        noise = value;
        slot = 3;
      end else if (name == "temperature") begin
        temperature = value;
        slot = 4;
      end else if (name == "decide_ns") begin
        decide_ns = value;
        slot = 5;
      end else if (name == "seed") begin
        seed = int'(value);
        slot = 6;
      end else
        $fatal(1, "majra_model: unknown value %s in %s", name, path);
      if (seen[slot])
        $fatal(1, "majra_model: %s is given twice in %s", name, path);
      seen[slot] = 1'b1;
    end
    if (!$feof(file))
      $fatal(1, "majra_model: unreadable line after %0d values in %s", $countones(seen), path);
    $fclose(file);
    if (seen != '1 || c_total <= 0.0)
      $fatal(1, "majra_model: %s holds %0d of the 19 values, or a c_total that is not positive", path, $countones(seen));
    foreach (weight[k])
      if (weight[k] <= 0.0)
        $fatal(1, "majra_model: weight %0d is missing or not positive", 12 - k);
  end

  function automatic real normal();
    return real'($dist_normal(seed, 0, SCALE)) / SCALE;
  endfunction

  // Each side samples kT/C onto its top plates, so the differential charge
  // error is the square root of two sides' worth.
  function automatic real sampling_noise();
    return $sqrt(2.0 * BOLTZMANN * temperature / c_total) * normal();
  endfunction

  // differential top-plate voltage: the held input, less the steps of every
  // bottom plate moved since sampling, each 2 VREF C_k / C_T
  function automatic real top_plates();
    real total = held;
    for (int k = 0; k < 12; k++)
      total += 2.0 * vref * weight[k] / c_total * (real'(dac[k]) - real'(held_code[k]));
    return total;
  endfunction

  // sampling on the input, or on VCM in calibration with the level on the DAC
  always @(negedge sample) begin
    held = vin + sampling_noise();
    held_code = dac;
  end

  always @(negedge cal_sample) begin
    held = sampling_noise();
    held_code = dac;
  end

  // decision, held until the next
  // a trial whose top plates rise above the offset is too large
  always @(posedge latch_en) begin
    top = top_plates();
    drawn = noise * normal();
    #(decide_ns) comp = top > offset + drawn;
  end

endmodule
