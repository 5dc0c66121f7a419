`timescale 1ns / 1ps
// Real-number model of hf_core around hf_ctrl. Each of the 60 slices is a threshold on VIN and
// one on VCAL, sampled as its gate opens after the CLK pin's rise, with input-referred noise
// and a decision delay that grows as the overdrive falls (t_d = t_ref + tau_r ln(v_ref / |dv|)).
// VCAL follows the loaded exponential A (1 - exp(-t / tau)) from the CHG edge and falls with
// tau_dis while DIS is on. Every figure comes from the parameter file that benches/model_run.py
// writes from its block runs at the same corner and sample.
module hf_model (
  input  logic        CLK,
  input  real         VIN,
  input  logic [59:0] EN,
  input  logic [59:0] SEL,
  input  logic        CHG,
  input  logic        DIS,
  output logic [59:0] Q,
  output real         VCAL
);

  // parameters, in volts and nanoseconds
  real asymptote, tau, tau_dis;
  real noise_rms;
  real delay_ref, overdrive_ref, regen_tau, capture_margin;
  real sample_delay;
  real vin_shift;
  real thr_vin [60];
  real thr_cal [60];
  int  noise_seed;
  bit  noise_on;

  task automatic load(input string path);
    int fd, s, got;
    string key;
    real value, cal;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error: hf_model: cannot open %s", path);
      $finish(1);
    end
    for (int i = 0; i < 60; i++) begin
      thr_vin[i] = -1.0;
      thr_cal[i] = -1.0;
    end
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key == "slice") begin
        got = $fscanf(fd, "%d %f %f", s, value, cal);
        if (got != 3 || s < 0 || s > 59) begin
          $display("error: hf_model: bad slice line in %s", path);
          $finish(1);
        end
        thr_vin[s] = value;
        thr_cal[s] = cal;
        continue;
      end
      if ($fscanf(fd, "%f", value) != 1) begin
        $display("error: hf_model: no value for %s in %s", key, path);
        $finish(1);
      end
      // Icarus compares strings in if, not in case
      if      (key == "asymptote_v")      asymptote = value;
      else if (key == "tau_s")            tau = value * 1e9;
      else if (key == "tau_dis_s")        tau_dis = value * 1e9;
      else if (key == "noise_rms_v")      noise_rms = value;
      else if (key == "delay_ref_s")      delay_ref = value * 1e9;
      else if (key == "overdrive_ref_v")  overdrive_ref = value;
      else if (key == "regen_tau_s")      regen_tau = value * 1e9;
      else if (key == "capture_margin_s") capture_margin = value * 1e9;
      else if (key == "sample_delay_s")   sample_delay = value * 1e9;
      else if (key == "vin_shift_v")      vin_shift = value;
      else begin
        $display("error: hf_model: unknown parameter %s in %s", key, path);
        $finish(1);
      end
    end
    $fclose(fd);
    for (int i = 0; i < 60; i++)
      if (thr_vin[i] < 0.0 || thr_cal[i] < 0.0) begin
        $display("error: hf_model: slice %0d has no thresholds in %s", i, path);
        $finish(1);
      end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model=%s", path)) begin
      $display("error: hf_model: no +model= parameter file");
      $finish(1);
    end
    load(path);
    if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;
    noise_on = !$test$plusargs("noise_off");
  end

  // calibration node
  typedef enum {HELD, CHARGING, DISCHARGING} vcal_phase_t;
  vcal_phase_t phase = DISCHARGING;
  real     v_from = 0.0;
  realtime t_from = 0;

  function automatic real vcal_at(input realtime t);
    case (phase)
      CHARGING:    return asymptote - (asymptote - v_from) * $exp(-(t - t_from) / tau);
      DISCHARGING: return v_from * $exp(-(t - t_from) / tau_dis);
      default:     return v_from;
    endcase
  endfunction

  always @(CHG or DIS) begin
    v_from = vcal_at($realtime);
    t_from = $realtime;
    if (DIS === 1'b1)      phase = DISCHARGING;
    else if (CHG === 1'b1) phase = CHARGING;
    else                   phase = HELD;
  end

  // noise: a unit normal from the seeded generator
  function automatic real unit_normal();
    return $itor($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
  endfunction

  // decision delay from the CLK pin, plus the capture margin (the logic reads Q this much
  // before the falling edge), at overdrive dv
  function automatic real decision_time(input real dv);
    real magnitude;
    magnitude = (dv < 0.0) ? -dv : dv;
    if (magnitude < 1.0e-9) magnitude = 1.0e-9;
    return delay_ref + regen_tau * $ln(overdrive_ref / magnitude) + capture_margin;
  endfunction

  // slices: the clock gate latches EN while CLK is low; each enabled slice samples at the rise
  logic [59:0] enabled = '0;
  real input_now, overdrive;

  always @(CLK or EN)
    if (!CLK) enabled = EN;

  initial Q = '0;

  always @(posedge CLK) begin
    #(sample_delay);
    VCAL = vcal_at($realtime);
    for (int s = 0; s < 60; s++)
      if (enabled[s] === 1'b1) begin
        if (SEL[s] === 1'b1) overdrive = vcal_at($realtime) - thr_cal[s];
        else                 overdrive = VIN - vin_shift - thr_vin[s];
        if (noise_on) overdrive = overdrive + noise_rms * unit_normal();
        Q[s] <= #(decision_time(overdrive) - sample_delay) (overdrive > 0.0);
      end
  end

endmodule
