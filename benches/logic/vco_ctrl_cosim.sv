// ==============================================================================
// vco_ctrl_cosim.sv          vco_ctrl with vector ports for d_cosim
// ==============================================================================
`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first node on the top bit.
module vco_ctrl_cosim (
    input  logic [6:0] i,  // clk rst_n en_req band_wr band[2:0]
    output logic [4:0] o   // en b[2:0] ready
);

  vco_ctrl u_ctrl (
      .clk    (i[6]),
      .rst_n  (i[5]),
      .en_req (i[4]),
      .band_wr(i[3]),
      .band   (i[2:0]),
      .en     (o[4]),
      .b      (o[3:1]),
      .ready  (o[0])
  );

endmodule
