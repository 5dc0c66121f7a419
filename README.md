# hurdleflash

hurdleflash is a 4-bit, 100 MS/s flash quantizer for SKY130, one per I and Q channel of a low-IF
2.4 GHz receiver's baseband. Its full scale is 0.7 V to 1.1 V (one LSB is 25 mV). Each of the 15
levels has four small StrongARM slices on a half-LSB res_high_po ladder: L on the tap below, A and
B on the level's own tap, H on the tap above. The logic keeps the best slice of each level
converting and, in the background, measures one slice at a time by the clock count at which it
flips on the exponential V_C = A (1 - exp(-t/tau)) from an external RC, while the other fifteen
convert. A sits 42 mV below VSTIM, because the slice under calibration draws charge from VCAL
through its bootstrapped sampling gate every cycle; the pins take that in. The threshold left
after this selection is the main figure of the design.

```
 VIN --200R--> 60 x slice: bootstrapped mux -> hold C -> StrongARM -> NAND SR latch -> Q[s] -> logic
 VCAL (pad, 1 nH) <- C_ext, R_ext <- RCHG <- hf_calsw <- VSTIM         EN, SEL, CHG, DIS <-- logic
 VREFN .. 32 x half-LSB res_high_po, MIM on each tap .. VREFP                       D[3:0] <-- logic
 CLK -> hf_clkbuf -> 60 latch-based clock gates
```

doc/datasheet.md describes the block for a designer who integrates it: pins, operating conditions,
the calibration's operation and timing, every row with its source and run, the power sum and what
is not met.

## Blocks

| block | file | what it is |
|---|---|---|
| hf_strongarm | cells/hf_strongarm.spice | nfet_01v8_lvt input pair, reset of all four inner nodes |
| hf_srlatch | cells/hf_srlatch.spice | NAND SR latch holding the decision through reset |
| hf_bootsw | cells/hf_bootsw.spice | bootstrapped sampling nfet: its gate at the input plus VDD while on |
| hf_tgmux | cells/hf_tgmux.spice | sampling mux: VIN or VCAL through a bootstrapped gate onto a MIM hold capacitor, opens at the slice clock's rise |
| hf_tgtap | cells/hf_tgtap.spice | the tap side's equal bootstrapped gate and hold capacitor |
| hf_clkgate | cells/hf_clkgate.spice | latch-based clock gate |
| hf_slice | cells/hf_slice.spice | one comparator: clock gate, two sampling gates, StrongARM, SR latch |
| hf_tile | cells/hf_tile.spice | the four slices of one level; drawn (layout/hf_layout.tcl) |
| hf_ladder_seg, _bot, _top | cells/hf_ladder_*.spice | two half-LSB resistors and the tap decoupling of one tile (drawn); the string's ends |
| hf_calsw | cells/hf_calsw.spice | charge and discharge switches of the calibration network, VCAL snubber |
| hf_clkbuf | cells/hf_clkbuf.spice | clock distribution to the 60 gates |
| hf_core | cells/hf_core.spice | 15 tiles, ladder, hf_calsw, hf_clkbuf, estimated wire loads |
| hf_ctrl | rtl/hf_ctrl.sv | conversion, background selection loop, status port |
| hf_model | model/hf_model.sv | real-number model of hf_core, for the model bench and the logic bench |

The pins of the calibration loop (ideal flip counts, kept to 1/8 count) come from
hurdleflash/pins.py, which writes rtl/hf_pins_pkg.sv (`python3 tools/gen_pins.py`). They use the
drawn chip's own exponential: the asymptote 1.46062 V and tau 4.000 us that hurdleflash/loaded.py
fits to the loaded exponential at tt on the extracted tile (the run and its command are named in
hurdleflash/params.py). Every bench whose windows start part-way through an exponential (calerr,
typ, convert) works out the loaded exponential of its own corner and tile first, through
`benches/core_run.py --loaded`:

1. benches/vcal_draw.sp clocks three tiles on VCAL sources held at 0, 0.35, 0.7, 0.9, 1.1, 1.3
   and 1.45 V: the slice under calibration (A on VCAL, its neighbours gated), four converting
   slices and four gated ones. The sources' currents give the charge that the slice under
   calibration takes a cycle and the current of the 59 off gates (figures below).
2. benches/vcal_net.sp charges the calibration network (pads, R_ext, C_ext, the switches at the
   corner) from 0 V with that load on VCAL as a table current source. Its VCAL, from the CHG
   pin's rise, is the exponential from which each window takes its first V_C.

The bench prints the draws, the fitted asymptote and tau, and the residual: the corner's
exponential less the pins' target at the time the pins give levels 1 and 15. The project's row
vcal_residual holds it within 1 mV. With the board's network at 200 pF and 20.5 kOhm, ff_1v9_85
left 1.06 mV at level 1 (doc/failures.md); the network is now 1.5 times stiffer, C_ext 300 pF and
R_ext 13.483 kOhm, for the same tau (benches/include/calnet.spice). The schematic slice draws less
(8.6 fC a cycle at 0.9 V), so convert, which runs the schematic tile, starts from an exponential
above the pins' (1.4841 V and 4.072 us at tt, convert, full) and reads level 1's A 0.23 LSB
low.

After reset the loop's first pass measures the 60 slices one at a time while the A slices
convert. The logic bench gives it 30,214 cycles (0.30 ms; logic bench with these pins) and checks
that every slice then has an unsaturated rank. A slice that the loop enables (a substitute, or the
best slice before it becomes the pick) is clocked for two cycles before the code reads it, because
its first decisions after a gated time can be wrong (design review D4); the logic bench checks
this at every swap, with the make-before-break order of each substitution and restore.

## Selection as the chip makes it

The chip ranks each level's four slices by their flip counts on VCAL, with the converter's other
levels converting and loading VIN and the ladder. The select bench (benches/select_run.py) does
the same on the drawn tile, one deck a level (benches/select_tile.sp):

- the level's extracted tile on the whole ladder, with the clock buffer and the calibration
  network's pads and bond wires;
- the other 14 levels' converting slices as loads: on VIN, this tile's VIN current mirrored 14
  times (their gates sit on the same node and open at the same instants); on each other level's
  own tap, the mean tap current of this tile's clocked slices, scaled to that tap's voltage by
  the drawn slice's charge law;
- four phases, each with a slice on VCAL and another converting beside it, as the chip clocks a
  level while it measures a slice (A beside B, B beside A; L and H beside each other, where the
  chip has the pick beside them, so that each slice also converts once). Two
  successive-approximation searches follow the two slices' decisions as the logic captures them:
  VIN's 200 Ohm source for the converting slice (its conversion threshold, referred to the
  source) and VCAL behind its bond wire for the measured one (its calibration threshold), seven
  decisions each, the last step 0.31 mV.

Each conversion threshold is then raised by what the measured slice's tap draw beside it takes
off its tap (that draw times the ladder's transfer resistance, and the tap resistor where the two
share a tap input); the bench prints each correction (up to about 1 mV). Each calibration
threshold becomes the flip count at which the run's own loaded exponential first reaches it at a
sampling instant, the logic's rule (hurdleflash/rule.py) ranks the four counts in the first
pass's order, and the figures are taken on the picks' conversion thresholds
(hurdleflash/selection.py). The specification's threshold_error, select_missing_codes and
threshold_error_before hold them on the three mismatch samples at tt; the corner runs measure
nothing.

## The real-number model

model/hf_model.sv is a real-number model of hf_core in SystemVerilog with real ports, and
model/tb_model.sv runs the real hf_ctrl around it in Icarus. Each of its 60 slices has a
threshold on VIN and one on VCAL. It samples its input as its gate opens, 0.3 ns after the CLK
pin's rise, adds input-referred noise from a seeded generator, and decides after
t_d = t_ref + tau_r ln(v_ref / |dv|), which the logic captures if it comes 0.5 ns before the
falling edge. VCAL follows A (1 - exp(-t / tau)) from the CHG edge and falls to 0 V while DIS is
on, and VIN is shifted by the converting gates' draw. The model bench (benches/model_run.py)
takes every parameter from its own block runs at the same corner and mismatch sample:

| parameter | block run |
|---|---|
| A and tau, with the slice under calibration's draw and the off gates' leakage | the loaded exponential: benches/vcal_draw.sp and vcal_net.sp, as for calerr |
| noise | benches/noise.sp, without mismatch |
| t_ref and tau_r | benches/decision.sp at 6 and 60 mV, without mismatch |
| each slice's threshold on VIN | a tile deck (benches/model_tile.sp) with the level's four slices on a VIN staircase of 1.95 mV a cycle |
| each slice's threshold on VCAL | the same tile with the slice on VCAL and its substitute on VIN, as the chip clocks them in a measurement, on a VCAL staircase of 0.4 mV a cycle around its VIN threshold |

The tiles are those of levels 1, 8 and 15, each with the whole ladder and the calibration
network; the other levels' slices take offsets drawn from the measured mean and spread. The bench
runs the schematic tile (on the extracted tile a cycle of these decks cost 3 s against 1.2 s). The
schematic slice draws less from VCAL than the drawn one, so on this circuit the exponential runs
above the pins' (1.483 to 1.487 V and 4.07 us at tt, against 1.45784 V and 4.000 us), and the
logic reads its slices 4 to 11 mV low: the model bench's figures are those of the schematic core
with the drawn chip's pins.

model_agreement compares the model with the transistors of the same sample. For each of the 12
slices of the three tiles, a transistor run clocks the slice on VCAL beside its substitute and
starts it on the run's loaded exponential a few counts before its crossing. Its flip window is
VCAL at the two samples on either side of its first flip. The model, with its noise off, runs the
loop on the same three levels with hf_ctrl. The row's figure is the largest of two things. One is
how far each slice's threshold, read from the model's flip count on the model's own exponential,
lies outside the transistors' flip window. The other is how far each level's picked conversion
threshold lies from that of the slice that the transistors' own counts would pick. A slice whose
model count is one count off reads about half a count outside its window (0.5 mV at level 15,
0.95 mV at level 1).

With its noise on, the model then runs the first pass over all 60 slices and records a coherent
sine of 4,096 samples with the calibration held and again with it running: model_enob and
model_sndr_shift, stretch rows that gate nothing. The bench measures on the three mismatch
samples at tt only; its runs at the other corners measure nothing and print so (signoff/pending).

The pick statistics (design review R6) come from hurdleflash/pickstats.py, the model's equations
in Python over many seeded banks (not the SystemVerilog model): each slice's conversion threshold
is its tap plus a normal offset, the logic reads it on VCAL plus the level's calibration bias and
ranks by hurdleflash/rule.py, and a bank misses when a level's pick lies over half an LSB from its
ideal. `python3 -m hurdleflash.pickstats --banks 20000`:

| offset sigma | no calibration bias | the measured bias (about -3.2 mV at level 1, -2.7 mV at level 15) |
|---|---|---|
| 7 mV | 2.05 % of banks miss | 7.95 % |
| 8 mV | 5.36 % | 13.78 % |

The measured bias is calerr's path offset at tt on the extracted tiles (signoff sim, the mean of
each level's two slices, straight between levels 1 and 15; a slice reads that much below its
conversion threshold, so its picks lie about that far above their ideal). Without bias the
figures agree with the selection budget's estimate (2.0 % and 5.1 %). The path offset moves over
the corners (signoff/pending, cal_error and path_offset); select measures the selection itself.

## Layout

`make layout` draws hf_tile and hf_ladder_seg from layout/hf_layout.tcl in Magic (the kit's
device procedures, wires by hand; one slice drawn once and placed four times, the signal and tap
gates as mirror images, the StrongARM's input pair split ABBA with dummies, a 206 Ohm resistor
on each of the tile's three tap inputs, the ladder's two 40 um wide resistors between dummies,
13,137 um^2 a segment) and runs the sign-off's DRC (Magic and KLayout), netgen LVS and C-only
extraction through signoff/hf_tile.toml. The benches then simulate the extracted tile and ladder
segment, except convert and the model bench, which use the schematic tile with the extracted
ladder segment: convert's whole-core ramp at three corners (typ converts on the extracted tile at
tt) and the model bench's tile decks. Nothing drawn or extracted is committed; CI draws it from
the script.

![tile layout](doc/tile_layout.png)

doc/tile_layout.png is drawn by `$PYTHON_EXE tools/plot_layout.py` from build/layout/hf_tile.gds.

## Results

"x" marks figures of the extracted tile and ladder segment, "s" of the schematic tile (with the
extracted ladder segment), "m" of the real-number model. "full" is the full sign-off run on a
clean clone of commit 8ff832b (`.ci/run` with an empty HOME, ngspice 45, sky130A, 47.5 minutes),
which had the sampling gates' small drivers and the 118 uA string; "sim" marks `signoff sim` runs
of the work tree of 5e6d308, which has this tile and ladder, of the benches that its changes
touch (typ, calerr at three corners, select, convert at ss_1v7_m40, decision at
ss_1v7_m40, path_lone, and signoff run of hf_tile.toml and hf_crossed.toml). "sim, per slice"
marks the signoff run of hf_tile.toml on the same tile with the decision bench in its present
form, each level-1 slice alone about its own threshold. Rows that are not met, and parts not
built, are listed in signoff/pending.

| row | specification | tt_1v8_27 | ss_1v7_m40 | ff_1v9_85 | state |
|---|---|---|---|---|---|
| convert_typ: missing codes, 1 MHz sine with the logic | 0 | 0 (x, full; and x, sim) | | | met |
| convert_corners: missing codes, full-scale ramp with the logic | 0 | 0 (s, full) | 0 (s, full) | 0 (s, full) | met |
| power: VDD and references, with the logic converting | <= 2 mW | 2.50 mW (x, CI run of 6ce2682) | | | open after three attempts |
| cal_error: levels 1 and 15, against the slow ramp on VIN | <= 0.2 LSB | 0.2091 LSB (x, CI run of 6ce2682) | 0.1327 LSB (x, CI run of 6ce2682) | 0.3218 LSB (x, CI run of 6ce2682) | open after five attempts |
| vcal_residual (the project's own): the corner's loaded exponential against the pins', levels 1 and 15 | <= 1 mV | 0.032 mV (x, sim) | 0.571 mV (x, sim) | 0.770 mV (x, sim) | met |
| cal_disturbance: VIN at 0.7 V and 1.1 V | <= 2.5 mV | 0.017 mV (x, full) | 0.0049 mV (x, full) | 0.020 mV (x, full) | met |
| noise: input-referred, .noise estimate | <= 1.5 mV rms | 0.387 mV (x, full) | 0.267 mV (x, full) | 0.481 mV (x, full) | met |
| decision: 6 mV overdrive, level 1, loaded | <= 3.5 ns | | 4.25 ns, slice L (x, sim, per slice) | | open after three attempts |
| decision_l, decision_a, decision_b, decision_h (the project's own): each level-1 slice alone on VIN at 6 mV about its own threshold | <= 3.5 ns | | 4.25, 3.75, 3.75, 3.37 ns (x, sim, per slice) | | L, A and B open after three attempts; H met |
| threshold_error after selection, 3 mismatch samples: the drawn tile in the converter's loading, ranked by flip counts as the chip ranks | <= 0.5 LSB | 0.372, 0.240, 0.412 LSB (x, CI run of 6ce2682) | | | met |
| select_missing_codes, 3 samples | 0 | 0, 0, 0 (x, CI run of 6ce2682) | | | met |
| ladder_taps (the project's own): the taps with no load against their design values | <= 1 mV | 0.006 mV (sim) | 0.45 mV (sim) | 0.62 mV (sim) | met |
| threshold_error_before, 3 samples (reported) | none | 0.382 to 0.619 LSB (x, CI run of 6ce2682) | | | reported |
| logic_bench, logic_reset (Icarus, hf_ctrl around the model) | 0, 0 | 0, 0 (full) | | | met |
| flow: setup and hold slack, violations (slow and fast Liberty) | >= 0, >= 0, 0 | 0.309 ns, 0.126 ns, 0 (full, with EN, SEL, CHG and DIS due 1 ns before the CLK pin's rise: 0.339 ns at slow); 0.410 ns, 0.122 ns, 0 in the full run of 82cba40, before that constraint | | | met |
| model_agreement: the model's thresholds and picks against the transistors', 3 mismatch samples | <= 1.5 mV | 0.630, 1.107, 0.793 mV (m against s, CI run of 6ce2682) | | | met |
| model_enob, model_sndr_shift (stretch): a 4,096-sample sine after the first pass, calibration held and running | >= 3.8 bits, <= 0.1 dB | 3.780, 3.829, 3.782 bits and 0.009, 0.011, 0.089 dB on the three samples (m, schematic parameters, full); the nominal run measures nothing | not measured | not measured | reported |
| typ_flip (the project's own): unsaturated results with the pick back on A | >= 1 | 1 (x, sim; level 1's A reads +0.27 LSB) | | | met |
| convert_order (the project's own): codes stepping back | 0 | 0 (s, full) | 0 (s, full) | 0 (s, full) | met |
| tile_decision (hf_tile.toml) | <= 3.5 ns | | 4.25 ns, slice L (x, sim, per slice) | | open after three attempts |
| gate_settling, gate_ron, hold_capacitance (hf_crossed.toml, the project's own) at the six crossed corners | <= 2.5 ns, <= 3 kOhm, >= 100 fF | worst 2.347 ns and 2455 ohm at fs_1v7_85, 104.3 fF at ss_1v7_m40_rclow (s, full) | | | met |

convert reads level 1's A at -0.23 LSB at each corner from its flip count (s, full: the schematic
slice's exponential runs above the pins', 1.484 V and 4.07 us), unsaturated, and moves the pick
back to A; typ reads it at +0.21 LSB (x, full).
The tile passes DRC (Magic and KLayout), LVS and C-only extraction (full hf_tile run). Moving
VCAL between the supply buses cut the calibration node's disturbance from 0.374 mV (caldist, tt,
extracted, before) to 0.028 mV (full run of 31c7716; 0.014 to 0.017 mV in the full runs of c5e650a,
9ff984b and 82cba40, which read three cycles a run in place of four).

The logic's power is not in the power row, because hf_ctrl runs as RTL in d_cosim and draws no
current there. The flow reports 0.868 mW for it at tt (full), annotated with the switching
activity of flow/activity/tb_activity.sv: the routed netlist on the kit's Verilog models, with
behavioural slices converting a sine while the loop measures, 5,000 cycles with 10 measurements,
14,866 of 14,870 pins annotated. With the flow's default activity, which clocks every gated branch
each cycle, it reports 0.952 mW (5.05 mW in the full run of 82cba40, before the clock gates lost
their trees). Against the 0.6 mW budget the logic is open after three attempts (signoff/pending,
logic_power), and the sum with the analog row is 3.15 mW against 2 mW. The stimulus in the power row
is what typ's 44-cycle window sees, which lies inside a charge. Averaged over the loop, the
stimulus takes C V_flip VSTIM a measurement (hurdleflash/stimulus.py, with a unit test of known C,
V and T), about 81 uW for the 302.6 pF node (C_ext 300 pF, the VCAL pad, snubber and bus) over the
first pass's 30,214 cycles; typ's window counts its own VSTIM current over the power window.

![typ codes](doc/typ_codes.png)

doc/typ_codes.png is drawn by `python3 tools/plot_typ.py RUN_FOLDER --tile extracted` (matplotlib)
from a typ run: the code D[3:0] of the transistor core with its logic against an ideal quantizer
fed the same sine. Drawn from the full run's typ (tt, extracted tile), whose window ends at
440 ns.

Block figures (schematic): sampling gate Ron 1.5 to 2.5 kOhm at every corner and crossing, its
worst device voltage 2.07 V and junction forward bias 0.26 V against 1.9 V and reverse bias
(tgmux.sp, open; run on the gate before its drivers were enlarged), 8.6 fC drawn from its input
a cycle at tt; the third decision right after
1 ms gated (bootstart.sp, tt, ss and ff); the VIN path reads 10.2 mV above the VCAL path at
level 1 and 9.2 mV at level 15 with the 45 gated slices' loads left out (path_offset.sp, tt);
clock edge 92 ps and skew 9.6 ps at ss (clkbuf.sp); ladder current 118 uA and worst Thevenin
844 ohm at tt for the first cut's 10 um string (ladder.sp; the 40 um string carries about 475 uA,
a quarter of that Thevenin resistance by arithmetic). The crossed corners are in
doc/crossed_corners.md; their gate rows are of the present gate (hf_crossed, full).

Block figures (extracted tile, calerr's loaded exponential, full, each corner): the slice
under calibration takes 4.61, 11.37, 17.02, 20.11, 23.07, 25.61 and 27.60 fC a cycle from VCAL
at 0, 0.35, 0.7, 0.9, 1.1, 1.3 and 1.45 V at tt, and the 59 off gates take under 1 nA at tt. The
loaded exponential is 1.46062 V and 4.0003 us at tt. A lone drawn slice with no other gate on
VIN (path_lone.sp, signoff sim) holds its VCAL path 1.13, 0.92 and 1.23 mV above its VIN path
at level 1 and 1.84, 1.60 and 2.02 mV above at level 15 (tt, ss, ff; 4.92 to 12.72 mV below
before its sampling gates opened ahead of the StrongARM's tail, doc/failures.md); calerr's path
offsets, with 15 drawn gates on VIN, are in signoff/pending (path_offset). The gates open 0.67
(VCAL) and 0.72 ns (VIN) after the CLK pin at tt, 0.19 ns before the tail turns on, and 0.87
and 0.94 ns at ss_1v7_m40, 0.26 ns before it (path_lone's slice A at level 15, extracted).
select prints the taps with the converter's loading: within about 7 mV of their ideal, 2.8 mV
of it the end pieces' shift (cells/hf_ladder_bot.spice gives its reason).

## Use

    make typ      # the whole converter with its logic on a 1 MHz sine at tt: codes and missing codes
    make layout   # draws the tile and the ladder segment, then DRC, LVS and extraction
    make test     # pytest, the logic bench and the whole sign-off of the three configurations

`make noise CORNER=ff_1v9_85` prints the input-referred noise, a .noise estimate of the extracted
tile. `make crossed` runs the block benches at the crossed corners (doc/crossed_corners.md).
`make cal LEVEL=7` runs the four measurements of level 7 on hf_core with the logic while the rest
convert a 1 MHz sine (benches/cal_run.py, the extracted tile at tt with the kit's mismatch drawn
from seed SEED, default 1). Each measurement is a whole-core run of its own from the bench preload
20 counts before the crossing of the slice's tap, with the level's earlier results ranked and its
pick converting as the loop leaves them, and it stops 30 ns after the result; the runs go one
after another, about an hour in all. It prints each flip count, each error in LSB and the pick
after each result (the logic's rule on the results so far). It is recorded here, not run in CI.
`make cal LEVEL=7` on a clean clone of a350142 (the tile and ladder before the sampling gates'
drivers and the stiffer string; the logic before its power gates, functionally the
same; x, tt, mismatch seed 1; 41 minutes, 39.7 CPU-minutes):

| slice | preload count | flip count | error | pick after it |
|---|---|---|---|---|
| A | 347 | 358 | -9.75 counts, -0.568 LSB | A |
| B | 347 | 370 | +2.25 counts, +0.131 LSB | B |
| L | 339 | 348 | -19.75 counts, -1.151 LSB | B |
| H | 356 | 367 | -0.75 counts, -0.044 LSB | H |

L sits on the tap half an LSB below the level and H on the one above, so a centred L reads
-0.5 LSB and a centred H +0.5 LSB; this H reads 12 mV below its tap and is picked. The run's own
loaded exponential, with this sample's draw, lies 0.51 mV and 1.15 mV below the pins' target at
levels 1 and 15 (the nominal tile gives 0.07 mV, vcal_residual).

The sign-off plants four faults in copies of the project (tests/faults/, each patch's first lines
say what it plants) and expects each to fail its row:

| fault | slip | row that catches it |
|---|---|---|
| logic_substitute_self | the substitute is the measured slice itself | logic_bench |
| logic_restore_break | the restore gates the old pick in the cycle that it enables the best | logic_bench |
| layout_input_pair_crossed | the StrongARM's input pair crossed in the drawn tile | make layout (LVS) |
| circuit_ladder_top_narrow | the ladder's top end piece at its first cut's 10 um width, where it is 47.4 um | ladder_taps |

The ladder slip also moves the model bench's offsets, which read their thresholds on that ladder;
with the first cut's ladder (118 uA, a 5.73 um top end piece, a patched copy, signoff sim at tt)
they moved by -4.4 to -5.0 mV while model_agreement stayed met, as the model and the transistors
see the same taps. The second circuit fault is not built (signoff/pending).

The sign-off tool `signoff` is needed and must be on PATH: `make test` runs
`signoff run signoff/hf_tile.toml` (the drawn tile alone), `signoff run signoff/hf_crossed.toml`
(the sampling gate at the six crossed corners) and `signoff run signoff/hurdleflash.toml`,
which simulates every bench at the three corners and with fixed-seed mismatch where the
specification asks for it, and holds each figure to the specification. Only its last line
decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
signoff/pending, the one list of what is not met or not built yet.

## Simulation cost

The kit's combined device models keep 40 to 48 binned model cards inside each FET's subcircuit,
with parameters that follow the instance, and ngspice builds every card for every instance
(about 0.8 MB an instance, so a whole-core run held about 5 GB). ngspice picks for each instance
the one card whose length and width ranges hold it, and evaluates no other. Before each command
bench's deck runs, hurdleflash/bins.py writes beside it a copy of the kit's FET model file cut to
the cards that the deck's own devices fall in, and points a copy of the deck's header at it: the
same devices, equations and parameters, in about a fifth of the memory (typ's whole core for
30 ns: 1.18 GB against 5.33 GB and 118 s against 170 s, every saved value equal; a select tile
deck: every search interval equal). A size that no card holds stops the run.

`make test` starts every run of the sign-off at once, and the large ones wait at
hurdleflash/gate.py, which shares the machine's memory (its total less 6 GiB, 17.5 GiB here) and
its cores among them, while it keeps 5 GiB of the machine available for the benches outside it:

| kind | runs | memory held | served |
|---|---|---|---|
| load | the draw runs that work out the loaded exponential of typ, convert and calerr (benches/vcal_draw.sp, three tiles), one a VCAL level | 0.3 GiB | first: each of those runs waits for its own |
| core | typ, convert and caldist, through benches/core_run.py | 1.3 GiB | next: each is one long run |
| calerr | calerr's two ramps and four exponentials, a deck each, through benches/core_run.py --split | 0.65 GiB | next |
| tileload | the draw runs of select and the model bench | 0.3 GiB | next |
| tile | select's and the model bench's tile decks | 0.15 GiB | last, at nice 5, to the end of the run |

The gate starts nothing until 20 s after the first request, by which time the sign-off has asked
for every run, so the order follows the kinds and not which run asked first. The flow runs beside
them at nice 5, and noise, decision, ladder_taps and the logic bench start at once. The benches are windowed
as follows:

| bench | circuit | window | runs |
|---|---|---|---|
| typ | hf_core (extracted tile) and hf_ctrl, preloaded 12 counts before level 1's flip | 44 cycles: the 1 MHz sine from its minimum to 158 degrees, where code 15 has shown; the flip, its ranking and the pick's move back end by about 280 ns | tt |
| convert | the same on the schematic tile, at reltol 3e-4 | 45 cycles: a 0.4 us ramp over the full scale through the flip and the pick's move back | 3 corners |
| caldist | hf_core (extracted tile), bench inputs | four runs of 5 cycles, 3 read (VIN at 0.7 V and 1.1 V, converting and gated), from one parse of the core | 3 corners |
| calerr | extracted tiles of levels 1 and 15, ladder, calsw, 11 converting fronts cut out of the extracted tile (hurdleflash/cut.py), 41 schematic muxes | two VIN ramps of 2 mV a cycle over the taps +- 20 mV, each from its own operating point; one window a slice over +- 16 mV of its crossing, started on the corner's loaded exponential; the six runs side by side | 3 corners |
| path_lone | one extracted tile, slice A alone on VIN and then on VCAL | 10 cycles a run, four runs (levels 1 and 15) | 3 corners by `signoff sim`; the full sign-off leaves it out, as no row takes its figures |
| select | the extracted tile of each level with the whole ladder, the clock buffer and the calibration pads; the other levels' converting gates as mirrored loads; reltol 3e-4, trapezoidal | 40 cycles: four phases of two warm-up cycles (five in the first) and seven decisions | 3 mismatch samples; the corner runs measure nothing |
| model | the schematic tiles of levels 1, 8 and 15 with the whole ladder and the calibration network; the loaded exponential; noise and decision decks | a 49-cycle VIN staircase and four 43-cycle VCAL staircases a tile, then a window of 8 to 15 cycles a slice on the loaded exponential; the model in Icarus (about 35,000 cycles of the logic) | 3 mismatch samples; the corner runs measure nothing |
| noise, decision | the level-1 tile (extracted); with ladder and clock buffer | .noise; for decision two staircase runs that find each slice's threshold (11 edges of 1 mV steps and 9 of 0.25 mV a slice) and a 14-cycle run of the decisions | 3 corners; ss |
| ladder_taps | the whole string (extracted segments) with the 10 Ohm reference sources | an operating point | 3 corners |
| logic | Icarus, hf_ctrl around the model | about 63,600 cycles, under a minute | one |
| flow | ORFS, sky130hd | slow and fast corners | one |

The typ and convert runs start from a bench preload in the d_cosim wrapper of hf_ctrl
(rtl/hf_ctrl_cosim.sv, built with HF_PRELOAD by tests/logic/build_harness.py): the logic is in
the charge phase of level 1's slice A with B converting in its place, and every capacitor of the
calibration network starts at V_C of the preloaded count on the loaded exponential of the run's
own corner and tile (`benches/core_run.py --loaded preload`). calerr's windows start alike
(`--loaded calerr`).

CPU-minutes of one run of each bench (one ngspice thread a run unless said, the loaded
exponential's two runs included) and its wait at the gate, from the full sign-off run on a clean
clone of 8ff832b at the end of the work, which took 47.5 minutes on eight cores (`.ci/run`,
2,847 s):

| bench | CPU-minutes a run | waited at the gate (minutes) | notes |
|---|---|---|---|
| typ | 16.33 | 28.3 | extracted tile; it asked after the caldists and the converts |
| convert | 13.75, 14.46, 13.09 (tt, ss, ff) | 17.4, 10.8, 23.4 | schematic tile, reltol 3e-4 |
| caldist | 8.65, 8.65, 8.58 | 11.3, 2.6, 2.6 | extracted tile |
| calerr | 25.87, 26.85, 25.77 | 2.6, 1.3, 0.6 | extracted tiles and 11 drawn converting fronts; two ramp runs and four windows |
| select | 7.25, 7.48, 7.20 a sample | not printed | 15 schematic tile decks a sample, each waiting at the gate |
| model | 14.72, 15.12, 14.99 a sample | not printed | 27 tile decks, the loaded exponential, noise and decision a sample; the corner runs none |
| noise, decision | about 1 to 2 | none (not gated) | extracted tile; decision now finds each slice's threshold first, 2.4 minutes at ss_1v7_m40 (signoff run of hf_tile.toml in the work tree) |
| flow | 7.7 minutes on the clock (461 s), four threads at nice 5, with the activity bench and the power report | | ORFS, 30 % utilisation |
| hf_tile, hf_crossed | about 1 minute each on the clock | | |

The benches' own figures add to 229 CPU-minutes, 45 of them the model bench, against 330 in the
full run of 82cba40. The same decks took 30 to 45 % fewer CPU-minutes than in that run (calerr at
tt 25.9 against 47.1, typ 16.3 against 29.0); not run down. The machine's used memory peaked at
18,302 MiB (17.9 GiB, 19.2 GB; `free -m` every 20 s) while two whole-core runs and the three
calerr runs parsed. The run of 92b6d2e, which adds the fourth planted fault (its check runs
select's three samples on the patched copy, 224 s), gave the same figures in 51.8 minutes
(3,109 s), 232 CPU-minutes of benches and a peak of 18,269 MiB. CI's 30-minute and 150
CPU-minute aim is open after three attempts
(signoff/pending, run_time): it needs a cheaper whole-core cycle, and on two cores the run would
take about two hours.
