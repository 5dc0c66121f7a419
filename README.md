# hurdleflash

hurdleflash is a 4-bit, 100 MS/s flash quantizer for SKY130, one per I and Q channel of a low-IF
2.4 GHz receiver's baseband. Its full scale is 0.7 V to 1.1 V (one LSB is 25 mV). Each of the 15
levels has four small StrongARM slices on a half-LSB res_high_po ladder: L on the tap below, A and
B on the level's own tap, H on the tap above. The logic keeps the best slice of each level
converting and, in the background, measures one slice at a time by the clock count at which it
flips on the exponential V_C = A (1 - exp(-t/tau)) from an external RC, while the other fifteen
convert. A sits 23 mV below VSTIM, because the slice under calibration draws charge from VCAL
through its bootstrapped sampling gate every cycle; the pins take that in. The threshold left
after this selection is the main figure of the design.

```
 VIN --200R--> 60 x slice: bootstrapped mux -> hold C -> StrongARM -> NAND SR latch -> Q[s] -> logic
 VCAL (pad, 1 nH) <- C_ext, R_ext <- RCHG <- hf_calsw <- VSTIM         EN, SEL, CHG, DIS <-- logic
 VREFN .. 32 x half-LSB res_high_po, MIM on each tap .. VREFP                       D[3:0] <-- logic
 CLK -> hf_clkbuf -> 60 latch-based clock gates
```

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

The pins of the calibration loop (ideal flip counts, kept to 1/8 count) come from
hurdleflash/pins.py, which writes rtl/hf_pins_pkg.sv (`python3 tools/gen_pins.py`). They use the
exponential's asymptote with the slice under calibration clocked on VCAL (1.4771 V), fitted by
tools/fit_calsw.py from benches/blocks/calsw_load.sp at tt, and R_ext = 19.908 kOhm gives
tau = 3.9995 us with that load.

## Layout

`make layout` draws hf_tile and hf_ladder_seg from layout/hf_layout.tcl in Magic (the kit's
device procedures, wires by hand; one slice drawn once and placed four times, the signal and tap
gates as mirror images, the StrongARM's input pair split ABBA with dummies, a 206 Ohm resistor
on each of the tile's three tap inputs, the ladder's two resistors between dummies) and runs the sign-off's DRC (Magic and KLayout), netgen LVS and C-only
extraction through signoff/hf_tile.toml. The benches then simulate the extracted tile and ladder
segment, except convert and select, which use the schematic tile with the extracted ladder
segment: convert's whole-core ramp at three corners (typ converts on the extracted tile at tt),
and select's 15 tile decks a sample (its rows are transistor rows). Nothing drawn or extracted
is committed; CI draws it from the script.

![tile layout](doc/tile_layout.png)

doc/tile_layout.png is drawn by `$PYTHON_EXE tools/plot_layout.py` from build/layout/hf_tile.gds.

## Results

"x" marks figures of the extracted tile and ladder segment, "s" of the schematic tile (with the
extracted ladder segment). "full" is the full sign-off run on a clean clone of commit c5e650a
at the end of the work (`.ci/run` with an empty HOME, ngspice 45, sky130A, 106 minutes); the
others are `signoff sim` runs of one bench during the work. Rows that are not met, and parts not
built, are listed in signoff/pending.

| row | specification | tt_1v8_27 | ss_1v7_m40 | ff_1v9_85 | state |
|---|---|---|---|---|---|
| convert_typ: missing codes, 1 MHz sine with the logic | 0 | 0 (x, full; and x, sim) | | | met |
| convert_corners: missing codes, full-scale ramp with the logic | 0 | 0 (s, full) | 0 (s, full) | 0 (s, full) | met |
| power: VDD and references, with the logic converting | <= 2 mW | 2.25 mW (x, full); 0.90 mW (s, convert, full) | | | open after three attempts |
| cal_error: levels 1 and 15, against the slow ramp on VIN | <= 0.2 LSB | 0.2427 LSB (x, full) | 0.2808 LSB (x, full) | 0.1831 LSB (x, full) | open after three attempts |
| cal_disturbance: VIN at 0.7 V and 1.1 V | <= 2.5 mV | 0.014 mV (x, full) | 0.0082 mV (x, full) | 0.0068 mV (x, full) | met |
| noise: input-referred, .noise estimate | <= 1.5 mV rms | 0.387 mV (x, full) | 0.267 mV (x, full) | 0.481 mV (x, full) | met |
| decision: 6 mV overdrive, level 1, loaded | <= 3.5 ns | | 3.63 ns (x, full); 1.67 ns (s, an earlier cut) | | open after three attempts |
| threshold_error after selection, 3 mismatch samples | <= 0.5 LSB | 0.312, 0.390, 0.468 LSB (s, full) | | | met |
| select_missing_codes | 0 | 0, 0, 0 (s, full) | | | met |
| threshold_error_before (reported) | none | 1.092, 0.624, 0.546 LSB (s, full) | | | reported |
| logic_bench, logic_reset (Icarus) | 0, 0 | 0, 0 (full) | | | met |
| flow: setup and hold slack, violations (slow and fast Liberty) | >= 0, >= 0, 0 | 0.281 ns, 0.107 ns, 0 (full, 30 % utilisation with padding); 0.383 ns, 0.112 ns, 0 (full run of 31c7716, 25 %) | | | met |
| model_agreement, model_enob, model_sndr_shift | | | | | not built |
| typ_flip (the project's own): unsaturated results with the pick back on A | >= 1 | 1 (x, full; level 1's A reads +0.30 LSB) | | | met |
| convert_order (the project's own): codes stepping back | 0 | 0 (s, full) | 0 (s, full) | 0 (s, full) | met |
| tile_decision (hf_tile.toml) | <= 3.5 ns | | 3.63 ns (x, full) | | open after three attempts |

convert reads level 1's A at -0.075 LSB at each corner (tt, ss, ff) from its flip count, all
unsaturated, and moves the pick back to A at every corner; typ reads it at +0.30 LSB.
The tile passes DRC (Magic and KLayout), LVS and C-only extraction (full hf_tile run). Moving
VCAL between the supply buses cut the calibration node's disturbance from 0.374 mV (caldist, tt,
extracted, before) to 0.028 mV (full run of 31c7716; 0.014 mV in the full run of c5e650a, which
reads three cycles a run in place of four).

The logic's power is not in the power row, because hf_ctrl runs as RTL in d_cosim and draws no
current there. The flow reports 9.82 mW for it with its default switching activity (full; 14.46 mW
in the full run of 31c7716 at 25 % utilisation and with a redundant enable term; 4.96 mW before the
clock tree lost its delay chains), which clocks every gated branch each cycle, against its 0.6 mW
budget, so the sum with the analog part is not yet shown under 2 mW.

![typ codes](doc/typ_codes.png)

doc/typ_codes.png is drawn by `python3 tools/plot_typ.py RUN_FOLDER --tile extracted` (matplotlib)
from a typ run: the code D[3:0] of the transistor core with its logic against an ideal quantizer
fed the same sine. Drawn from the full run's typ (tt, extracted tile), whose window ends at
440 ns.

Block figures (schematic): sampling gate Ron 1.5 to 2.5 kOhm at every corner and crossing, its
worst device voltage 2.07 V and junction forward bias 0.26 V against 1.9 V and reverse bias
(tgmux.sp, open), 8.6 fC drawn from its input a cycle at tt; VCAL asymptote 1.4771 V and tau
3.9995 us with the slice under calibration clocked (calsw_load.sp, tt); the worst tap moves
6.5 mV with the chip's 16 tap gates clocked (ladder_load.sp, tt); the third decision right after
1 ms gated (bootstart.sp, tt, ss and ff); the VIN path reads 10.2 mV above the VCAL path at
level 1 and 9.2 mV at level 15 with the 45 gated slices' loads left out (path_offset.sp, tt);
clock edge 92 ps and skew 9.6 ps at ss (clkbuf.sp); ladder current 118 uA and worst Thevenin
844 ohm at tt (ladder.sp). The crossed corners are in doc/crossed_corners.md.

## Use

    make typ      # the whole converter with its logic on a 1 MHz sine at tt: codes and missing codes
    make layout   # draws the tile and the ladder segment, then DRC, LVS and extraction
    make test     # pytest, the logic bench and the whole sign-off of both configurations

`make noise CORNER=ff_1v9_85` prints the input-referred noise, a .noise estimate of the extracted
tile. `make crossed` runs the block benches at the crossed corners (doc/crossed_corners.md).
`make cal` is not built yet; it is on the open list (signoff/pending).

The sign-off tool `signoff` is needed and must be on PATH: `make test` runs
`signoff run signoff/hf_tile.toml` (the drawn tile alone) and `signoff run signoff/hurdleflash.toml`,
which simulates every bench at the three corners and with fixed-seed mismatch where the
specification asks for it, and holds each figure to the specification. Only its last line
decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
signoff/pending, the one list of what is not met or not built yet.

## Simulation cost

A clock cycle of the whole core costs about twice what it did with plain sampling gates, twice
again on the extracted tile, and a whole-core run holds about 5.3 GB (the kit's models are kept
for every device instance). typ, convert and caldist therefore run through benches/core_run.py,
which takes one of three memory slots (file locks in the temporary folder; three whole-core runs
leave about 6 GB for the rest) before ngspice starts, while the sign-off runs six benches at a
time (`make test`, at most the machine's cores) and the smaller benches fill the other cores.
The benches are windowed as follows:

| bench | circuit | window | runs |
|---|---|---|---|
| typ | hf_core (extracted tile) and hf_ctrl, preloaded 12 counts before level 1's flip | 44 cycles: the 1 MHz sine from its minimum to 158 degrees, where code 15 has shown; the flip, its ranking and the pick's move back end by about 280 ns | tt |
| convert | the same on the schematic tile, at reltol 3e-4 | 45 cycles: a 0.4 us ramp over the full scale through the flip and the pick's move back | 3 corners |
| caldist | hf_core (extracted tile), bench inputs | four runs of 5 cycles, 3 read (VIN at 0.7 V and 1.1 V, converting and gated) | 3 corners |
| calerr | extracted tiles of levels 1 and 15, ladder, calsw, 52 muxes (11 clocked) | a VIN ramp of 2 mV a cycle over the taps +- 20 mV; one preloaded exponential window a slice over +- 16 mV of its crossing | 3 corners |
| select | 15 tile decks a sample, each tile with the whole ladder, at reltol 3e-4 | a VIN staircase of 1.95 mV a cycle over V_2k +- 45 mV | 3 mismatch samples |
| noise, decision | the level-1 tile (extracted); with ladder and clock buffer | .noise and a short transient | 3 corners; ss |
| logic | Icarus | about 63,600 cycles, under a minute | one |
| flow | ORFS, sky130hd | slow and fast corners | one |

The typ and convert runs start from a bench preload in the d_cosim wrapper of hf_ctrl
(rtl/hf_ctrl_cosim.sv, built with HF_PRELOAD by tests/logic/build_harness.py): the logic is in
the charge phase of level 1's slice A with B converting in its place, and every capacitor of the
calibration network starts at V_C of the preloaded count.

CPU-minutes of one run of each bench (one ngspice thread a run unless said), from the full
sign-off run on a clean clone of c5e650a at the end of the work, which ran six benches at a time
on eight cores and took 106 minutes and 529 CPU-minutes in all (`.ci/run`, 6,340 s, user time
of the whole run):

| bench | CPU-minutes a run | notes |
|---|---|---|
| typ | 37.2 | extracted tile; it waited 39 minutes for a memory slot behind the three converts |
| convert | 35.2, 36.6, 34.4 (tt, ss, ff) | schematic tile, reltol 3e-4, three at once |
| caldist | 19.5, 20.1, 18.4 | extracted tile |
| calerr | about 60 minutes a corner on the clock | extracted tiles, beside the whole-core runs |
| select | 35.5 to 35.8 a sample, three decks at a time | schematic tiles, three samples at once beside typ, caldist and calerr (up to 12 runs on eight cores) |
| noise, decision | about 1 to 2 | extracted tile |
| flow | 19 minutes on the clock (1,151 s) and 43 CPU-minutes, four threads | ORFS, 30 % utilisation |
| hf_tile (DRC, LVS, extraction, decision) | about 3 minutes | |

The whole-core runs took about 201 CPU-minutes three at a time (215 in the run of 31c7716 with
the longer typ and caldist windows), and each ran slower on the clock than its CPU time while
three shared the memory. The sign-off held a job for typ while it waited for its slot, so five
cores worked for the first 40 minutes, and started the flow last. CI's 30-minute and 150
CPU-minute aim is open (signoff/pending, run_time).
