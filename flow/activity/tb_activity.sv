`timescale 1ns / 1ps
// Switching activity of hf_ctrl while it converts and calibrates, for the flow's power figure.
// Behavioural slices around the DUT (RTL or the routed netlist): VIN a full-scale sine, VCAL the
// calibration network's exponential while CHG is high. The VCD holds the window only.
module tb_activity;

  localparam real PERIOD  = 10.0;
  localparam real Q_DELAY = 3.5;
  localparam real TAU     = 4000.0;
  localparam real TAU_DIS = 10.0;
  localparam real VREFN   = 0.7;
  localparam real HALF_LSB = 0.0125;
  localparam real SIGMA   = 0.008;
  // VIN: 0.69 to 1.11 V, a little past both ends so that every code shows
  localparam real VIN_MID = 0.9;
  localparam real VIN_AMP = 0.21;
  localparam real PI = 3.14159265358979;

  // from the plusargs: the loaded asymptote, the sine's frequency, the window
  real    asymptote;
  real    f_in_mhz;
  int     window_start, window_cycles;
  string  vcd_file;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CAL_EN = 1'b0;
  logic        CAL_HOLD = 1'b0;
  logic [3:0]  CAL_LEVEL = 4'd0;
  logic [59:0] Q = '0;
  logic [59:0] EN, SEL;
  logic        CHG, DIS;
  logic [3:0]  D;
  logic [5:0]  st_slice;
  logic [9:0]  st_count;
  logic [9:0]  st_error;
  logic [29:0] st_pick;
  logic        st_valid, st_saturated;

  hf_ctrl dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // slice thresholds: tap 2k for A and B, one half LSB below (L) and above (H), offset sigma 8 mV
  real thr [60];

  initial begin
    int seed;
    seed = 20261221;
    for (int s = 0; s < 60; s++) begin
      int k, tap;
      k   = s / 4 + 1;
      tap = 2 * k + ((s % 4 == 0) ? -1 : (s % 4 == 3) ? 1 : 0);
      thr[s] = VREFN + tap * HALF_LSB + SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end
  end

  function automatic real vin_at(input realtime t);
    return VIN_MID + VIN_AMP * $sin(2.0 * PI * f_in_mhz * 1.0e-3 * t);
  endfunction

  // VCAL: charge from CHG's rise, dump from DIS's rise
  int      vcal_mode = 2;
  real     vcal_from = 0.0;
  realtime vcal_time = 0;

  function automatic real vcal_at(input realtime t);
    if (vcal_mode == 1) return asymptote - (asymptote - vcal_from) * $exp(-(t - vcal_time) / TAU);
    return vcal_from * $exp(-(t - vcal_time) / TAU_DIS);
  endfunction

  always @(posedge CHG) begin
    vcal_from = vcal_at($realtime);
    vcal_time = $realtime;
    vcal_mode = 1;
  end

  always @(posedge DIS) begin
    vcal_from = vcal_at($realtime);
    vcal_time = $realtime;
    vcal_mode = 2;
  end

  // slices: clock gate latched while CLK is low, sample at the rise, decide 3.5 ns later
  logic [59:0] enable_latched = '0;

  always @(CLK or EN)
    if (!CLK) enable_latched = EN;

  always @(posedge CLK) begin
    real vin_now, vcal_now;
    logic [59:0] q_next;
    vin_now  = vin_at($realtime);
    vcal_now = vcal_at($realtime);
    q_next   = Q;
    for (int s = 0; s < 60; s++)
      if (enable_latched[s] === 1'b1)
        q_next[s] = ((SEL[s] === 1'b1) ? vcal_now : vin_now) > thr[s];
    Q <= #(Q_DELAY) q_next;
  end

  // window counts
  int cycle = 0, measurements = 0, saturated = 0, code_changes = 0, unknown = 0;
  logic [3:0] d_last = '0;
  logic in_window = 1'b0;

  always @(negedge CLK) begin
    cycle++;
    #1;
    if (in_window) begin
      if ($isunknown({EN, SEL, CHG, DIS, D, st_valid})) unknown++;
      if (st_valid === 1'b1) begin
        measurements++;
        if (st_saturated === 1'b1) saturated++;
      end
      if (D !== d_last) code_changes++;
      d_last = D;
    end
  end

  initial begin
    if (!$value$plusargs("asymptote=%f", asymptote)) $fatal(1, "no +asymptote=");
    if (!$value$plusargs("f_in_mhz=%f", f_in_mhz)) $fatal(1, "no +f_in_mhz=");
    if (!$value$plusargs("window_start=%d", window_start)) $fatal(1, "no +window_start=");
    if (!$value$plusargs("window_cycles=%d", window_cycles)) $fatal(1, "no +window_cycles=");
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "no +vcd=");

    // reset over three falling edges, then the loop over every level with conversion running
    repeat (3) @(negedge CLK);
    #1 RST_N = 1'b1;
    CAL_EN = 1'b1;

    wait (cycle == window_start);
    // the window opens 1 ns after a rising edge, away from every edge of the bench
    @(posedge CLK);
    #1;
    $dumpfile(vcd_file);
    $dumpvars(2, dut);
    in_window = 1'b1;
    repeat (window_cycles) @(posedge CLK);
    #1;
    $dumpflush;
    in_window = 1'b0;

    $display("window_cycles = %0d", window_cycles);
    $display("window_measurements = %0d", measurements);
    $display("window_saturated = %0d", saturated);
    $display("window_code_changes = %0d", code_changes);
    $display("window_unknown_cycles = %0d", unknown);
    if (measurements == 0) $fatal(1, "no measurement in the window");
    if (unknown != 0) $fatal(1, "unknown outputs in the window");
    $finish(0);
  end

endmodule
