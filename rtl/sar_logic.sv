module sar_logic (
    input  logic       clk,
    input  logic       start,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       sample,
    output logic       sample_b,
    output logic       rejoin,
    output logic       compare,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic       latch_clk,
    output logic [9:0] data,
    output logic       done
);

  localparam logic [3:0] LAST_TRACK = 4'd5;
  localparam logic [3:0] LAST_BIT = 4'd15;
  localparam logic [9:0] MID_CODE = 10'b10_0000_0000;

  // power-down aborts a conversion at once, even with clk stopped
  logic state_rst_n;
  assign state_rst_n = rst_n & ~pd;

  logic       busy;
  logic [3:0] cycle;
  logic [9:0] code_p;
  logic       decision;

  assign decision = cmp_p & ~cmp_n;

  always_ff @(posedge clk or negedge state_rst_n) begin
    if (!state_rst_n) begin
      busy    <= 1'b0;
      rejoin  <= 1'b1;
      compare <= 1'b0;
      cycle   <= 4'd0;
      code_p  <= MID_CODE;
    end else if (!busy) begin
      if (start) begin
        busy   <= 1'b1;
        rejoin <= 1'b0;
        cycle  <= 4'd1;
      end
    end else begin
      cycle <= cycle + 4'd1;

      if (cycle == LAST_TRACK) begin
        rejoin  <= 1'b1;
        compare <= 1'b1;
      end

      // bit 15 - cycle was decided in the half cycle before this edge
      if (compare) begin
        for (int i = 0; i < 10; i++) begin
          if (i == 15 - cycle) code_p[i] <= ~decision;
          if (i == 14 - cycle) code_p[i] <= 1'b1;
        end
      end

      if (cycle == LAST_BIT) begin
        busy    <= 1'b0;
        compare <= 1'b0;
        cycle   <= 4'd0;
        code_p  <= MID_CODE;
      end
    end
  end

  // tracking runs from the falling edge after the start edge to the falling edge before rejoin, so the
  // switches close half a cycle after the preamplifier's gates leave the top plates and open half a
  // cycle before they join them again
  always_ff @(negedge clk or negedge state_rst_n) begin
    if (!state_rst_n) sample <= 1'b0;
    else sample <= busy && !compare && cycle != LAST_TRACK;
  end

  // data keeps the last code through power-down, only rst_n clears it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data <= 10'd0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (busy && compare && cycle == LAST_BIT) begin
        data <= {~code_p[9:1], decision};
        done <= 1'b1;
      end
    end
  end

  // the drivers invert, so a low output puts the bottom plate at vref
  assign dac_p = ~code_p;
  assign dac_n = code_p;
  assign sample_b = ~sample;

  // compare only changes while clk is high, so the gated latch clock has no glitch
  assign latch_clk = compare & ~clk;

endmodule
