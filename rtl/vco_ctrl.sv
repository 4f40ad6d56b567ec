// ==============================================================================
// vco_ctrl.sv                Enable, band and ready for rufwakevco
// ==============================================================================
`timescale 1ns / 1ps

module vco_ctrl (
    input  logic       clk,      // 32 MHz reference
    input  logic       rst_n,    // asynchronous assert, low
    input  logic       en_req,
    input  logic       band_wr,
    input  logic [2:0] band,
    output logic       en,
    output logic [2:0] b,
    output logic       ready
);

  localparam int unsigned READY_CYCLES = 10;  // 312.5 ns: start-up of 300 ns at most

  // ------------------------------------------------------------------ counters
  logic [1:0] low_cnt;  // edges seen with en low, saturating at 2
  logic [3:0] on_cnt;   // edges seen with en high, saturating at READY_CYCLES

  // ------------------------------------------------------------------ enable, ready
  // The one-shot re-arms only while EN is low (design review R11): en rises at the second
  // edge after it fell, and at the third edge after a reset, which may fall mid-cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      ready   <= 1'b0;
      low_cnt <= 2'd0;
      on_cnt  <= 4'd0;
    end else if (en) begin
      if (!en_req) begin
        en      <= 1'b0;
        ready   <= 1'b0;
        low_cnt <= 2'd1;
        on_cnt  <= 4'd0;
      end else if (on_cnt != 4'(READY_CYCLES)) begin
        on_cnt <= on_cnt + 4'd1;
        ready  <= (on_cnt == 4'(READY_CYCLES - 1));
      end
    end else if (en_req && low_cnt == 2'd2) begin
      en <= 1'b1;
    end else if (low_cnt != 2'd2) begin
      low_cnt <= low_cnt + 2'd1;
    end
  end

  // ------------------------------------------------------------------ band
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) b <= 3'd0;
    else if (band_wr) b <= band;
  end

endmodule
