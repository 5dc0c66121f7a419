`timescale 1ns / 1ps
// Clock gate: GCLK rises once at each chosen edge of CLK at which ENABLE is high
module hf_ctrl_clock_gate #(
  // 1: the falling edges of CLK (the kit's dlclkp is built for rising edges, so it gates the
  // inverted clock); 0: the rising edges, for a gate behind another gate's GCLK
  parameter bit FALLING = 1'b1,
  // 1: the kit's dlclkp_4, for a gate that drives its registers without a tree of its own
  parameter bit STRONG = 1'b0
) (
  input  logic CLK,
  input  logic ENABLE,
  output logic GCLK
);

  logic ck;
  assign ck = FALLING ? ~CLK : CLK;

`ifdef OPENROAD_CLKGATE
  if (STRONG) begin : drive4
    sky130_fd_sc_hd__dlclkp_4 latch (.CLK(ck), .GATE(ENABLE), .GCLK(GCLK));
  end else begin : drive1
    OPENROAD_CLKGATE gate (.CK(ck), .E(ENABLE), .GCK(GCLK));
  end
`else
  logic enable_latched;
  always_latch
    if (!ck) enable_latched <= ENABLE;
  assign GCLK = ck & enable_latched;
`endif

endmodule
