* decision: each level-1 slice at 6 mV about its own threshold, delay from the CLK pin to Q
* One slice converts at a time, the other three gated by EN. Two runs find each slice's own
* threshold on staircases of VIN, of 1 mV and then of 0.25 mV steps; a third steps VIN 6 mV below,
* above and below it.

.csparam vdd_value={vdd}
.param lsb_half={(vrefp - vrefn)/32}
.param tap1={vrefn + lsb_half} tap2={vrefn + 2*lsb_half} tap3={vrefn + 3*lsb_half}
.param overdrive=6m
* the threshold search about each slice's tap: from ramp_lo, coarse_steps steps of coarse_step,
* then fine steps about the coarse step where the slice flipped
.param ramp_lo=-4m coarse_step=1m coarse_steps=10 fine_step=0.25m
.csparam tap1_v={tap1} tap2_v={tap2} tap3_v={tap3}
.csparam lo_v={ramp_lo} coarse_step_v={coarse_step} coarse_steps_v={coarse_steps}
.csparam fine_step_v={fine_step} od_v={overdrive}

.include cells/hf_strongarm.spice
.include cells/hf_srlatch.spice
.include cells/hf_clkgate.spice
.include cells/hf_bootsw.spice
.include cells/hf_tgmux.spice
.include cells/hf_tgtap.spice
.include cells/hf_slice.spice
.include cells/hf_tile.spice
.include cells/hf_clkbuf.spice
.include cells/hf_ladder_bot.spice
.include cells/hf_ladder_seg.spice
.include cells/hf_ladder_top.spice
.include $ROOT/build/logic/sky130_fd_sc_hd_cells.spice

* supply
VDD vdd 0 {vdd}

* references: 10 Ohm sources with 100 nF at the pins
VREFN_SOURCE refn_source 0 {vrefn}
RREFN refn_source vrefn 10
CREFN vrefn 0 100n
VREFP_SOURCE refp_source 0 {vrefp}
RREFP refp_source vrefp 10
CREFP vrefp 0 100n

* whole ladder
XBOT vrefn tap1 0 hf_ladder_bot
XSEG1 tap1 tap2 tap3 0 hf_ladder_seg
XSEG2 tap3 tap4 tap5 0 hf_ladder_seg
XSEG3 tap5 tap6 tap7 0 hf_ladder_seg
XSEG4 tap7 tap8 tap9 0 hf_ladder_seg
XSEG5 tap9 tap10 tap11 0 hf_ladder_seg
XSEG6 tap11 tap12 tap13 0 hf_ladder_seg
XSEG7 tap13 tap14 tap15 0 hf_ladder_seg
XSEG8 tap15 tap16 tap17 0 hf_ladder_seg
XSEG9 tap17 tap18 tap19 0 hf_ladder_seg
XSEG10 tap19 tap20 tap21 0 hf_ladder_seg
XSEG11 tap21 tap22 tap23 0 hf_ladder_seg
XSEG12 tap23 tap24 tap25 0 hf_ladder_seg
XSEG13 tap25 tap26 tap27 0 hf_ladder_seg
XSEG14 tap27 tap28 tap29 0 hf_ladder_seg
XSEG15 tap29 tap30 tap31 0 hf_ladder_seg
XTOP tap31 vrefp 0 hf_ladder_top

* clock pin: 100 MHz, 50 ps edges through 50 Ohm
VCLK clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clk_source clk 50
XCLKBUF vdd 0 clk clkb hf_clkbuf

* clock line: six 100 um sections of met2 (12.5 Ohm, 10 fF each) with ten slice
* clock inputs of 5 fF each; the tile sits at the far end in place of four of them
.subckt clock_section IN OUT
R1 IN OUT 12.5
C1 OUT 0 10f
CSLICES OUT 0 50f
.ends clock_section
X1 clkb line1 clock_section
X2 line1 line2 clock_section
X3 line2 line3 clock_section
X4 line3 line4 clock_section
X5 line4 line5 clock_section
R6 line5 line6 12.5
C6 line6 0 10f
CSLICES6 line6 0 30f

* input through 200 Ohm; each run below writes its steps, moved while the clock is high
VIN_SOURCE vin_source 0 pwl(0 {tap1} 1n {tap1})
RIN vin_source vin 200

* enables, one slice at a time; each run below writes them
VEN0 en0 0 pwl(0 0 1n 0)
VEN1 en1 0 pwl(0 0 1n 0)
VEN2 en2 0 pwl(0 0 1n 0)
VEN3 en3 0 pwl(0 0 1n 0)

* calibration node, unselected
VCAL vcal_source 0 0.5
RCAL vcal_source vcal 20
CCAL vcal 0 10p

* level-1 tile, every slice on VIN
XTILE vdd 0 vin vcal tap1 tap2 tap3 line6 en0 en1 en2 en3 0 0 0 0 q0 q1 q2 q3 hf_tile

* Q loads: a flop's D pin in the logic and 15 fF of wire
XLOAD0 0 q0 0 0 vdd vdd x0 sky130_fd_sc_hd__dfxtp_1
XLOAD1 0 q1 0 0 vdd vdd x1 sky130_fd_sc_hd__dfxtp_1
XLOAD2 0 q2 0 0 vdd vdd x2 sky130_fd_sc_hd__dfxtp_1
XLOAD3 0 q3 0 0 vdd vdd x3 sky130_fd_sc_hd__dfxtp_1
CQ0 q0 0 15f
CQ1 q1 0 15f
CQ2 q2 0 15f
CQ3 q3 0 15f

* KLU: the same figures as Sparse 1.3 to 1 ps, 1.7 times sooner (ss_1v7_m40)
.options klu

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3)
let half = vdd_value/2
let period = 10n
let first_edge = 5n
* slices L, A, B and H (Q0 to Q3): their taps
let tap = vector(4)
let tap[0] = tap1_v
let tap[1] = tap2_v
let tap[2] = tap2_v
let tap[3] = tap3_v
let lo = lo_v
let od = od_v
* Edge c rises at first_edge + c*period. VIN moves 4 ns after an edge and EN 2 ns after it, while
* the clock is high. Every slice converts the first two edges of each run, so that each bootstrap
* capacitor is charged before the slice's own edges (a slice never clocked since the operating
* point samples through a gate that is not on).
let warm = 2

* ---- runs 1 and 2: each slice's own threshold, on a coarse staircase and then on a fine one
* about the coarse step where it flipped. In each, slice k converts edges first[k] to last[k]:
* its first edge at base[k], which must read low, then steps of the run's step.
* A run makes a new plot, where the last one's vectors are out of reach, but those made before
* the first run stay: whatever a later run reads is made here and only has elements assigned
* (cur and outside have two, as ngspice does not index a vector of one).
let pass_step = vector(2)
let pass_step[0] = coarse_step_v
let pass_step[1] = fine_step_v
let pass_steps = vector(2)
let pass_steps[0] = coarse_steps_v
let pass_steps[1] = 2*coarse_step_v/fine_step_v
let base = vector(4)
let first = vector(4)
let last = vector(4)
let thr = vector(4)
let cur = vector(2)
let outside = vector(2)
let k = 0
while k < 4
  let base[k] = tap[k] + lo
  let k = k + 1
end
let outside[0] = 0
let cur[0] = 0
while cur[0] lt 2
  let pass = cur[0]
  let cur[1] = pass_step[pass]
  let step = cur[1]
  let steps = pass_steps[pass]
  let seg = steps + 1
  let nedges = warm + 4*seg
  let level = vector(nedges)
  let level[0] = base[0]
  let level[1] = base[0]
  let k = 0
  while k < 4
    let first[k] = warm + k*seg
    let last[k] = first[k] + steps
    let j = 0
    while j < seg
      let idx = first[k] + j
      let level[idx] = base[k] + j*step
      let j = j + 1
    end
    let k = k + 1
  end
  let run_edges = nedges
  let pw = vector(4*run_edges + 2)
  let pw[0] = 0
  let pw[1] = level[0]
  let c = 1
  let n = 2
  while c < run_edges
    let pw[n] = first_edge + (c - 1)*period + 4n
    let pw[n + 1] = pw[n - 1]
    let pw[n + 2] = pw[n] + 0.1n
    let pw[n + 3] = level[c]
    let n = n + 4
    let c = c + 1
  end
  let pw[n] = first_edge + run_edges*period
  let pw[n + 1] = pw[n - 1]
  alter @vin_source[pwl] = pw
  * slice 0 stays on from the warm edges to its last edge; the others go off after the warm edges
  let en0 = vector(6)
  let en0[0] = 0
  let en0[1] = vdd_value
  let en0[2] = first_edge + last[0]*period + 2n
  let en0[3] = vdd_value
  let en0[4] = en0[2] + 0.1n
  let en0[5] = 0
  alter @ven0[pwl] = en0
  let en = vector(14)
  let en[0] = 0
  let en[1] = vdd_value
  let en[2] = first_edge + (warm - 1)*period + 2n
  let en[3] = vdd_value
  let en[4] = en[2] + 0.1n
  let en[5] = 0
  let en[7] = 0
  let en[9] = vdd_value
  let en[11] = vdd_value
  let en[13] = 0
  let en[6] = first_edge + (first[1] - 1)*period + 2n
  let en[8] = en[6] + 0.1n
  let en[10] = first_edge + last[1]*period + 2n
  let en[12] = en[10] + 0.1n
  alter @ven1[pwl] = en
  let en[6] = first_edge + (first[2] - 1)*period + 2n
  let en[8] = en[6] + 0.1n
  let en[10] = first_edge + last[2]*period + 2n
  let en[12] = en[10] + 0.1n
  alter @ven2[pwl] = en
  let en[6] = first_edge + (first[3] - 1)*period + 2n
  let en[8] = en[6] + 0.1n
  let en[10] = first_edge + last[3]*period + 2n
  let en[12] = en[10] + 0.1n
  alter @ven3[pwl] = en
  * to the edge after the last: a step just above a threshold decides slowly
  let tstop = first_edge + nedges*period
  * a 50 ps step: the decisions' times move by up to 12 ps against 20 ps (the deck's earlier
  * form, ss_1v7_m40), and only which way each decision goes is read here
  tran 20p $&tstop 0 50p

  * The first rise of a slice's Q after its first edge gives the first step that read high, and
  * the threshold is half a step below it. The fine run spans 1.5 coarse steps below that step
  * to half a step above it, since a step just above a threshold may decide too late to count.
  * A slice whose Q is high after its first edge, or never rises, has its threshold outside the
  * staircase.
  let k = 0
  foreach q q0 q1 q2 q3
    let t0 = first_edge + (first[k] + 1)*period - 0.5n
    let t1 = first_edge + (last[k] + 1)*period
    meas tran q_start find v($q) at=$&t0
    let t_flip = -1
    meas tran t_flip when v($q)=$&half rise=1 from=$&t0 to=$&t1
    if (q_start gt half) | (t_flip lt 0)
      let outside[0] = outside[0] + 1
    end
    let high = floor((t_flip - first_edge)/period) - first[k]
    let thr[k] = base[k] + (high - 0.5)*cur[1]
    let base[k] = base[k] + (high - 1.5)*cur[1]
    let k = k + 1
  end
  let cur[0] = cur[0] + 1
end
* each threshold against its ideal tap, in mV
let thr_mv = (thr - tap)*1e3
let x = thr_mv[0]
echo "threshold_l_mv = $&x"
let x = thr_mv[1]
echo "threshold_a_mv = $&x"
let x = thr_mv[2]
echo "threshold_b_mv = $&x"
let x = thr_mv[3]
echo "threshold_h_mv = $&x"
let x = outside[0]
echo "thresholds_outside_staircase = $&x"

* ---- run 3: slice k converts edges warm + 3k to warm + 3k + 2 at its threshold less, plus and
* less the overdrive: a rising decision at its second edge and a falling one at its third
let nedges = warm + 12
let level = vector(nedges)
let level[0] = thr[0] - od
let level[1] = thr[0] - od
let k = 0
while k < 4
  let first[k] = warm + 3*k
  let last[k] = first[k] + 2
  let idx = first[k]
  let level[idx] = thr[k] - od
  let level[idx + 1] = thr[k] + od
  let level[idx + 2] = thr[k] - od
  let k = k + 1
end
let run_edges = nedges
let pw = vector(4*run_edges + 2)
let pw[0] = 0
let pw[1] = level[0]
let c = 1
let n = 2
while c < run_edges
  let pw[n] = first_edge + (c - 1)*period + 4n
  let pw[n + 1] = pw[n - 1]
  let pw[n + 2] = pw[n] + 0.1n
  let pw[n + 3] = level[c]
  let n = n + 4
  let c = c + 1
end
let pw[n] = first_edge + run_edges*period
let pw[n + 1] = pw[n - 1]
alter @vin_source[pwl] = pw
* slice 0 stays on from the warm edges to its last edge; the others go off after the warm edges
let en0 = vector(6)
let en0[0] = 0
let en0[1] = vdd_value
let en0[2] = first_edge + last[0]*period + 2n
let en0[3] = vdd_value
let en0[4] = en0[2] + 0.1n
let en0[5] = 0
alter @ven0[pwl] = en0
let en = vector(14)
let en[0] = 0
let en[1] = vdd_value
let en[2] = first_edge + (warm - 1)*period + 2n
let en[3] = vdd_value
let en[4] = en[2] + 0.1n
let en[5] = 0
let en[7] = 0
let en[9] = vdd_value
let en[11] = vdd_value
let en[13] = 0
let en[6] = first_edge + (first[1] - 1)*period + 2n
let en[8] = en[6] + 0.1n
let en[10] = first_edge + last[1]*period + 2n
let en[12] = en[10] + 0.1n
alter @ven1[pwl] = en
let en[6] = first_edge + (first[2] - 1)*period + 2n
let en[8] = en[6] + 0.1n
let en[10] = first_edge + last[2]*period + 2n
let en[12] = en[10] + 0.1n
alter @ven2[pwl] = en
let en[6] = first_edge + (first[3] - 1)*period + 2n
let en[8] = en[6] + 0.1n
let en[10] = first_edge + last[3]*period + 2n
let en[12] = en[10] + 0.1n
alter @ven3[pwl] = en
let tstop = first_edge + nedges*period
tran 5p $&tstop 0 20p

* Each decision is first read just before the next edge, so that a wrong one gives a figure and
* not a failed measure. Edge c is the clock's rise c + 1.
let wrong = outside[0]
let delay_ns = 0
let k = 0
while k < 4
  let cl = warm + 3*k
  let t = first_edge + (cl + 1)*period - 0.1n
  meas tran q_low find v(q$&k) at=$&t
  let t = t + period
  meas tran q_high find v(q$&k) at=$&t
  let t = t + period
  meas tran q_fall find v(q$&k) at=$&t
  let wrong = wrong + (q_low gt half) + (q_high lt half) + (q_fall gt half)
  let k = k + 1
end
echo "wrong_decisions = $&wrong"

if wrong eq 0
  let rise_ns = 0
  let fall_ns = 0
  let slice_ns = vector(4)
  let k = 0
  while k < 4
    let cr = warm + 3*k + 1
    let cf = cr + 1
    let rise_edge = cr + 1
    let fall_edge = cf + 1
    let td_r = first_edge + cr*period - 1n
    let td_f = first_edge + cf*period - 1n
    meas tran t_rise trig v(clk) val=$&half rise=$&rise_edge targ v(q$&k) val=$&half rise=1 td=$&td_r
    meas tran t_fall trig v(clk) val=$&half rise=$&fall_edge targ v(q$&k) val=$&half fall=1 td=$&td_f
    let slice_ns[k] = max(t_rise, t_fall)*1e9
    let rise_ns = max(rise_ns, t_rise*1e9)
    let fall_ns = max(fall_ns, t_fall*1e9)
    let k = k + 1
  end
  let x = slice_ns[0]
  echo "l_ns = $&x"
  let x = slice_ns[1]
  echo "a_ns = $&x"
  let x = slice_ns[2]
  echo "b_ns = $&x"
  let x = slice_ns[3]
  echo "h_ns = $&x"
  let delay_ns = max(rise_ns, fall_ns)
  echo "delay_rise_ns = $&rise_ns"
  echo "delay_fall_ns = $&fall_ns"
else
  * a wrong decision, or a threshold outside the staircase, is given as a whole clock period
  let delay_ns = 10
  echo "l_ns = $&delay_ns"
  echo "a_ns = $&delay_ns"
  echo "b_ns = $&delay_ns"
  echo "h_ns = $&delay_ns"
end
echo "delay_ns = $&delay_ns"
.endc
.end
