`timescale 1ns / 1ps
// hf_ctrl with one input and one output vector, for ngspice's d_cosim
module hf_ctrl_cosim (
  input  logic [67:0]  in_bits,
  output logic [153:0] out_bits
);

  // in_bits: CLK RST_N CAL_EN CAL_HOLD CAL_LEVEL[3:0] Q[59:0], bit 0 first
  logic [59:0] en, sel;
  logic        chg, dis, st_valid, st_saturated;
  logic [3:0]  d;
  logic [5:0]  st_slice;
  logic [9:0]  st_count;
  logic [9:0]  st_error;
  logic [29:0] st_pick;

  hf_ctrl logic_core (
    .CLK(in_bits[0]), .RST_N(in_bits[1]), .CAL_EN(in_bits[2]), .CAL_HOLD(in_bits[3]),
    .CAL_LEVEL(in_bits[7:4]), .Q(in_bits[67:8]),
    .EN(en), .SEL(sel), .CHG(chg), .DIS(dis), .D(d),
    .st_slice(st_slice), .st_count(st_count), .st_error(st_error), .st_pick(st_pick),
    .st_valid(st_valid), .st_saturated(st_saturated)
  );

  // out_bits: EN[59:0] SEL[59:0] CHG DIS D[3:0] st_valid st_saturated st_slice[5:0]
  // st_count[9:0] st_error[9:0], bit 0 first. The picks are left out: between measurements
  // EN shows exactly the picked slices.
  assign out_bits = {st_error, st_count, st_slice, st_saturated, st_valid, d, dis, chg, sel, en};

endmodule
