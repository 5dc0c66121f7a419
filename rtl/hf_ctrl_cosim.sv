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
  // transistors cost half the CPU time of a buffer's four. DIS alone leaves true, because the
  // harness drives it through two inverters (benches/include/hf_logic.spice).
  localparam logic [0:153] TRUE_OUTPUTS = 154'(1) << (153 - 121);

  assign {out_a, out_b, out_c, out_d, out_e} = outputs ^ ~TRUE_OUTPUTS;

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

`ifdef HF_PRELOAD
  // Bench preload (typ, convert, make cal): the run starts in the charge phase of one slice of
  // level PRELOAD_LEVEL, PRELOAD_COUNT counts after CHG rose, with the level's earlier results
  // ranked and its pick converting, as the loop leaves it after substitution, select and
  // discharge. The bench starts every capacitor of the calibration network at the matching V_C.
  // CHG, DIS, EN, SEL and the picks are held at their preloaded values through reset, so the
  // discharge switch never acts on the preload, and every register that the measurement reads
  // is written as the internal reset releases.
  `include "hf_preload.svh"
  import hf_pins_pkg::*;

  localparam int BASE = 4 * (PRELOAD_LEVEL - 1);
  localparam int IDEAL8 = N_IDEAL8[(PRELOAD_LEVEL - 1) * IDEAL_BITS +: IDEAL_BITS];
  localparam int BOUND8 = N_2LSB8[(PRELOAD_LEVEL - 1) * BOUND_BITS +: BOUND_BITS];
  localparam int LATE = N_LATE[(PRELOAD_LEVEL - 1) * COUNTER_BITS +: COUNTER_BITS];
  // the loop measures A, B, L, H (cur_order 0 to 3); slices run L, A, B, H in index order
  localparam logic [7:0] ORDER_TO_CAND = 8'b11_00_10_01;
  localparam int CAND = ORDER_TO_CAND[2 * PRELOAD_ORDER +: 2];

  logic [59:0]      preload_en, preload_sel;
  logic [14:0][1:0] preload_pick;

  initial begin
    preload_en  = {LEVELS{4'b0010}};
    preload_sel = '0;
    preload_en[BASE +: 4] = 4'(PRELOAD_EN);
    preload_sel[BASE + CAND] = 1'b1;
    for (int k = 0; k < LEVELS; k++) preload_pick[k] = 2'd1;
    preload_pick[PRELOAD_LEVEL - 1] = 2'(PRELOAD_PICK);
    force logic_core.CHG  = 1'b1;
    force logic_core.DIS  = 1'b0;
    force logic_core.EN   = preload_en;
    force logic_core.SEL  = preload_sel;
    force logic_core.pick = preload_pick;
    @(posedge logic_core.rst_n);
    // past the release edge's own updates
    #0.1;
    release logic_core.CHG;
    release logic_core.DIS;
    release logic_core.EN;
    release logic_core.SEL;
    release logic_core.pick;
    logic_core.CHG         = 1'b1;
    logic_core.DIS         = 1'b0;
    logic_core.EN          = preload_en;
    logic_core.SEL         = preload_sel;
    logic_core.pick        = preload_pick;
    logic_core.state       = logic_core.CHARGE;
    logic_core.level_index = 4'(PRELOAD_LEVEL - 1);
    logic_core.cur_order   = 2'(PRELOAD_ORDER);
    logic_core.aux         = 2'(PRELOAD_AUX);
    logic_core.count       = 10'(PRELOAD_COUNT);
    logic_core.err8        = 15'(8 * PRELOAD_COUNT - IDEAL8);
    logic_core.ideal8      = IDEAL_BITS'(IDEAL8);
    logic_core.bound8      = BOUND_BITS'(BOUND8);
    logic_core.neg_bound8  = -15'(BOUND8);
    logic_core.late_count  = 10'(LATE);
    // the level's earlier results; the ranking reads them again after this measurement
    for (int c = 0; c < 4; c++) begin
      logic_core.measured[BASE + c]   = PRELOAD_MEASURED[c];
      logic_core.saturated[BASE + c]  = PRELOAD_SATURATED[c];
      logic_core.rank_error[BASE + c] = 10'(PRELOAD_ERRORS[10 * c +: 10]);
    end
    #0.1;
    logic_core.keys_q      = logic_core.level_keys;
    logic_core.best_any    = 2'(PRELOAD_PICK);
    logic_core.best_other  = 2'(PRELOAD_AUX);
  end
`endif

endmodule
