module majra_sum (
  input  logic [11:0]  decisions,
  input  logic [143:0] coef,
  output logic [9:0]   code
);

  localparam logic [11:0] MID = 12'b1000_1010_0110;

  // running sum in eighths of an output LSB, from 512 less half the LSB
  // coefficient (coef[11:0] read in eighths)
  logic signed [19:0] partial [13];
  logic signed [19:0] rounded;

  assign partial[0] = 20'sd4096 - $signed({8'd0, coef[11:0]});

  for (genvar i = 0; i < 12; i++) begin : gen_term
    logic signed [19:0] term;

    assign term = $signed({7'd0, coef[12*i +: 12], 1'b0});
    assign partial[i + 1] = (MID[i] && !decisions[i]) ? partial[i] + term :
                            (!MID[i] && decisions[i]) ? partial[i] - term :
                            partial[i];
  end

  // round half up, then clamp
  assign rounded = (partial[12] + 20'sd4) >>> 3;
  assign code = (rounded < 0) ? 10'd0 :
                (rounded > 20'sd1023) ? 10'd1023 :
                rounded[9:0];

endmodule
