`timescale 1ns / 1ps
// Clock gate for registers that work on the falling edge of CLK
module hf_ctrl_clock_gate (
  input  logic CLK,
  input  logic ENABLE,
  output logic GCLK_FALL
);

  // GCLK_FALL rises at each falling edge of CLK at which ENABLE is high. The kit's gate
  // (dlclkp) is built for rising edges, so it gates the inverted clock.
  logic clk_fall;
  assign clk_fall = ~CLK;

`ifdef OPENROAD_CLKGATE
  OPENROAD_CLKGATE gate (.CK(clk_fall), .E(ENABLE), .GCK(GCLK_FALL));
`else
  logic enable_latched;
  always_latch
    if (!clk_fall) enable_latched <= ENABLE;
  assign GCLK_FALL = clk_fall & enable_latched;
`endif

endmodule
