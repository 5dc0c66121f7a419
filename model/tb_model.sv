`timescale 1ns / 1ps
// hf_ctrl around the real-number model of the core, at 100 MHz.
// +mode=levels: the loop on levels 1, 8 and 15 in turn, four measurements each, printing each
// result and the level's pick. +mode=sine: the first pass over all 60 slices, then a coherent
// sine recorded with the calibration held and again with it running. +mode=ramp: the first
// pass, then a slow staircase over the full scale with the calibration held.
module tb_model;

  localparam real PERIOD = 10.0;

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
  real         vin = 0.9;
  real         vcal;

  hf_ctrl dut (.*);
  hf_model core (.CLK(CLK), .VIN(vin), .EN(EN), .SEL(SEL), .CHG(CHG), .DIS(DIS), .Q(Q), .VCAL(vcal));

  always #(PERIOD / 2) CLK = ~CLK;

  int cycle = 0;
  always @(negedge CLK) cycle++;

  task automatic falls(input int n);
    repeat (n) @(negedge CLK);
    #1;
  endtask

  task automatic reset_dut;
    RST_N = 1'b0;
    falls(3);
    RST_N = 1'b1;
    falls(4);
  endtask

  task automatic wait_idle(input int limit);
    for (int i = 0; i < limit && dut.state != dut.IDLE; i++) falls(1);
    if (dut.state != dut.IDLE) begin
      $display("error: no return to idle");
      $finish(1);
    end
  endtask

  // one level's four measurements
  task automatic measure_level(input int level, input int next);
    int seen = 0;
    CAL_LEVEL = 4'(level);
    for (int i = 0; i < 3000 && seen < 4; i++) begin
      falls(1);
      if (st_valid) begin
        if (st_slice / 4 + 1 != level) begin
          $display("error: level %0d's loop measured slice %0d", level, st_slice);
          $finish(1);
        end
        $display("result %0d %0d %0d %0d", st_slice, st_count, st_error, st_saturated);
        seen++;
        // the loop moves on at its next idle state, so the next level (or the hold) is set now
        if (seen == 4 && next == 0) CAL_HOLD = 1'b1;
        else if (seen == 4)         CAL_LEVEL = 4'(next);
      end
    end
    if (seen < 4) begin
      $display("error: level %0d gave %0d results", level, seen);
      $finish(1);
    end
    wait_idle(20);
    $display("pick %0d %0d", level, st_pick[2 * (level - 1) +: 2]);
  endtask

  // coherent sine: cycles samples, periods whole periods; VIN is set at each fall to its value
  // at the next sampling instant
  real amplitude = 0.199, centre = 0.9, sample_delay = 0.3;
  int  record_cycles = 4096, periods = 127;
  real ramp_low = 0.69, ramp_high = 1.11;
  int  ramp_steps = 4200;
  bit  sine_on = 1'b0;

  always @(negedge CLK)
    if (sine_on)
      vin = centre + amplitude * $sin(2.0 * 3.14159265358979 * periods / record_cycles / PERIOD
                                      * ($realtime + PERIOD / 2 + sample_delay));

  task automatic record(input string path);
    int fd;
    fd = $fopen(path, "w");
    // the code of each sample, two falls after its rise
    falls(2);
    for (int i = 0; i < record_cycles; i++) begin
      $fdisplay(fd, "%0d", D);
      falls(1);
    end
    $fclose(fd);
  endtask

  initial begin
    string mode, folder;
    if (!$value$plusargs("mode=%s", mode)) mode = "levels";
    if (!$value$plusargs("out=%s", folder)) folder = ".";
    void'($value$plusargs("record_cycles=%d", record_cycles));
    void'($value$plusargs("periods=%d", periods));
    reset_dut();

    if (mode == "levels") begin
      CAL_LEVEL = 4'd1;
      CAL_EN = 1'b1;
      measure_level(1, 8);
      measure_level(8, 15);
      measure_level(15, 0);
    end else if (mode == "sine") begin
      CAL_EN = 1'b1;
      for (int i = 0; i < 40000 && dut.measured !== '1; i++) falls(1);
      if (dut.measured !== '1) begin
        $display("error: the first pass did not finish");
        $finish(1);
      end
      wait_idle(3000);
      $display("first_pass_cycles = %0d", cycle);
      $display("picks %b", st_pick);
      sine_on = 1'b1;
      CAL_HOLD = 1'b1;
      falls(2);
      wait_idle(3000);
      record({folder, "/codes_hold.txt"});
      CAL_HOLD = 1'b0;
      record({folder, "/codes_run.txt"});
    end else if (mode == "ramp") begin
      // a staircase over the full scale with the calibration held, each step held four cycles
      // and its code read at the last, past the code's two-fall latency
      int fd;
      CAL_EN = 1'b1;
      for (int i = 0; i < 40000 && dut.measured !== '1; i++) falls(1);
      wait_idle(3000);
      CAL_HOLD = 1'b1;
      falls(2);
      wait_idle(3000);
      fd = $fopen({folder, "/ramp.txt"}, "w");
      for (int i = 0; i <= ramp_steps; i++) begin
        vin = ramp_low + (ramp_high - ramp_low) * i / ramp_steps;
        falls(4);
        $fdisplay(fd, "%.7f %0d", vin, D);
      end
      $fclose(fd);
      $display("picks %b", st_pick);
    end else begin
      $display("error: unknown mode %s", mode);
      $finish(1);
    end
    $display("cycles = %0d", cycle);
    $finish(0);
  end

endmodule
