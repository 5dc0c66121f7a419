`timescale 1ns / 1ps
// hf_ctrl keeps the best of each level's four slices converting and measures one slice at a
// time. A measurement discharges VCAL, charges it from VSTIM and counts falling edges until the
// slice flips; the error against the level's ideal count ranks the slice, and the level's pick
// follows the best rank, always make-before-break. Conversion selects each level's picked
// decision and counts ones to D, two falling edges after the slices' rise.
module hf_ctrl (
  input  logic              CLK,
  input  logic              RST_N,
  input  logic              CAL_EN,
  input  logic              CAL_HOLD,
  input  logic [3:0]        CAL_LEVEL,
  input  logic [59:0]       Q,
  output logic [59:0]       EN,
  output logic [59:0]       SEL,
  output logic              CHG,
  output logic              DIS,
  output logic [3:0]        D,
  output logic [5:0]        st_slice,
  output logic [9:0]        st_count,
  output logic signed [9:0] st_error,
  output logic [29:0]       st_pick,
  output logic              st_valid,
  output logic              st_saturated
);

  import hf_pins_pkg::*;

  localparam logic [1:0] CAND_L = 2'd0;
  localparam logic [1:0] CAND_A = 2'd1;
  localparam logic [1:0] CAND_B = 2'd2;
  localparam logic [1:0] CAND_H = 2'd3;

  // reset release
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  assign rst_n = reset_sync[1];

  // Control input synchronisers, read in IDLE and CLEAR only. They are clocked from RANKED on:
  // RANKED takes three edges, so both stages have moved twice before a state reads them, and
  // what they hold is what free-running stages would hold.
  typedef enum logic [3:0] {
    IDLE, START, SUB_WAIT, SELECT, DISCHARGE, CHARGE, RANKED, RESTORE_WAIT, CLEAR
  } state_t;
  state_t state;

  logic [1:0] cal_en_sync, cal_hold_sync;
  logic [3:0] level_meta, level_sync;
  logic       sync_clk;

  hf_ctrl_clock_gate #(.STRONG(1'b1)) sync_gate (
    .CLK(CLK), .ENABLE(state == IDLE || state == RANKED || state == RESTORE_WAIT || state == CLEAR),
    .GCLK(sync_clk));

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) begin
      cal_en_sync   <= 2'b00;
      cal_hold_sync <= 2'b00;
      level_meta    <= 4'd0;
      level_sync    <= 4'd0;
    end else begin
      cal_en_sync   <= {cal_en_sync[0], CAL_EN};
      cal_hold_sync <= {cal_hold_sync[0], CAL_HOLD};
      level_meta    <= CAL_LEVEL;
      level_sync    <= level_meta;
    end

  logic cal_enabled, cal_run;
  assign cal_enabled = cal_en_sync[1];
  assign cal_run     = cal_en_sync[1] & ~cal_hold_sync[1];

  // loop position: written in IDLE and CLEAR only, so it shares the synchronisers' gate
  logic [3:0] level_index;
  logic [1:0] cur_order;

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) begin
      level_index <= 4'd0;
      cur_order   <= 2'd0;
    end else if (state == IDLE) begin
      if (!cal_enabled) begin
        level_index <= 4'd0;
        cur_order   <= 2'd0;
      end else if (cal_run && level_sync != 4'd0 && level_index != level_sync - 4'd1) begin
        level_index <= level_sync - 4'd1;
        cur_order   <= 2'd0;
      end
    end else if (state == CLEAR) begin
      if (cur_order == 2'd3) begin
        cur_order <= 2'd0;
        if (level_sync != 4'd0)        level_index <= level_sync - 4'd1;
        else if (level_index == 4'd14) level_index <= 4'd0;
        else                           level_index <= level_index + 4'd1;
      end else
        cur_order <= cur_order + 2'd1;
    end

  // registers
  logic [9:0]       count;
  logic [1:0]       aux;
  logic [14:0]      therm_q;
  logic [7:0]       flip_q;
  logic [14:0][1:0] pick;
  logic [59:0]      measured, saturated;
  logic [59:0][9:0] rank_error;
  logic signed [14:0] err8;

  // current slice
  logic [1:0] cur_cand;
  logic [5:0] base, cur_slice;
  logic [1:0] level_pick;

  always_comb begin
    case (cur_order)
      2'd0:    cur_cand = CAND_A;
      2'd1:    cur_cand = CAND_B;
      2'd2:    cur_cand = CAND_L;
      default: cur_cand = CAND_H;
    endcase
    base        = {level_index, 2'b00};
    cur_slice   = base | {4'd0, cur_cand};
    level_pick  = pick[level_index];
  end

  // ranking of the current level
  function automatic logic [11:0] rank_key(input logic [1:0] cand, input logic is_measured,
                                           input logic is_saturated, input logic [9:0] error);
    logic       tap;
    logic [2:0] rank_class;
    logic [8:0] mag;
    tap = (cand == CAND_A) || (cand == CAND_B);
    mag = error[9] ? 9'(-error) : error[8:0];
    if (!is_measured)       rank_class = tap ? 3'd1 : 3'd4;
    else if (!is_saturated) rank_class = 3'd0;
    else                    rank_class = tap ? 3'd2 : 3'd3;
    return {rank_class, is_measured ? mag : 9'd0};
  endfunction

  // A beats B and L beats H on a tie, then the tap pair beats the side pair: the order A B L H
  function automatic logic [1:0] best_of(input logic [3:0][11:0] keys);
    logic [1:0]  tap, side;
    logic [11:0] tap_key, side_key;
    tap      = (keys[CAND_B] < keys[CAND_A]) ? CAND_B : CAND_A;
    tap_key  = (keys[CAND_B] < keys[CAND_A]) ? keys[CAND_B] : keys[CAND_A];
    side     = (keys[CAND_H] < keys[CAND_L]) ? CAND_H : CAND_L;
    side_key = (keys[CAND_H] < keys[CAND_L]) ? keys[CAND_H] : keys[CAND_L];
    return (side_key < tap_key) ? side : tap;
  endfunction

  // The level's keys and bests are registered: a decision reads them two edges after the
  // level or a rank changes, which keeps the 60-slice select and the compares in separate cycles.
  logic [3:0][11:0] level_keys, keys_q, keys_other;
  logic [1:0]       best_any, best_other;

  always_comb
    for (int c = 0; c < 4; c++)
      level_keys[c] = rank_key(c[1:0], measured[base + c], saturated[base + c], rank_error[base + c]);

  always_comb begin
    keys_other = keys_q;
    keys_other[cur_cand] = 12'hfff;
  end

  // measurement
  logic        [IDEAL_BITS-1:0] ideal8;
  logic        [BOUND_BITS-1:0] bound8;
  logic signed [14:0]           neg_bound8;
  logic        [9:0]            late_count;
  logic signed [9:0]            error8;
  logic                         flipped, late, early, result, clipped;

  // written in START and RANKED only: behind clock gates
  logic lvl_clk, late_clk;
  hf_ctrl_clock_gate lvl_gate (.CLK(CLK), .ENABLE(state == START || state == RANKED), .GCLK(lvl_clk));

  always_ff @(posedge lvl_clk or negedge rst_n)
    if (!rst_n) begin
      keys_q     <= '0;
      best_any   <= CAND_A;
      best_other <= CAND_B;
      ideal8     <= '0;
      bound8     <= '0;
      neg_bound8 <= '0;
      aux        <= CAND_A;
    end else begin
      // the substitute in START, the best after a measurement in RANKED
      if (state == START && count == 10'd2 && level_pick == cur_cand)
        aux <= best_other;
      else if (state == RANKED && count == 10'd2 && best_any != level_pick)
        aux <= best_any;
      keys_q     <= level_keys;
      best_any   <= best_of(keys_q);
      best_other <= best_of(keys_other);
      ideal8     <= N_IDEAL8[level_index * IDEAL_BITS +: IDEAL_BITS];
      bound8     <= N_2LSB8[level_index * BOUND_BITS +: BOUND_BITS];
      neg_bound8 <= -$signed({5'd0, N_2LSB8[level_index * BOUND_BITS +: BOUND_BITS]});
    end

  // late_count starts the compare in the result's path, which behind lvl_gate's tree (3.6 ns at
  // the slow corner) reached the slice gates 1 ns late: its own gate drives it without a tree
  hf_ctrl_clock_gate #(.STRONG(1'b1)) late_gate (
    .CLK(CLK), .ENABLE(state == START || state == RANKED), .GCLK(late_clk));

  always_ff @(posedge late_clk or negedge rst_n)
    if (!rst_n) late_count <= '0;
    else        late_count <= N_LATE[level_index * COUNTER_BITS +: COUNTER_BITS];


  // err8 runs with the count (8 count - ideal8), so no subtractor sits in the result's path
  always_comb begin
    flipped = |flip_q;
    late    = count >= late_count;
    early   = err8 <= neg_bound8;
    result  = (state == CHARGE) && (count != 10'd0) && (flipped || late);
    clipped = late || early;
    if (late)       error8 = $signed(bound8);
    else if (early) error8 = -$signed(bound8);
    else            error8 = err8[9:0];
  end

  // sequence
  always_ff @(negedge CLK or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      count     <= 10'd0;
      CHG       <= 1'b0;
      DIS       <= 1'b1;
      st_valid  <= 1'b0;
    end else begin
      st_valid <= 1'b0;
      case (state)
        IDLE:
          if (cal_run) begin
            count <= 10'd0;
            state <= START;
          end
        START:
          if (count != 10'd2)
            count <= count + 10'd1;
          else if (level_pick == cur_cand) begin
            count <= 10'd0;
            state <= SUB_WAIT;
          end else
            state <= SELECT;
        // the substitute's first two clocked decisions are not used: it is enabled at count 0,
        // clocked on the next two rises, and the pick moves to it only at count 2, so the code
        // reads its third
        SUB_WAIT:
          if (count == 10'd2) state <= SELECT;
          else                count <= count + 10'd1;
        SELECT: begin
          count <= 10'd0;
          state <= DISCHARGE;
        end
        DISCHARGE:
          if (count == 10'(DIS_CYCLES - 1)) begin
            CHG   <= 1'b1;
            DIS   <= 1'b0;
            count <= 10'd0;
            state <= CHARGE;
          end else
            count <= count + 10'd1;
        CHARGE:
          if (result) begin
            CHG      <= 1'b0;
            DIS      <= 1'b1;
            st_valid <= 1'b1;
            count    <= 10'd0;
            state    <= RANKED;
          end else begin
            count <= count + 10'd1;
          end
        RANKED:
          if (count != 10'd2)
            count <= count + 10'd1;
          else if (best_any != level_pick) begin
            count <= 10'd0;
            state <= RESTORE_WAIT;
          end else
            state <= CLEAR;
        RESTORE_WAIT:
          if (count == 10'd1) state <= CLEAR;
          else                count <= count + 10'd1;
        CLEAR:
          state <= IDLE;
        default: state <= IDLE;
      endcase
    end

  // err8 moves only from the last discharge edge through the charge; a tree of its own drew
  // more than the gate saved
  logic err_clk;
  hf_ctrl_clock_gate #(.STRONG(1'b1)) err_gate (
    .CLK(CLK), .ENABLE(state == CHARGE || (state == DISCHARGE && count == 10'(DIS_CYCLES - 1))),
    .GCLK(err_clk));

  always_ff @(posedge err_clk or negedge rst_n)
    if (!rst_n)                  err8 <= '0;
    else if (state == DISCHARGE) err8 <= -$signed({2'b00, ideal8});
    else if (!result)            err8 <= err8 + 15'sd8;

  // Slice enables, selects and picks: written a few edges a measurement, always in the level
  // under calibration. One clock gate a level, whose enable covers every write below; each gate
  // drives its level's ten registers without a tree of its own (flow/pre_cts.tcl); dlclkp_1 took
  // 1.4 ns to swing that load at the slow corner and held EN and SEL late at the slices. The levels' blocks write
  // their own bits of EN, SEL and pick, hence plain always blocks.
  logic slice_write;

  always_comb
    case (state)
      START:        slice_write = count == 10'd2 && level_pick == cur_cand;
      SUB_WAIT:     slice_write = count == 10'd2;
      RESTORE_WAIT: slice_write = count == 10'd1;
      SELECT:       slice_write = 1'b1;
      CHARGE:       slice_write = result;
      RANKED:       slice_write = count == 10'd2 && best_any != level_pick;
      CLEAR:        slice_write = 1'b1;
      default:      slice_write = 1'b0;
    endcase

  for (genvar k = 0; k < LEVELS; k++) begin : slice_bank
    logic slice_clk;
    hf_ctrl_clock_gate #(.STRONG(1'b1)) slice_gate (
      .CLK(CLK), .ENABLE(slice_write && level_index == 4'(k)), .GCLK(slice_clk));
    // each block writes its level's part of EN and SEL as a whole, so that synthesis sees one
    // driver for each bit
    logic [3:0] en_next, sel_next;

    always_comb begin
      en_next  = EN[4 * k +: 4];
      sel_next = SEL[4 * k +: 4];
      case (state)
        START:
          if (count == 10'd2 && level_pick == cur_cand) en_next[best_other] = 1'b1;
        SELECT: begin
          sel_next[cur_cand] = 1'b1;
          en_next[cur_cand]  = 1'b1;
        end
        CHARGE:
          if (result) sel_next[cur_cand] = 1'b0;
        RANKED:
          if (count == 10'd2 && best_any != level_pick) en_next[best_any] = 1'b1;
        CLEAR:
          for (int c = 0; c < 4; c++) en_next[c] = (c[1:0] == level_pick);
        default: ;
      endcase
    end

    always @(posedge slice_clk or negedge rst_n)
      if (!rst_n) begin
        pick[k]         <= CAND_A;
        EN[4 * k +: 4]  <= 4'b0010;
        SEL[4 * k +: 4] <= 4'b0000;
      end else begin
        EN[4 * k +: 4]  <= en_next;
        SEL[4 * k +: 4] <= sel_next;
        if ((state == SUB_WAIT && count == 10'd2) || (state == RESTORE_WAIT && count == 10'd1))
          pick[k] <= aux;
      end
  end

  // Ranks: written at a result only. One gate on CLK passes the result's edge; behind it one gate
  // a slice picks the slice's 12 registers, so the 60 slice gates see a clock edge once a
  // measurement rather than every cycle.
  logic result_clk;
  hf_ctrl_clock_gate result_gate (.CLK(CLK), .ENABLE(result), .GCLK(result_clk));

  for (genvar i = 0; i < 60; i++) begin : rank_bank
    logic rank_clk;
    hf_ctrl_clock_gate #(.FALLING(1'b0)) rank_gate (.CLK(result_clk), .ENABLE(cur_slice == 6'(i)),
                                                    .GCLK(rank_clk));
    always_ff @(posedge rank_clk or negedge rst_n)
      if (!rst_n) begin
        measured[i]   <= 1'b0;
        saturated[i]  <= 1'b0;
        rank_error[i] <= '0;
      end else begin
        measured[i]   <= 1'b1;
        saturated[i]  <= clipped;
        rank_error[i] <= error8;
      end
  end

  // The status port launches from a gate of its own on CLK, not behind the rank bank's tree
  // (3.3 ns at the slow corner), which left st_count 0.01 ns to the host.
  logic status_clk;
  hf_ctrl_clock_gate #(.STRONG(1'b1)) status_gate (.CLK(CLK), .ENABLE(result), .GCLK(status_clk));

  always_ff @(posedge status_clk or negedge rst_n)
    if (!rst_n) begin
      st_slice     <= 6'd0;
      st_count     <= 10'd0;
      st_error     <= 10'sd0;
      st_saturated <= 1'b0;
    end else begin
      st_slice     <= cur_slice;
      st_count     <= count;
      st_error     <= error8;
      st_saturated <= clipped;
    end

  // conversion: the ones of the 15 picked decisions, counted as a tree to keep the path short
  function automatic logic [1:0] ones3(input logic [2:0] bits);
    return {1'b0, bits[0]} + {1'b0, bits[1]} + {1'b0, bits[2]};
  endfunction

  logic [14:0] therm;
  logic [2:0]  ones_low, ones_mid;
  logic [3:0]  ones;

  always_comb begin
    therm    = therm_q;
    ones_low = {1'b0, ones3(therm[2:0])} + {1'b0, ones3(therm[5:3])};
    ones_mid = {1'b0, ones3(therm[8:6])} + {1'b0, ones3(therm[11:9])};
    ones     = ({1'b0, ones_low} + {1'b0, ones_mid}) + {2'b00, ones3(therm[14:12])};
  end

  // Each level's picked decision is captured, and the decision of the slice on VCAL (SEL is
  // one-hot through a measurement) as the OR of eight groups of eight: 23 registers in place of
  // all 60 decisions. Q settles 1.2 ns before the fall; a 60-input OR took 2.9 ns. The registers
  // sit behind gates with no tree of their own (flow/pre_cts.tcl), whose delay is time for the
  // select: the code's registers see every fall, the flip's the falls of CHARGE, the only state
  // that reads it.
  logic        cap_clk, flip_clk;
  logic [63:0] q_sel;
  assign q_sel = {4'd0, Q & SEL};

  hf_ctrl_clock_gate #(.STRONG(1'b1)) cap_gate (.CLK(CLK), .ENABLE(1'b1), .GCLK(cap_clk));
  hf_ctrl_clock_gate #(.STRONG(1'b1)) flip_gate (.CLK(CLK), .ENABLE(state == CHARGE), .GCLK(flip_clk));

  always_ff @(posedge cap_clk or negedge rst_n)
    if (!rst_n) begin
      therm_q <= 15'd0;
      D       <= 4'd0;
    end else begin
      for (int k = 0; k < LEVELS; k++) therm_q[k] <= Q[4 * k + pick[k]];
      D <= ones;
    end

  always_ff @(posedge flip_clk or negedge rst_n)
    if (!rst_n) flip_q <= 8'd0;
    else        for (int g = 0; g < 8; g++) flip_q[g] <= |q_sel[8 * g +: 8];

  assign st_pick = pick;

endmodule
