`timescale 1ns / 1ps
// hf_ctrl for ngspice's d_cosim (Icarus), ports in the harness's node order
module hf_ctrl_cosim (
  input  logic [0:31] in_a,
  input  logic [0:31] in_b,
  input  logic [0:3]  in_c,
  output logic [0:31] out_a,
  output logic [0:31] out_b,
  output logic [0:31] out_c,
  output logic [0:31] out_d,
  output logic [0:25] out_e
);

  // The Icarus shim passes at most 32 bits a port, so the vectors are cut in words. d_cosim
  // gives the first node of its list to a port's MSB, which is index 0 in these ascending
  // ranges: node k of the harness's list is bit k below.
  logic [0:67]  inputs;
  logic [0:153] outputs;

  assign inputs = {in_a, in_b, in_c};
  // Outputs leave inverted: the harness restores them with the kit's inv_1, whose two
  // transistors cost half the CPU time of a buffer's four.
  assign {out_a, out_b, out_c, out_d, out_e} = ~outputs;

  // inputs: CLK RST_N CAL_EN CAL_HOLD CAL_LEVEL0..3 Q0..59
  logic [3:0]  level;
  logic [59:0] q;

  for (genvar i = 0; i < 4; i++) begin : level_bits
    assign level[i] = inputs[4 + i];
  end
  for (genvar i = 0; i < 60; i++) begin : q_bits
    assign q[i] = inputs[8 + i];
  end

  // outputs: EN0..59 SEL0..59 CHG DIS D0..3 ST_VALID ST_SATURATED ST_SLICE0..5 ST_COUNT0..9
  // ST_ERROR0..9; the picks are left out, because between measurements EN shows them
  logic [59:0] en, sel;
  logic        chg, dis, st_valid, st_saturated;
  logic [3:0]  d;
  logic [5:0]  st_slice;
  logic [9:0]  st_count;
  logic [9:0]  st_error;
  logic [29:0] st_pick;

  hf_ctrl logic_core (
    .CLK(inputs[0]), .RST_N(inputs[1]), .CAL_EN(inputs[2]), .CAL_HOLD(inputs[3]),
    .CAL_LEVEL(level), .Q(q),
    .EN(en), .SEL(sel), .CHG(chg), .DIS(dis), .D(d),
    .st_slice(st_slice), .st_count(st_count), .st_error(st_error), .st_pick(st_pick),
    .st_valid(st_valid), .st_saturated(st_saturated)
  );

  for (genvar i = 0; i < 60; i++) begin : en_sel_bits
    assign outputs[i]      = en[i];
    assign outputs[60 + i] = sel[i];
  end
  assign outputs[120] = chg;
  assign outputs[121] = dis;
  for (genvar i = 0; i < 4; i++) begin : d_bits
    assign outputs[122 + i] = d[i];
  end
  assign outputs[126] = st_valid;
  assign outputs[127] = st_saturated;
  for (genvar i = 0; i < 6; i++) begin : slice_bits
    assign outputs[128 + i] = st_slice[i];
  end
  for (genvar i = 0; i < 10; i++) begin : count_error_bits
    assign outputs[134 + i] = st_count[i];
    assign outputs[144 + i] = st_error[i];
  end

endmodule
