// ==============================================================================
// vco_ctrl_reset_tb.sv       vco_ctrl outputs known after reset
// ==============================================================================
`timescale 1ns / 1ps

module vco_ctrl_reset_tb;

  localparam real T = 31.25;  // 32 MHz
  localparam int CYCLES = 400;
  localparam int MID_RESET = 200;  // reset in the middle of the run, en and ready high
  localparam int SHORT_RESET = 300;  // reset between two edges

  logic clk = 1'b0;
  logic rst_n = 1'bx, en_req = 1'bx, band_wr = 1'bx;
  logic [2:0] band = 3'bxxx;
  logic en, ready;
  logic [2:0] b;
  integer seed = 20261225;

  vco_ctrl dut (.*);

  always #(T / 2) clk = ~clk;

  // ------------------------------------------------------------------ count
  bit counting = 1'b0, seen = 1'b0;
  int cycles = 0, unknown = 0, en_rises = 0, ready_rises = 0;

  // Icarus 13 reports $isunknown of a concatenation as 1: the reduction XOR is x instead.
  function automatic bit outputs_unknown();
    return (^{en, b, ready}) === 1'bx;
  endfunction

  always @(en, b, ready) if (counting && outputs_unknown()) seen = 1'b1;
  always @(posedge en) if (counting) en_rises++;
  always @(posedge ready) if (counting) ready_rises++;

  always @(posedge clk) begin
    if (counting) begin
      cycles++;
      if (seen || outputs_unknown()) unknown++;
      seen = 1'b0;
    end else if (rst_n === 1'b0) begin
      counting = 1'b1;  // from the first edge that the reset has seen
    end
  end

  // ------------------------------------------------------------------ stimulus
  task automatic inputs_unknown;
    en_req = 1'bx;
    band_wr = 1'bx;
    band = 3'bxxx;
  endtask

  task automatic random_inputs(input int k);
    int r;
    r = $random(seed) & 255;
    if (k >= MID_RESET - 20 && k < MID_RESET) en_req = 1'b1;  // en and ready high at the reset
    else if (r < 40) en_req = ~en_req;
    r = $random(seed) & 255;
    band_wr = (r < 48);
    r = $random(seed) & 255;
    if (band_wr) band = r[2:0];
    else if (r < 64) band = 3'bzzz;  // an undriven bus
    else if (r < 128) band = 3'bxxx;
    else if (r < 192) band = r[2:0];
  endtask

  initial begin
    #5 rst_n = 1'b0;  // inputs unknown through the reset
    @(posedge clk);
    @(posedge clk);
    #(0.3 * T) en_req = 1'b0;
    band_wr = 1'b0;
    band = 3'bzzz;
    #(0.1 * T) rst_n = 1'b1;
    for (int k = 3; k <= CYCLES; k++) begin
      @(posedge clk);
      #(0.3 * T) random_inputs(k);
      if (k == MID_RESET) begin
        #(0.3 * T) rst_n = 1'b0;
        inputs_unknown();
        #(1.5 * T) en_req = 1'b1;
        band_wr = 1'b0;
        band = 3'bzzz;
        #(0.1 * T) rst_n = 1'b1;
      end
      if (k == SHORT_RESET) begin
        #(0.1 * T) rst_n = 1'b0;
        #(0.2 * T) rst_n = 1'b1;
      end
    end
    @(posedge clk);
    $display("unknown_outputs = %0d", unknown);
    $display("reset_cycles = %0d", cycles);
    $display("reset_en_rises = %0d", en_rises);
    $display("reset_ready_rises = %0d", ready_rises);
    $finish;
  end

endmodule
