`timescale 1ns / 1ps
// Self-checking bench of hf_ctrl around the real-number model of the core (model/hf_model.sv)
module tb_hf_ctrl;

  localparam real PERIOD  = 10.0;
  localparam int  MAX_REPORTS = 30;
  localparam int  FIRST_PASS = 60;

  // state values of hf_ctrl, for the swap window and the idle check
  localparam int STATE_IDLE = 0;
  localparam int STATE_RESTORE_WAIT = 7;
  localparam int STATE_CLEAR = 8;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CAL_EN = 1'b0;
  logic        CAL_HOLD = 1'b0;
  logic [3:0]  CAL_LEVEL = 4'd0;
  logic [59:0] Q;
  logic [59:0] EN, SEL;
  logic        CHG, DIS;
  logic [3:0]  D;
  logic [5:0]  st_slice;
  logic [9:0]  st_count;
  logic signed [9:0] st_error;
  logic [29:0] st_pick;
  logic        st_valid, st_saturated;

  hf_ctrl dut (.*);

  // The model's parameters come from tests/logic/run.py: the pins' exponential, no noise, every
  // decision 3.5 ns after the rise; this bench writes each slice's thresholds as a case sets them.
  real vin_drive = 0.9, vcal;
  hf_model core (.CLK(CLK), .VIN(vin_drive), .EN(EN), .SEL(SEL), .CHG(CHG), .DIS(DIS), .Q(Q), .VCAL(vcal));

  always #(PERIOD / 2) CLK = ~CLK;

  // checks
  int failures = 0;
  int reports = 0;
  logic [183:0] unknown_mask = '0;
  logic checking = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (reports < MAX_REPORTS) $display("FAIL %0t: %s", $time, message);
    reports++;
  endtask

  // stimulus: VIN, set at each rise for the model, which samples it just after
  real thr [60];
  real vin_start = 0.9, vin_slope = 0.0;
  realtime vin_time = 0;

  function automatic real vin_at(input realtime t);
    return vin_start + vin_slope * (t - vin_time);
  endfunction

  always @(posedge CLK) vin_drive = vin_at($realtime);

  task automatic set_threshold(input int s, input real v);
    thr[s] = v;
    core.thr_vin[s] = v;
    core.thr_cal[s] = v;
  endtask

  // what each slice did at the last rise, for the checks: the clock gate latches EN while CLK
  // is low, as in the model
  logic [59:0] enable_latched = '0;
  logic [59:0] clocked_last = '0, vin_last = '0;
  // clocked rises in a row of each slice, up to the last one: 1 on its first after an enable
  int clocked_run [60];

  always @(CLK or EN)
    if (!CLK) enable_latched = EN;

  always @(posedge CLK) begin
    for (int s = 0; s < 60; s++)
      if (enable_latched[s] === 1'b1) begin
        clocked_last[s] = 1'b1;
        vin_last[s]     = (SEL[s] === 1'b0);
        if (clocked_run[s] < 1000) clocked_run[s]++;
      end else begin
        clocked_last[s] = 1'b0;
        vin_last[s]     = 1'b0;
        clocked_run[s]  = 0;
      end
  end

  // invariants, 1 ns after each falling edge. The code at the next fall reads pick[k] as it
  // stands now with the decision of the last rise.
  int cycle = 0;
  logic [29:0] pick_last = '0;
  logic [59:0] sel_last = '0;

  always @(negedge CLK) begin
    cycle++;
    #1;
    if (checking) begin
      logic [183:0] outputs;
      int enabled, selected;
      outputs = {EN, SEL, CHG, DIS, D, st_slice, st_count, st_error, st_pick, st_valid, st_saturated};
      if ($isunknown(outputs))
        for (int b = 0; b < 184; b++)
          if ($isunknown(outputs[b])) unknown_mask[b] = 1'b1;
      enabled  = $countones(EN);
      selected = $countones(SEL);
      if (enabled > 17) fail($sformatf("%0d slices enabled", enabled));
      else if (enabled > 16 && dut.state != STATE_RESTORE_WAIT && dut.state != STATE_CLEAR)
        fail($sformatf("%0d slices enabled outside a swap", enabled));
      if (selected > 1) fail($sformatf("%0d slices on VCAL", selected));
      if ((SEL & ~EN) != '0) fail("a selected slice is not enabled");
      if (CHG && DIS) fail("CHG and DIS both on");
      for (int k = 0; k < 15; k++) begin
        int s;
        s = 4 * k + st_pick[2 * k +: 2];
        if (!clocked_last[s]) fail($sformatf("level %0d picks slice %0d, which was not clocked", k + 1, s));
        else if (!vin_last[s]) fail($sformatf("level %0d picks slice %0d, which sampled VCAL", k + 1, s));
        else if (clocked_run[s] < 3)
          fail($sformatf("level %0d reads clocked decision %0d of slice %0d since its enable", k + 1, clocked_run[s], s));
        // make-before-break: the new pick clocked two cycles before the move, the old one
        // gated only after it
        if (EN[s] !== 1'b1) fail($sformatf("level %0d picks slice %0d, which is gated", k + 1, s));
        if (st_pick[2 * k +: 2] !== pick_last[2 * k +: 2] && clocked_run[s] < 2)
          fail($sformatf("level %0d moves its pick from slice %0d to slice %0d after %0d clocked cycles of it",
                         k + 1, 4 * k + pick_last[2 * k +: 2], s, clocked_run[s]));
      end
      // a slice goes onto VCAL only after its level's pick has moved off it
      for (int s = 0; s < 60; s++)
        if (SEL[s] === 1'b1 && sel_last[s] !== 1'b1
            && (st_pick[2 * (s / 4) +: 2] === 2'(s % 4) || pick_last[2 * (s / 4) +: 2] === 2'(s % 4)))
          fail($sformatf("slice %0d goes onto VCAL before its level's pick has moved off it", s));
    end
    pick_last = st_pick;
    sel_last  = SEL;
  end

  // sequencing helpers
  task automatic falls(input int n);
    repeat (n) @(negedge CLK);
    #1;
  endtask

  task automatic reset_dut;
    checking = 1'b0;
    CAL_EN   = 1'b0;
    CAL_HOLD = 1'b0;
    RST_N    = 1'b0;
    falls(3);
    RST_N = 1'b1;
    falls(4);
    checking = 1'b1;
  endtask

  task automatic wait_valid(input int limit, output logic seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      falls(1);
      seen = st_valid;
    end
  endtask

  task automatic wait_idle(input int limit);
    for (int i = 0; i < limit && dut.state != STATE_IDLE; i++) falls(1);
    if (dut.state != STATE_IDLE) fail("no return to idle after a measurement");
  endtask

  // conversion on a ramp, against the expected picks; one sample every other cycle
  int final_picks [15];

  task automatic ramp_check(input real from, input real to, input int samples);
    int mismatches = 0;
    falls(1);
    vin_start = from;
    vin_slope = (to - from) / (2 * samples * PERIOD);
    vin_time  = $realtime;
    for (int i = 0; i < samples; i++) begin
      real v;
      int code;
      @(posedge CLK);
      v = vin_at($realtime);
      code = 0;
      for (int k = 0; k < 15; k++) code += (v > thr[4 * k + final_picks[k]]);
      @(negedge CLK);
      @(negedge CLK);
      #1;
      if (D !== 4'(code)) begin
        mismatches++;
        fail($sformatf("code %0d at %.4f V, expected %0d", D, v, code));
      end
    end
    vin_slope = 0.0;
    $display("ramp: %0d samples, %0d mismatches", samples, mismatches);
  endtask

  // scenarios from the case file
  string case_file;
  int fd;

  initial begin
    string word, name, kind;
    int level, n_meas;
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("cases=%s", case_file)) begin
      $display("no +cases= file");
      $finish(1);
    end
    fd = $fopen(case_file, "r");
    if (fd == 0) begin
      $display("cannot open %s", case_file);
      $finish(1);
    end
    for (int s = 0; s < 60; s++) set_threshold(s, 2.0);

    // reset test: every output known three falling edges after the release
    RST_N = 1'b0;
    falls(3);
    RST_N = 1'b1;
    falls(3);
    begin
      logic [183:0] outputs;
      outputs = {EN, SEL, CHG, DIS, D, st_slice, st_count, st_error, st_pick, st_valid, st_saturated};
      for (int b = 0; b < 184; b++)
        if ($isunknown(outputs[b])) unknown_mask[b] = 1'b1;
      if (EN !== {15{4'b0010}}) fail("EN after reset is not the 15 A slices");
      if (SEL !== '0 || CHG !== 1'b0 || DIS !== 1'b1) fail("SEL, CHG or DIS wrong after reset");
    end

    while ($fscanf(fd, "%s", word) == 1) begin
      if (word != "scenario") begin
        fail($sformatf("case file: expected 'scenario', read '%s'", word));
        break;
      end
      void'($fscanf(fd, "%s %s %d %d", name, kind, level, n_meas));
      run_scenario(name, kind, level, n_meas);
    end
    $fclose(fd);

    $display("cycles = %0d", cycle);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_mask));
    $finish(0);
  end

  task automatic run_scenario(input string name, input string kind, input int level, input int n_meas);
    string word;
    int slice [];
    real slice_thr [];
    int error8 [];
    int saturated [];
    int picks [];
    real error_sum = 0.0;
    int pass_start, pass_end;
    logic seen;

    void'($fscanf(fd, "%s", word));
    for (int s = 0; s < 60; s++) begin
      real v;
      void'($fscanf(fd, "%f", v));
      set_threshold(s, v);
    end
    slice     = new[n_meas];
    slice_thr = new[n_meas];
    error8    = new[n_meas];
    saturated = new[n_meas];
    picks     = new[15 * n_meas];
    for (int i = 0; i < n_meas; i++) begin
      int number, flag, value;
      real level_thr;
      void'($fscanf(fd, "%s %d %f %d %d", word, number, level_thr, value, flag));
      if (word != "meas") fail($sformatf("case file: expected 'meas', read '%s'", word));
      slice[i]     = number;
      slice_thr[i] = level_thr;
      error8[i]    = value;
      saturated[i] = flag;
      for (int k = 0; k < 15; k++) begin
        void'($fscanf(fd, "%d", value));
        picks[15 * i + k] = value;
      end
    end
    void'($fscanf(fd, "%s", word));
    $display("scenario %s (%s, level %0d, %0d measurements)", name, kind, level, n_meas);

    reset_dut();
    pass_start = cycle;
    vin_start = 0.9;
    vin_slope = 0.0;
    CAL_LEVEL = 4'(level);
    set_threshold(slice[0], slice_thr[0]);
    CAL_EN = 1'b1;

    for (int i = 0; i < n_meas; i++) begin
      if (kind == "hold" && i == 1) begin
        // hold while the measurement is under way: it must finish, the next must not start
        wait (CHG === 1'b1);
        falls(50);
        CAL_HOLD = 1'b1;
      end
      wait_valid(1500, seen);
      if (!seen) begin
        fail($sformatf("%s: measurement %0d gave no result", name, i));
        break;
      end
      if (st_slice != 6'(slice[i]) || st_error != 10'(error8[i]) || st_saturated != 1'(saturated[i]))
        fail($sformatf("%s: measurement %0d: slice %0d error8 %0d saturated %0d, expected %0d %0d %0d",
                       name, i, st_slice, st_error, st_saturated, slice[i], error8[i], saturated[i]));
      error_sum += real'(st_error) / 8.0;
      if (i < FIRST_PASS) pass_end = cycle;
      if (i + 1 < n_meas) set_threshold(slice[i + 1], slice_thr[i + 1]);
      wait_idle(10);
      for (int k = 0; k < 15; k++)
        if (st_pick[2 * k +: 2] != 2'(picks[15 * i + k]))
          fail($sformatf("%s: after measurement %0d level %0d picks %0d, expected %0d",
                         name, i, k + 1, st_pick[2 * k +: 2], picks[15 * i + k]));
      if (kind == "ramp" && i == FIRST_PASS - 1) begin
        // the first pass after reset: every slice ranked, none saturated
        if (dut.measured !== '1 || dut.saturated !== '0)
          fail($sformatf("%s: after the first pass measured %h saturated %h", name, dut.measured, dut.saturated));
      end
      if (kind == "hold" && i == 1) begin
        repeat (1000) begin
          falls(1);
          if (SEL !== '0 || CHG !== 1'b0 || dut.state != STATE_IDLE) begin
            fail($sformatf("%s: a measurement started under CAL_HOLD", name));
            break;
          end
        end
        CAL_HOLD = 1'b0;
      end
    end

    CAL_EN = 1'b0;
    // a measurement that starts before CAL_EN has passed its synchroniser runs to its end
    falls(3);
    wait_idle(1500);
    if (kind == "phase") begin
      real mean;
      mean = error_sum / n_meas;
      $display("%s: mean error %.4f counts over %0d phases", name, mean, n_meas);
      if (mean > 0.05 || mean < -0.05) fail($sformatf("%s: mean error %.4f counts", name, mean));
    end
    if (kind == "ramp") begin
      $display("first_pass_cycles = %0d", pass_end - pass_start);
      for (int k = 0; k < 15; k++) final_picks[k] = picks[15 * (n_meas - 1) + k];
      ramp_check(0.69, 1.11, 1400);
    end
  endtask

endmodule
