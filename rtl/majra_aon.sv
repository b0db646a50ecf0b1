// The same kit cells, instance for instance, as power_gating and
// output_isolation in the transistor netlist, without the header and its
// drive. They run from VDDD and are compiled with the kit's functional models.
module majra_aon (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        pd,
  output wire        released,
  input  wire [11:0] gated_dac,
  input  wire        gated_sample,
  input  wire        gated_cal_sample,
  input  wire        gated_latch_en,
  input  wire [9:0]  gated_code,
  input  wire        gated_valid,
  input  wire        gated_busy,
  input  wire [11:0] gated_decisions,
  output wire [11:0] dac,
  output wire        sample,
  output wire        cal_sample,
  output wire        latch_en,
  output wire [9:0]  code,
  output wire        valid,
  output wire        busy,
  output wire [11:0] decisions
);

  localparam logic [11:0] MID = 12'b1000_1010_0110;

  // release synchroniser
  wire tie_high;
  wire tie_low;
  wire clear_n;
  wire first_stage;

  sky130_fd_sc_hd__conb_1 tie (.HI(tie_high), .LO(tie_low));
  sky130_fd_sc_hd__nor2b_1 clear (.A(pd), .B_N(rst_n), .Y(clear_n));
  sky130_fd_sc_hd__dfrtp_1 sync_first (.CLK(clk), .D(tie_high), .RESET_B(clear_n), .Q(first_stage));
  sky130_fd_sc_hd__dfrtp_1 sync_second (.CLK(clk), .D(first_stage), .RESET_B(clear_n), .Q(released));

  // isolation towards the analog part
  wire awake;

  sky130_fd_sc_hd__buf_2 awake_buf (.A(released), .X(awake));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 iso_sample (.A(gated_sample), .SLEEP_B(awake), .X(sample));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 iso_cal (.A(gated_cal_sample), .SLEEP_B(awake), .X(cal_sample));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 iso_latch (.A(gated_latch_en), .SLEEP_B(awake), .X(latch_en));

  for (genvar i = 0; i < 12; i++) begin : gen_dac
    if (MID[i]) begin : high
      sky130_fd_sc_hd__lpflow_inputiso1n_1 iso (.A(gated_dac[i]), .SLEEP_B(awake), .X(dac[i]));
    end else begin : low
      sky130_fd_sc_hd__lpflow_inputiso0n_1 iso (.A(gated_dac[i]), .SLEEP_B(awake), .X(dac[i]));
    end
  end

  // isolation at the pins
  wire pins_awake;

  sky130_fd_sc_hd__buf_2 pins_awake_buf (.A(released), .X(pins_awake));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 iso_busy (.A(gated_busy), .SLEEP_B(pins_awake), .X(busy));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 iso_valid (.A(gated_valid), .SLEEP_B(pins_awake), .X(valid));

  for (genvar i = 0; i < 10; i++) begin : gen_code
    sky130_fd_sc_hd__lpflow_inputiso0n_1 iso (.A(gated_code[i]), .SLEEP_B(pins_awake), .X(code[i]));
  end

  for (genvar i = 0; i < 12; i++) begin : gen_decision
    sky130_fd_sc_hd__lpflow_inputiso0n_1 iso (.A(gated_decisions[i]), .SLEEP_B(pins_awake), .X(decisions[i]));
  end

endmodule
