# hurdleflash datasheet

hurdleflash is a 4-bit, 100 MS/s flash quantizer for SKY130, made for the baseband of a low-IF
2.4 GHz receiver (one instance per I and Q channel). Its 15 levels each have four small StrongARM
comparators, or slices, on a half-LSB ladder: one on the tap below the level, two on the level's
own tap and one on the tap above. The logic converts with one slice per level and keeps the best
of each four by measuring one slice at a time in the background. A measurement charges an
external RC from a 1.5 V reference and counts clock periods until the slice flips; the count
against its ideal gives the slice's threshold error. The IP is the analog core hf_core
(cells/hf_core.spice, with the drawn tile) and the logic hf_ctrl (rtl/hf_ctrl.sv).

Every figure below names the run that made it and whether it comes from the extracted tile (x),
the schematic tile (s) or the real-number model (m). "full" is the full sign-off run on a clean
clone at the end of the work named in the README's results; "sim" a `signoff sim` run of one
bench.

## Pins

| pin | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VIN | analog in | signal, 0.7 to 1.1 V full scale; the benches drive it through 200 Ohm |
| VREFP, VREFN | analog in | ladder ends, 1.1 V and 0.7 V; about 464 uA flows between them |
| VSTIM | analog in | calibration reference, 1.5 V; it charges C_ext through the charge switch and R_ext |
| RCHG | analog out | charge switch output, to R_ext |
| VCAL | analog in | calibration node: C_ext to VSS, R_ext from RCHG |
| CLK | in | 100 MHz; the slices decide on the rise, the logic works on the fall |
| RST_N | in | asynchronous reset, low active, released synchronously inside |
| CAL_EN | in | runs the background loop |
| CAL_HOLD | in | holds the loop between measurements |
| CAL_LEVEL[3:0] | in | 0: loop over all levels; 1 to 15: that level only |
| D[3:0] | out | code, two falling edges after the sampling rise |
| st_slice, st_count, st_error, st_saturated, st_valid, st_pick | out | status of the last measurement (st_error in eighths of a count) and the 15 picks |

Inside the IP, hf_ctrl drives EN[59:0], SEL[59:0], CHG and DIS of hf_core and reads Q[59:0].

## Operating conditions

| item | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| corners simulated | tt_1v8_27, ss_1v7_m40 (res and cap high), ff_1v9_85 (res and cap low) |
| clock | 100 MHz, edges of 50 ps through 50 Ohm at the pin |
| C_ext, R_ext | 300 pF and 13.483 kOhm within 0.3 %, for tau = 4.000 us at tt |
| VSTIM | 1.5 V within 0.09 % of its nominal ratio to VREFP and VREFN (derive all three from one reference) |
| signal source | 200 Ohm |
| reference sources | 10 Ohm at VREFP and at VREFN, which the ladder's end pieces take in; each Ohm more or less moves the end taps by 0.46 mV |

Each ideal flip count times the exponential charged from VSTIM (Calibration, below) to the level's
threshold V_2k, a fraction of VREFP - VREFN above VREFN, so a VSTIM error d against the
references reads every slice about d V_2k off (7 mV at level 1 and 11 mV at level 15 for 1 %),
and one that scales with them moves no count. The calibration's error budget holds its fixed
part (tau and pins) to 1 mV, and 1 mV at level 15's 1.075 V is 0.093 %.

## Conversion

A slice samples VIN as its gate opens about 0.7 ns after the CLK pin rises (tt, drawn tile;
path_lone's slice A), 0.19 ns before its StrongARM's tail turns on, and the StrongARM decides
while CLK is high. Its NAND latch holds the decision through the low phase. The logic
captures the 15 picked decisions on the falling edge and counts the ones to D on the next one,
so D follows the sample by two falling edges. The encoder is a plain ones count, so a bubble
costs at most one code.

## Calibration

After reset, with CAL_EN high, the loop measures the 60 slices one at a time in the order A, B,
L, H of level 1, then level 2, and so on. The A slices convert meanwhile. The first pass takes
30,214 cycles (0.30 ms, logic bench), and after it every slice holds a rank. The loop then keeps
going over every level. A measurement of slice c of level k runs as follows:

1. If c is the level's pick, its substitute (the best other slice of the level) is enabled, and
   the pick moves to it two clocked cycles later, so that the code never uses a slice's first two
   decisions.
2. SEL[c] puts c on VCAL. DIS holds VCAL at 0 V for 100 cycles.
3. CHG rises on a falling edge and the counter starts. The first captured Q[c] = 1 at count N
   gives e = N - N_ideal(k), kept in eighths of a count and saturated at +-2 LSB (26 counts at
   level 1, 52 at level 15).
4. CHG falls, DIS rises and SEL[c] falls. The level's slices are ranked by |e|. If the level's
   best is not its pick, the best is enabled, the pick moves two cycles later, and then the old
   pick is gated.

A measurement of level 1 takes about 390 cycles and one of level 15 about 650. N_ideal comes
from the pins (hurdleflash/pins.py, rtl/hf_pins_pkg.sv): V_C = 1.46062 V (1 - exp(-t / 4.000 us)),
the drawn chip's exponential with the slice under calibration clocked on VCAL.

The selection itself is measured on the drawn tile as the chip makes it (select, x, tt, three
samples): each level's tile in the converter's loading, its four slices ranked by their flip
counts, 0.372, 0.240 and 0.412 LSB after selection with no missing code. Each slice's conversion
threshold there lies about 3 mV above its calibration threshold at tt (path_offset), so the picks
lean that way; the figure includes it.

## Specification

Every row of the specification (signoff/hurdleflash.limits.toml) and the project's own rows,
from the full sign-off run on a clean clone of 8ff832b (47.5 minutes, `.ci/run`), whose tile had
the sampling gates' small drivers and whose ladder carried 118 uA, except the rows marked "sim",
which are `signoff sim` runs of the present tile and ladder (the work tree of 5e6d308; the
decision rows from the signoff run of hf_tile.toml with the decision bench in its present form,
each level-1 slice alone about its own threshold). The
specification's figures are held at every corner unless a row names one; mismatch rows use three
fixed-seed samples at tt.

| row | limit | tt_1v8_27 | ss_1v7_m40 | ff_1v9_85 | state |
|---|---|---|---|---|---|
| convert_typ: missing codes, 1 MHz sine with the logic | 0 | 0 (x) | | | met |
| convert_corners: missing codes, full-scale ramp with the logic | 0 | 0 (s) | 0 (s) | 0 (s) | met |
| cal_error: levels 1 and 15 against the slow ramp | <= 0.2 LSB | 0.2091 LSB (x, CI run of 6ce2682) | 0.1327 LSB (x, CI run of 6ce2682) | 0.3218 LSB (x, CI run of 6ce2682) | not met |
| cal_disturbance: VIN at 0.7 and 1.1 V | <= 2.5 mV | 0.017 mV (x) | 0.0049 mV (x) | 0.020 mV (x) | met |
| noise: input-referred, .noise estimate | <= 1.5 mV rms | 0.387 mV (x) | 0.267 mV (x) | 0.481 mV (x) | met |
| decision: 6 mV overdrive, level 1, loaded | <= 3.5 ns | | 4.25 ns, slice L (x, sim) | | not met |
| decision_l, _a, _b, _h (project): each level-1 slice alone at 6 mV about its own threshold | <= 3.5 ns | | 4.25, 3.75, 3.75, 3.37 ns (x, sim) | | L, A, B not met; H met |
| threshold_error after selection, 3 mismatch samples: the drawn tile in the converter's loading, ranked by flip counts as the chip ranks | <= 0.5 LSB | 0.372, 0.240, 0.412 LSB (x, CI run of 6ce2682) | | | met |
| select_missing_codes, 3 samples | 0 | 0, 0, 0 (x, CI run of 6ce2682) | | | met |
| ladder_taps (the project's own): the taps with no load against their design values | <= 1 mV | 0.006 mV (sim) | 0.45 mV (sim) | 0.62 mV (sim) | met |
| threshold_error_before, 3 samples (reported) | none | 0.382 to 0.619 LSB (x, CI run of 6ce2682) | | | reported |
| power: VDD and references, converting with calibration running | <= 2 mW | 2.498 mW (x, sim) | | | not met |
| model_agreement, 3 samples | <= 1.5 mV | 0.630, 1.107, 0.793 mV (m against s, CI run of 6ce2682) | | | met |
| model_enob (stretch) | >= 3.8 bits | 3.780, 3.829, 3.782 bits on the samples (m); not measured at the corners | | | reported |
| model_sndr_shift (stretch) | <= 0.1 dB | 0.009, 0.011, 0.089 dB on the samples (m); not measured at the corners | | | reported |
| logic_bench, logic_reset (Icarus) | 0, 0 | 0, 0 | | | met |
| flow: setup slack, hold slack, violations (slow and fast Liberty, 5 % derate) | >= 0, >= 0, 0 | +0.309 ns, +0.126 ns, 0 | | | met |
| convert_order (project): codes stepping back on the ramp | 0 | 0 (s) | 0 (s) | 0 (s) | met |
| typ_flip (project): unsaturated measurements with the pick back | >= 1 | 1 (x, sim; level 1's A at +0.267 LSB) | | | met |
| vcal_residual (project): the corner's loaded exponential against the pins | <= 1 mV | 0.032 mV (x, sim) | 0.571 mV (x, sim) | 0.770 mV (x, sim) | met |
| tile_decision (the drawn tile alone) | <= 3.5 ns | | 4.25 ns, slice L (x, sim) | | not met |
| gate_settling, gate_ron, hold_capacitance (project, six crossed corners) | <= 2.5 ns, <= 3 kOhm, >= 100 fF | 2.347 ns, 2455 Ohm, 104.3 fF worst (s) | | | met |

The drawn tile passes DRC (Magic and KLayout), LVS and C-only extraction. The sign-off plants
four faults, each a patch applied to a copy (tests/faults/): two logic slips (a substitute that is
the measured slice itself, and a restore that gates the old pick before the move), one layout slip
(the input pair crossed) and one circuit slip (the ladder's top end piece left at its first cut's
width, which moves the taps, select's picks and the model's offsets). The second circuit fault
that the specification asks for is not built.

## Power

| part | figure | source |
|---|---|---|
| analog: VDD, VREFP, VREFN and VSTIM in typ's 44-cycle window | 2.498 mW | typ, x, tt, full |
| of which the stimulus, averaged over the loop instead of typ's window | about 0.081 mW | hurdleflash/stimulus.py, 302.6 pF over the first pass's 30,214 cycles |
| logic: hf_ctrl, annotated with a converting and calibrating bench's activity | 0.868 mW | flow, tt Liberty, full (0.952 mW with the flow's default activity) |
| sum | 3.37 mW | against 2 mW: not met |

The schematic tile's analog power is 0.81 to 1.13 mW over the corners (convert, s, full); the
drawn tile's wiring capacitance on its clocked nets, the 475 uA ladder (about 0.19 mW) and the
sampling gates' drivers take it to 2.50 mW at tt.

## The real-number model

model/hf_model.sv models the core as 60 thresholds on VIN and on VCAL with seeded noise, a
decision delay against overdrive, the loaded exponential on VCAL and the converting gates' draw
on VIN; model/tb_model.sv runs the real hf_ctrl around it in Icarus. The model bench
(benches/model_run.py) takes each parameter from block runs at its own corner and mismatch sample
(the README's section on the model lists them) and compares the model with the transistors of
three tiles (levels 1, 8 and 15): each slice's threshold read from the model's flip count against
the transistors' flip window on the loaded exponential, and each level's picked conversion
threshold. The model runs on the schematic tile's parameters. The pick statistics over many
seeded banks use the model's equations in Python (hurdleflash/pickstats.py).

## Curves

![model transfer](model_transfer.png)

doc/model_transfer.png: the model's transfer function after its own selection (noise off), from the model bench's parameters of mismatch sample 1 at tt in the full run, and each level's threshold error before selection (slice A) and after; `python3 tools/plot_model.py RUN_FOLDER` (matplotlib) runs the model again there (m).

![select thresholds](select_thresholds.png)

doc/select_thresholds.png: every slice's conversion threshold against its level's ideal, and the picks that the logic's rule makes on the flip counts, for select's three mismatch samples in the CI run of 6ce2682; `python3 tools/plot_select.py SAMPLE_FOLDER ...` (x).

![make cal](cal_flips.png)

doc/cal_flips.png: the pins' ideal flip count of each level with its 2-LSB saturation band, and the four flip counts of level 7 from `make cal LEVEL=7` (run on a clean clone of a350142, x, tt, mismatch seed 1); `python3 tools/plot_cal.py CAL_LOG`.

![block curves](block_curves.png)

doc/block_curves.png: the input-referred noise's parts at each corner (x, full) and the decision delay against overdrive: the model's law from the decision deck at 6 and 60 mV without mismatch (s, tt, the model bench of sample 1 in the full run) and the decision row at ss_1v7_m40 (x, full); `python3 tools/plot_blocks.py SPEC_FOLDER MODEL_RUN`.

![tile layout](tile_layout.png)

doc/tile_layout.png: the drawn tile, `$PYTHON_EXE tools/plot_layout.py` from build/layout/hf_tile.gds.

## Verification cost

The full sign-off run on a clean clone of 8ff832b took 47.5 minutes on eight cores with a memory
peak of 18,302 MiB. Its benches' CPU-minutes, a run each:

| bench | CPU-minutes | runs |
|---|---|---|
| typ (whole core, x) | 16.3 | tt |
| convert (whole core, s) | 13.1 to 14.5 | 3 corners |
| caldist (whole core, x) | 8.6 to 8.7 | 3 corners |
| calerr (two tiles and 11 fronts, x) | 25.8 to 26.9 | 3 corners |
| select (15 tile decks, s) | 7.2 to 7.5 | 3 samples |
| model (27 tile decks and the model, s and m) | 14.7 to 15.1 | 3 samples |
| flow (ORFS with the activity bench) | 7.7 minutes on the clock | one |
| make cal LEVEL=7 (not in CI) | 39.7, 41 minutes on the clock | tt, one sample |

The run of 92b6d2e, with the fourth planted fault, took 51.8 minutes with the same figures. The
README's section on simulation cost explains the memory gate that shares the machine among the
large runs.

## Not met

Each item is on signoff/pending with its reason, and its attempts are in doc/failures.md.

| item | figure | limit |
|---|---|---|
| cal_error | 0.2091 and 0.3218 LSB at tt and ff (x, CI run of 6ce2682): the conversion threshold lies 4 to 5 mV above the calibration threshold at level 1 and 1 to 7.6 mV at level 15 (path_offset) | 0.2 LSB |
| decision, decision_l, _a, _b, tile_decision | 4.25 ns at ss_1v7_m40, slice L (x; A 3.75, B 3.75, H 3.37 ns): the tail waits for both sampling gates, and the NAND latch for the winning output to climb back from its sag; L's input of 0.71 V starves the input pair at ss and -40 C | 3.5 ns |
| power | 2.50 mW analog and 0.868 mW logic at tt | 2 mW |
| logic_power (budget) | 0.868 mW | 0.6 mW |
| path_offset, calerr_vin, vin_injection, sampling_gate_stress, ladder_power (budget lines) | see signoff/pending | |
| model_enob, model_sndr_shift | measured on the three samples only | stretch |
| planted circuit faults | 1 of 2 built | 2 |
| CI run time | 78.6 minutes and about 540 CPU-minutes, memory peak 9,988 MiB (CI run of 6ce2682) | 30 minutes, 150 CPU-minutes |

With calerr's measured calibration bias at tt (about -3 mV at levels 1 and 15), 8.0 and 13.8 % of
banks would miss 0.5 LSB after selection at an offset sigma of 7 and 8 mV, against 2.1 and 5.4 %
without it (hurdleflash/pickstats.py, the model's equations over 20,000 seeded banks); select's
three samples on the drawn tile pass.
