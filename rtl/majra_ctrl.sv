module majra_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cal,
  input  logic [11:0] cal_level,
  input  logic        comp,
  input  logic [9:0]  sum_code,
  output logic [11:0] dac,
  output logic        sample,
  output logic        cal_sample,
  output logic        latch_en,
  output logic [11:0] decided,
  output logic [9:0]  code,
  output logic        valid,
  output logic        busy,
  output logic [11:0] decisions
);

  localparam logic [11:0] MID = 12'b1000_1010_0110;
  localparam logic [11:0] FIRST_TRIAL = 12'b1000_0000_0000;
  localparam logic [3:0] TRACK_LAST = 4'd2;
  localparam logic [3:0] FIRST_DECISION = 4'd4;
  localparam logic [3:0] LAST_CYCLE = 4'd15;

  // the always-on synchroniser's two stages count as the first two of the
  // five wake cycles, so tracking starts five full cycles after the first
  // rising edge that sees the release of power-down
  localparam logic [3:0] WAKE_LAST = 4'd3;

  typedef enum logic [1:0] {
    WAKE,
    IDLE,
    CONVERT
  } state_t;

  state_t      state;
  logic [3:0]  cycle;
  logic        cal_mode;
  logic [11:0] level;
  logic        gate;

  // sequencing on the rising edge
  // rst_n is the always-on synchroniser's output, asserted at once by power-down
  // or reset and released just after a rising edge of clk
  logic finishing;
  logic begin_conversion;

  assign finishing = (state == CONVERT) && (cycle == LAST_CYCLE);
  assign begin_conversion = start && ((state == IDLE) || finishing ||
                                      ((state == WAKE) && (cycle == WAKE_LAST)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAKE;
      cycle <= 4'd0;
      cal_mode <= 1'b0;
      level <= 12'd0;
      sample <= 1'b0;
      cal_sample <= 1'b0;
      busy <= 1'b0;
      valid <= 1'b0;
      code <= 10'd0;
      decisions <= 12'd0;
    end else begin
      if (finishing) begin
        code <= sum_code;
        decisions <= decided;
      end
      valid <= finishing;

      if (begin_conversion) begin
        state <= CONVERT;
        cycle <= 4'd0;
        cal_mode <= cal;
        level <= cal_level;
        sample <= ~cal;
        cal_sample <= cal;
        busy <= 1'b1;
      end else begin
        case (state)
          WAKE:
            if (cycle == WAKE_LAST)
              state <= IDLE;
            else
              cycle <= cycle + 4'd1;
          CONVERT:
            if (finishing) begin
              state <= IDLE;
              busy <= 1'b0;
            end else begin
              cycle <= cycle + 4'd1;
              if (cycle == TRACK_LAST) begin
                sample <= 1'b0;
                cal_sample <= 1'b0;
              end
            end
          default: ;
        endcase
      end
    end
  end

  // trials and decisions on the falling edge
  // in calibration mode the level reaches the DAC at the falling edge of
  // cycle 0, because each DAC bit is a single falling-edge register to keep
  // the bottom plates free of glitches
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac <= MID;
      gate <= 1'b0;
      decided <= 12'd0;
    end else if (state == CONVERT) begin
      gate <= (cycle >= FIRST_DECISION - 4'd1) && (cycle != LAST_CYCLE);
      if (cycle == 4'd0)
        dac <= cal_mode ? level : MID;
      else if (cycle == FIRST_DECISION - 4'd1)
        dac <= FIRST_TRIAL;
      else if (cycle == LAST_CYCLE) begin
        decided <= {dac[11:1], ~comp};
        dac <= MID;
      end else if (cycle >= FIRST_DECISION) begin
        dac[LAST_CYCLE - cycle] <= ~comp;
        dac[LAST_CYCLE - cycle - 4'd1] <= 1'b1;
      end
    end else begin
      gate <= 1'b0;
      dac <= MID;
    end
  end

  // comparator clock, gated while the clock is low
  assign latch_en = clk & gate;

endmodule
