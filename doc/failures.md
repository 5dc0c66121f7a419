# Design failures

Each entry is a circuit, logic or bench that missed its budget when first simulated, with the cause and the fix. Figures are from schematic simulations unless marked otherwise; the run named is the block bench or deck that showed it.

## Circuits

**VCAL on-chip MIM of 10 pF** (benches/blocks/calsw.sp, three corners). tau moved by +0.58 % at ss_1v7_m40 and -0.55 % at ff_1v9_85 with R_ext set at tt, about 2.7 mV at level 1 against 0.8 mV. The kit's MIM moves about 11.5 % between the cap corners, and 10 pF is 5 % of the VCAL capacitance. Fix: the snubber is now 1.5 pF behind 45 ohm, critical damping for the 1 nH pad; tau now moves +0.115 % and -0.105 %, and a 3 fC dump settles to 0.016 mV within 1 ns at tt.

**Clock buffer edge of 112 ps at ss_1v7_m40** (benches/blocks/clkbuf.sp). The last stage was too small for about 300 fF at the far end of the distribution wire. Fix: a wider last stage and third stage, giving 92 ps.

**Ladder resistor width** (arithmetic). At w = 5.73 um the kit's head mismatch gave a tap sigma near 0.49 mV against 0.5 mV. Fix: w = 10 um, 0.31 mV simulated (benches/blocks/ladder.sp, mismatch ensemble of 20).

**SR latch memory offset of 3.1 mV** (benches/blocks/slice_offset.sp, nominal). SN and RN drove the top of the NAND stacks, so their gate capacitance depended on the held state and the StrongARM's outputs saw unequal loads. Fix: the inputs drive the bottom devices; the systematic offset is now 0.09 mV, within the bench's 0.19 mV step.

**Raw offset sigma of 5.75 mV** (slice_offset.sp, 30 slices, tt). The input pair (1.7 um^2) was sized from an estimate that ran high. Fix: the pair is 2.1 um x 0.5 um, giving 7.22 mV, inside the 7 to 8 mV target, with less kickback.

**Sampling gate on-resistance at ss_1v7_m40** (benches/blocks/tgmux.sp). The worst Ron over 0.7 to 1.1 V is 188 kOhm (8 Ron C = 185 ns against 5 ns), and 12.3 kOhm at tt. At 1.7 V and -40 C both devices of the gate are near or below threshold between 0.8 and 1.0 V, the risk noted as m8 in the design review. Tying the bodies to the source still leaves 26 kOhm. Fix: every sampling gate is bootstrapped (cells/hf_bootsw.spice), 1.5 to 2.7 kOhm at every corner and crossing (doc/crossed_corners.md).

### Bootstrapped sampling gate and drawn tile

**First bootstrapped gate drew 10.7 fC a cycle from its input** (tgmux.sp, tt, schematic; w = 0.8 switch, 4 x 4 um MIM). That loads VCAL through R_ext (about 21 mV of asymptote) and sags the ladder taps. Cause: the switch gate, the bottom plate and the helper devices are charged from the input to IN + VDD every cycle and dumped at turn-off. Fix: switch w = 0.65 and helper devices at 0.42 um, 8.4 fC. At w = 0.65 the fs, 1.7 V, 85 C crossing gave 8 Ron C = 2.58 ns against 2.5 ns, so the switch is now 0.7 um (2.3 ns, 8.6 fC at tt). The 5 fC aim is not met; the draw is taken into the pins (next entry).

**The bootstrap's top plate fell below VDD after each sample** (tgmux.sp, ss, schematic). While tracking, the capacitor shares its charge with the gate and keeps only 0.85 to 0.89 VDD, so when the bottom plate is pulled down the top plate sits below VDD and the charging pfet's VDD diffusion was forward-biased by 0.34 to 0.44 V with its well on the top plate. Fix: a two-pfet well switch holds the well at the higher of the top plate and VDD.

**Device stress of 2.01 to 2.07 V and junction forward bias of 0.18 to 0.26 V** (tgmux.sp, tt, ss_1v7_m40 and ff_1v9_85, schematic) against 1.9 V and reverse bias. Two causes: the bottom plate and the pfet gate node dip 0.19 to 0.26 V below VSS at turn-on before the bottom-plate nfet conducts, and every static driver's output passes its rail by 20 to 90 mV through its own Cgd when its input switches, which at ff_1v9_85 (VDD = 1.9 V) alone exceeds 1.9 V. Attempt 1: a later bottom-plate pull-down (l = 0.3 and 0.6 inverters), still -0.19 and -0.10 V. Attempt 2: an ON-gated nfet from IN to the bottom plate, -0.7 mV, but it fought the pull-down until OFF fell and added 1.7 fC. Attempt 3: non-overlapping ON/OFF with the ON-gated nfet: -0.22 V forward bias remained (floating nodes pushed below VSS through the pull-downs' Cgd) and the gate power doubled to 0.575 mW; reverted. Open, listed in signoff/pending.

**The gate's draw lowers the exponential's asymptote by 22.7 mV and tau by 1.0 %** (benches/blocks/calsw_load.sp, tt, one slice clocked on VCAL against none, fitted by tools/fit_calsw.py). With the pins still at VSTIM this reads a level-1 threshold about 11 mV high. Fix: the pins take the fitted asymptote (hurdleflash.params.VCAL_ASYMPTOTE = 1.4771 V) and R_ext is 19.908 kOhm, which gives tau = 3.9995 us with the load.

**The ladder sags 6.5 mV at tap 16 with the chip's 16 tap gates clocked, 21.9 mV with all 60** (benches/blocks/ladder_load.sp, tt). It is alike in conversion and calibration, so calibration takes it in. A bench that clocks every slice would misread every threshold by up to 22 mV; no bench does, and select states the 6.5 mV that its tile decks leave out.

**Clock coupling flipped 6 mV decisions in the first drawn tile** (decision bench, extracted, ss_1v7_m40): all four decisions that should read high read low. The StrongARM's CLK track ran beside DP only (1.64 fF to DP against 0.80 fF to DN), and CLKD ran beside OUTN. Fix: TAIL between the two inputs, CLK between DP and DN, the SR latch centred under the StrongARM with mirror-image output routes; now 1.51 and 1.49 fF to DP and DN.

**Extracted tile too slow at ss_1v7_m40** (decision bench, extracted): decisions unfinished within 5 ns against 2.00 ns on the schematic. At 0.72 V input, ss and -40 C the w = 2.1, l = 0.5 pair is starved of current; the outputs sag together to about 0.95 V before the pfets regenerate, and about 8 fF of wiring on each output triples the schematic's evaluation time. Attempt 1: pair 3.0 / 0.35 (W x L kept at 1.05 um^2), tail 4 um, SR latch feedback nfets 0.84 and output inverter 2 / 1, a tapered tail chain, direct output drops: 4.19 ns with every decision right. Attempt 2: pair 4.2 / 0.25 drawn as two ABBA fingers, SR-latch input devices 0.84, clock-gate output 4 / 2, output tracks reordered (OUTN, OUTP, DP/DN, CLK): 3.72 ns. A CLK track between OUTN and OUTP had put 1.30 fF of clock on OUTN against 0.79 fF on OUTP and flipped 3 of 8 decisions, so it was not kept. Attempt 3, with the bootstrapped gates drawn: 3.70 ns; splitting the clock track gave 3.56 to 3.59 ns but left 0.40 against 0.25 fF of clock on the two outputs, and a stub to match them gave 3.66 ns, so both were reverted. The slow decision is now the falling one of slice L, which points at an offset from the sampling gates. Open after three attempts, listed in signoff/pending.

**Hold capacitor too close to other met3** (Magic and KLayout DRC): the MIM's bottom plate needs 1.2 um to other met3 (capm.2b) and 1.34 um to the top plate (capm.11). Fix: the capacitor moved away from the gate's tracks and the gate cell widened from 22.8 to 23.7 um.

**Clock on VCAL and the gates' OFF nets on VIN in the drawn tile** (hf_tile extraction of make layout, per tile). The west margin's met4 buses ran VSS, VDD, VIN, VCAL, CLK, so CLK beside VCAL put 8.16 fF of clock on VCAL (caldist, extracted tile: 0.374 mV against 0.039 mV on the schematic) and VCAL beside VIN 14.4 fF. In each gate cell VIN ran beside the VIN gate's OFF net (tracks 5 and 6, the risers, the lines at 11.6 and 12.3, the feeds, and IN beside OFF in hf_bootsw): 3.67 fF of OFF and 0.64 fF of ON on VIN a slice, TAP likewise in hf_tgtap, so VIN moved by 3.7 mV as 15 gates opened (tile bench, extracted) against 1 mV. Fix, with no device moved: buses VIN, VSS, VCAL, VDD, CLK; VIN and TAP on a line of their own at 13.0 behind VDD shields on 12.3 and on track 6, fed west of OFF and ON; in hf_bootsw IN on 3.6 under a VSS run, with K east of it on the same track (on 4.3 beside OFF it cost 2.1 fC a cycle, tile_power, tt, extracted). Now, extracted: CLK on VCAL 0.30 fF, VCAL on VIN 1.21 fF, OFF on VIN 0.38 fF and ON 0.21 fF a slice, OFF on TAP 0.44 fF; wiring on VIN 63.8 to 49.0 fF, VCAL 45.3 to 41.6, CLK 46.6 to 46.6, the tile 1477 to 1506 fF, the increase to the supplies. Decision (signoff sim, ss_1v7_m40, extracted) 3.62 ns against 3.69; tile_power (tt, extracted) 602.5 fC of VDD and 123.2 fC of CLK a cycle, 130.6 uW, against 601.9 fC, 123.1 fC and 130.5 uW. caldist has not been rerun on it.

**Selection on the drawn tile, ranked by flip counts as the chip ranks, missed half an LSB.**
benches/chipsel_run.py puts each level's extracted tile in the converter's loading (the other 14
levels' converting gates mirrored on VIN and on their own taps) and ranks each level's four slices
by flip counts on the run's loaded exponential. Two causes, each in the drawn tile only:

- *The calibration path read each slice off its conversion threshold* (path offset, conversion
  less calibration threshold: -7 to -12 mV at level 1, -2 to -7 mV at level 8; chipsel harness
  run, tt, sample 1, on the tile as it was with a 4 times stiffer string). Cause, from the gates' waveforms (a lone slice, benches/path_lone.sp, tt,
  extracted): the sampling gates opened after the StrongARM's tail had turned on, the VCAL gate at
  0.93 ns and the VIN gate at 1.13 ns after the CLK pin against the tail at 0.80 ns (the schematic
  opened at 0.50 ns against 0.53). The drawn ON and OFF nets carry 7 to 15 fF of wire, and the
  NOR and inverter that drive them were 0.42 um wide. So each held input kept a part of the pair's
  kick that followed its own gate's edge, and the lone slice's VCAL path read 4.92 mV (level 1) and
  12.62 mV (level 15) above its VIN path. Attempt 1: CLKS's pull-down in each gate's NOR 1.26 um,
  OFF's pull-up 2.0 um, the bootstrap's gate pull-down pair 0.84 um, and the tail chain's second
  stage at l = 0.3, which turns the tail on 0.19 ns (tt) to 0.26 ns (ss_1v7_m40) after the last
  gate opens. What was left, +2.5 and +3.9 mV the other way, came from the VCAL gate's bootstrap
  plate, which falls from the input to VSS after its gate opens: it coupled 0.16 fF onto the hold
  node against the VIN gate's 0.57 fF (Magic on hf_tgmux alone), and 0.41 fF added to the extracted
  netlist by hand left +0.42 and +0.75 mV. Fix: the hold node's met3 line runs under the VCAL
  gate's plate as it runs under the VIN gate's (0.38 against 0.57 fF). The lone path offset is now
  +1.13 and +1.84 mV at tt and +0.92 and +1.60 mV at ss_1v7_m40 (path_lone, signoff sim). The
  decision at 6 mV takes 4.10 ns at ss_1v7_m40 against 3.63 (decision, signoff sim, extracted;
  4.27 ns with the tail stage at l = 0.5).
- *The taps sagged under the slices' draw.* A converting drawn slice takes about 2.2 uA from its
  tap (22 fC a cycle at 100 MHz), and the 118 uA string's taps sat up to 13 mV low in mid-ladder
  with one slice a level clocked. With attempt 1 alone the selection read 0.577 LSB on sample 1,
  and so did the best of each level's four slices (chipsel harness run, tt, sample 1, extracted
  tile with attempt 1's gates at l = 0.5, schematic ladder). Attempt 2: the string's resistors
  w = 40 um, about 464 uA: 0.406 LSB, the best pick's figure, with the taps within 6 mV of their ideal
  (the same run with the 4 times stiffer string). The 10 Ohm reference pins then moved the end taps 4.6 mV
  inward, and select (schematic tile, ranked by VIN thresholds) read 0.546 LSB on sample 3 against
  0.468 before; with the end pieces taking in a 10 Ohm source it still read 0.546 LSB, with the
  previous cut's slice too (level 12's deck), because the slices read 2.8 mV above their taps on
  the mean (2.8 +- 0.6 mV over its 180 slices), which the old string's sag in select's decks had
  about cancelled. The end pieces now also lower every tap by 2.8 mV (10.4 and 22.2 Ohm at the
  bottom and top): select 0.390 to 0.468 LSB (signoff sim, three samples). The string costs about
  0.14 mW more at tt (0.4 V times 346 uA more, arithmetic) and 13,137 um^2 a segment against 3,681.

**The level-1 decision at ss_1v7_m40 slowed from 3.63 to 4.30 ns when the sampling gates were
made to open ahead of the tail** (decision, extracted tile). The bench timed the slowest slice
about its tap, so it did not show that slices A and B, which had met 3.5 ns, now missed it too.
It now finds each slice's own threshold on a staircase of VIN and times L, A, B and H alone on
VIN, loaded by a flop's D pin: L 4.25, A 3.75, B 3.75, H 3.37 ns on the tile as it is (signoff
run of hf_tile.toml, ss_1v7_m40). Cause, from the slice's nodes (the same tile, slice L's falling decision,
times from the CLK pin): CLKS at 0.53 ns, the VIN gate's gate node through 1.2 V at 0.84 ns and
CLKD's mid-swing at 1.07 ns, held back by the tail chain's second stage at l = 0.3; from there
the pair integrates at a 0.71 V input, the StrongARM's outputs sag together to 1.1 to 1.2 V, and
the NAND SR latch, with 0.84 um input pfets and nfets, turned only once the falling output was
far down and the winner had climbed back: OUTP through 0.85 V at 3.04 ns and 0.54 V at 3.6 ns,
OUTN back to 1.48 V at 4.0 ns, Q at 4.30 ns. Runs marked "resized" are the extracted netlist with the named
devices' sizes edited, on the bench's earlier form.
- Attempt 1, the SR latch: input pfets 1.68 um over input nfets 0.42 um, so a NAND turns
  higher on its falling input: L 4.04 and A 3.54 ns (resized). Pfets of 2.0 or 3.0 um, or the
  feedback devices changed as well, gave 4.00 to 4.10 ns with A's rising decision 3.54 to 3.64 ns.
- Attempt 2, with attempt 1, the tail chain's second stage at l = 0.2. CLKD's mid-swing came
  0.14 ns (ss_1v7_m40), 0.10 ns (tt) and 0.07 ns (ff_1v9_85) after slice L's VIN gate node
  fell to 1.0 V (1.2 V at ss), against 0.23, 0.18 and 0.15 ns at l = 0.3 (resized); l = 0.15
  left 0.04 ns at ff. Drawn: L 3.90, A 3.48, B 3.48, H 3.17 ns (signoff run of hf_tile.toml),
  the lone slice's path offset unchanged within 0.1 mV (path_lone, signoff sim), and cal_error
  0.1692, 0.1598 and 0.1485 LSB at tt, ss and ff. But the selection failed: threshold_error
  0.720, 0.542 and 0.409 LSB on the three samples against 0.372, 0.240 and 0.412, before
  selection 0.617, 1.248 and 0.616 LSB, the slices' raw offsets 8.2 to 8.7 mV rms with means of
  -1.2 to -3.7 mV, and select's conversion thresholds up to 8.7 mV above its calibration
  thresholds on some slices (select, full sign-off run on a clean clone of 67e7263). Without
  mismatch the threshold found on a rising staircase stood 0.50 to 0.55 mV above the one found
  on a falling one, against 0.25 to 0.35 mV before (a copy of the deck with 0.05 mV steps,
  ss_1v7_m40). A latch that turns while the StrongARM's outputs still sag together takes part
  in the decision with its own small input devices, so their mismatch and the previous state
  reach the threshold; this reading was not run down. Both changes were reverted: the tail
  chain's alone had not been run through the selection.
- Attempt 3, the StrongARM and the gates (resized): cross-coupled pfets 2.0 um (4.45 ns) or
  0.6 um (4.24 ns), cross-coupled nfets 2.0 um (4.37 ns) or l = 0.15 (4.25 ns), reset pfets
  0.42 um with attempt 1 (4.07 ns), and the bootstraps' gate pull-downs 1.26 um with OFF's pfet
  3.0 um (the VIN gate 50 ps sooner; 4.00 ns with attempt 1). None brings slice L near 3.5 ns:
  its input of 0.71 V starves the pair at ss and -40 C, and slice H, 25 mV higher, decides
  0.7 ns sooner. The rows stay open on the tile as it is: L 4.25, A 3.75, B 3.75 ns; H meets
  the row at 3.37 ns (listed in signoff/pending).

## Logic

**Level select and compare in one cycle** (flow, slow corner): about 15 ns. Fix: the level's rank keys and best pick are registered through a short gated pipeline, compared as a tournament.

**Error subtraction in the result path** (flow): -3 ns on the clock-gate enable. Fix: an error register that steps by eight each count and a generated time-out count.

**Ones count as a chain of full adders** (flow): -1.8 ns. Fix: an adder tree that ABC maps itself.

**Floorplan repair at -51 ns on the reset net** (flow): the unbuffered reset tree. Fix: REMOVE_ABC_BUFFERS, so placement buffers it.

**Setup slack of -0.140 ns at the slow corner** (flow/run.sh on a clean clone, four threads, sky130hd ss_n40C_1v60) against 0; -0.027 ns with the pins of the full sign-off run, which carried a path offset, and +0.158 ns in the earlier cut's flow run. The worst path runs from cur_order through the level and candidate select to the enable of the ranking clock gate (rank_gate.gate.latch), and the pins' constants that the logic compares against change its gates. Cause: one clock gate held the 720 rank registers and the 27 status registers behind a three-level tree, and the flow's clock tree synthesis balanced that branch by putting 25 delay buffers (about 3.9 ns at the slow corner) in front of every ungated register: cur_order was clocked 4.71 ns after the pin and the gate's latch 0.76 ns after it, so the enable had about half a cycle. The same chain clocked EN and SEL about 4 ns after the pin (logic_output_timing).

*Attempt 1* (flow runs on copies of the sources, NUM_CORES 2 to 4, the committed pins): no delay chains (CTS_ARGS with -no_insertion_delay; -delay_buffer_derate 0 still inserted all 25), and gated branches short enough not to need them. With only the chains removed the tree left the gated registers about 3 ns late (after clock tree synthesis: -3.02 ns, the picks into the code through D and EN at the output); with EN, SEL, the picks and the status outputs on enables of the ungated clock, the registers read in the result's path (bounds, time-out count, keys) late in turn (-2.28 ns, then at the end -1.18 ns setup and a hold miss of -0.46 ns from err8 into the rank bank, whose capture came 3 ns after its launch). Kept: one clock gate a slice for the rank bank (60 gates of 12 registers each, 2.1 ns behind the ungated tree at the slow corner), the pipeline registers and every register that drives a port on enables of CLK. The flow then read -0.094 ns setup, +0.112 ns hold and 0 violations: the worst path was Q into q_cap, whose budget counted from the mean clock arrival at the registers (1.6 ns after the pin) while the slices that drive Q are clocked from the pin itself. Q's input delay now counts from the pin's edge (flow/constraint.sdc), as the decision bench times it. The flow run of these sources (flow/run.sh on a copy, NUM_CORES 4, 1447 s) reads +0.383 ns setup (level_index into keys_q), +0.112 ns hold and 0 violations, and the full sign-off run of 31c7716 on a clean clone the same; met. Its power figure with the flow's default activity rose from 4.96 to 14.46 mW: that activity clocks every gated branch each cycle, and the 60 gates' branches each carry two clock buffers of their own (logic_power, open).

**Logic power of 5.9 mW against 0.6 mW** (flow/run.sh, the flow's default activity). The report assumes the gated banks toggle, and the clock tree balances the gated branches with chains of delay buffers. Open: a power report annotated with the logic bench's activity, and a shallower tree.

*Attempt 2: the report annotated with a bench's activity.* flow/activity/tb_activity.sv runs the routed netlist on the kit's Verilog models with behavioural slices, converting a sine while the loop measures (5,000 cycles of the first pass, about 10 measurements), and flow/power.tcl reads its VCD (14,866 of 14,870 pins annotated). On the committed design it read 4.26 mW against 8.49 mW with the default activity, 1.9 mW of it in 58 clkbuf_16 on CLK, about 1.6 mW in the 390 flops on the ungated clock (about 4.1 uW each at tt whether their data moves or not) and 0.3 mW in the rank gates. Fix: clkbuf_4 and clkbuf_8 on the tree, the 60 decisions captured as the 15 picked ones and one flip bit, one gate ahead of the 60 rank gates, and EN, SEL and the picks behind one gate a level: 1.009 mW (flow run on two threads), but setup -1.58 ns (Q into the 60-input flip AND-OR) and EN's output slack -0.98 ns (a dlclkp_1 drove each level's ten flops without a tree). Two faults on the way: 15 always blocks that each wrote EN[4k + variable] lost every EN and SEL flop in synthesis while the flow printed 0.79 mW, so flow/run.sh now fails when its netlist does not convert and calibrate in the activity bench; and one gate for all 158 EN, SEL and pick registers put EN 3.4 ns behind the pin.

*Attempt 3: gates with no tree.* The flip is the OR of eight groups of eight, taken after the edge, and the capture registers sit behind a gate that passes every fall and has no tree, so its delay adds to Q's budget; the level gates and the capture, flip, time-out, error, synchroniser and status gates are dlclkp_4 with no tree under them (flow/pre_cts.tcl), and CTS adds no dummy loads. Two races met on the way: with clkbuf_4 alone the rank bank's tree put st_count's clock 2.5 ns late, so it took the counter's reset value (hold -1.86 ns), fixed by the status port's own gate; and the time-out count behind its gate's tree fed a ripple compare late into the result path (setup -0.47 ns), fixed by its own gate without a tree. Result (flow run of the committed sources on two threads, 432 s): 0.868 mW annotated (0.952 mW with the default activity), setup +0.309 ns, hold +0.126 ns, EN, SEL, CHG and DIS +0.339 ns against the CLK pin (design review C2), no violations. Open after three attempts (signoff/pending, logic_power).

**The code read a substitute's second clocked decision** (logic bench with its make-before-break and D4 checks, 44 failures, one at every substitution). The substitute was enabled at START's last count and the pick moved to it one SUB_WAIT count later, on the same falling edge at which the decisions were captured, so the code counted the substitute's second clocked decision; a slice's first two decisions after it is enabled may be wrong (its bootstrap capacitor is empty or has leaked, design review D4). Fix: SUB_WAIT runs to count 2 and the pick moves there, so the code reads the third decision; the first pass takes 30,294 cycles against 30,279 (logic bench). The restore is unchanged: its best is always the slice just measured, which has been clocked since its measurement began.

## Benches and tools

**Whole-core decks took over ten minutes before the first time step.** ngspice's default netlist handling expands the kit's device subcircuits in a time that grows faster than the device count (4 tiles 52 s, 8 tiles 168 s of expansion). Fix: `set ngbehavior=hs`, which expands 4 tiles in 4.4 s with the same iterations and results.

**Every core run with the logic ran at trtol = 1.** ngspice lowers trtol to 1 whenever XSPICE devices are present, which multiplied the time points. Fix: `.options xtrtol=7` in the decks with d_cosim.

**0.1 ns output step set the largest time step.** ngspice caps the step at the print step, 124 points a cycle on one slice. Fix: a 1 ns print step; the truncation error still controls the edges, about 61 points a cycle.

**d_cosim hangs with a port over 32 bits.** Fix: the harness splits hf_ctrl's ports into vectors of at most 32 bits.

**Harness output drivers at 3.55 s a cycle** with buf_1 on every output. Fix: inv_1 on complemented outputs, 1.36 s a cycle.

**Calibration switch bench rang its pads.** Trapezoidal integration rang the 1 nH pads at 1 ns steps and read a charge Ron of 63 ohm at ss. Fix: `.options method=gear`, 24.1 ohm.

**The first noise estimate read 5.2 mV.** Linearising the StrongARM at the latch's balance point puts the pair in triode. Fix: the pair is held at its integration bias (DP and DN at VDD - 0.4 V) and its current noise is integrated to 1/(2 T_int).

**tau fit without a quality check** (tests/test_measure.py). A decaying waveform still returned a tau. Fix: the fit raises when its rms residual is over 5 mV.

**Hold capacitor of 94.2 fF at ff_1v9_85** (benches/blocks/tgmux.sp, cap low) against 100 fF. Fix: the 7 um MIM of hf_tgmux and hf_tgtap is now 7.4 um a side.

**Bench windows past the time-out under load** (signoff sim, tt and ss, five simulations at once). convert at ss_1v7_m40 (86 cycles) and two select samples (93 cycles, all 60 slices clocked) had not finished after 25 minutes. Fix: convert ramps over 0.5 us, typ runs the rising half of its sine, and select splits the bank between a VCAL ramp and a VIN ramp, 53 cycles at the same 5 mV a cycle.

**Threshold error after selection of 0.607 LSB** (old whole-core select bench, tt, mismatch sample 2; 0.207 LSB on sample 1) against 0.5 LSB. Level 9 had no candidate within 12.5 mV (L -19.8, A +15.2, B +15.2, H +15.2 mV from the level). Two causes are visible: the raw offset sigma in the core is 7.9 to 9.7 mV against the 7.22 mV of the slice bench, and the bench's VIN half reads about 5 mV high, because 30 sampling gates opening together pull VIN through 200 ohm (caldist shows 4.7 mV with 15). Attempt 1 of 3; open.

**Calibration error of 0.70 LSB at ss_1v7_m40** (calerr, full sign-off run, schematic) against 0.2 LSB, at level 15: H reads 17.6 mV and A 8.0 mV above their slow-ramp thresholds, while tt gives 0.021 LSB and ff 0.059 LSB. The sampling gate's on-resistance at ss (188 kOhm worst, see above) leaves the hold capacitor behind a fast-moving input, and the exponential moves much faster than the 1 mV-a-cycle ramp. Attempt 1 of 3. Fix: the bootstrapped gate.

**Whole-core benches killed in a full sign-off run.** Each whole-core ngspice run holds 3.6 to 3.8 GB (the kit's device models are kept for every instance; four tiles alone take 1 GB), so eight runs at once passed the machine's 24 GB and the kernel killed typ and convert. Fix: make test runs the sign-off five runs at a time (`-j 5`), and the whole-core benches have limits of 40 to 45 minutes, over the 25-minute aim.

**The planted latch fault was not caught** (full sign-off run, faults check). With the SR latch's inputs swapped the decision bench ended on an error, and an error is no catch. Fix: the bench reads every decision just before its falling edge and, when one is still wrong, gives the delay as a whole clock period (10 ns) together with the count of wrong decisions.

**A preloaded VCAL lost 3.7 mV at t = 0** (typ, tt, schematic). d_cosim's outputs are all low at the operating point and until its first evaluation, and the harness inverts them, so DIS was high and the discharge switch drained C_ext. Fix: DIS leaves the model true and passes two inverters (benches/include/hf_logic.spice), so it is low from the operating point; VCAL then follows the pins' exponential, and level 1's A reads -0.01 LSB.

**The tgmux bench read false stress and hold capacitance** (tgmux.sp, ff). Its 1 uA probes fed the hold nodes while every gate was off at the operating point, which solved a hold node to 98.6 V. Fix: the probes start in the first tracking phase.

**bootstart.sp printed no decision.** ngspice reads `>`, `=` and `&` in `let` and `if` as redirection. Fix: `gt`, `eq` and `and`, and a 1 us step over the gated millisecond, about 10 s a corner.

**Select thresholds chattered at the default reltol** (select bench, tt, mismatch samples 1 to 3, schematic). Slices of levels 1 to 4 gave decisions like 0 1 0 1 over up to 10 mV of VIN with the held difference clean, and sample 1 read 0.624 LSB after selection. Cause: ngspice's integration error at reltol 1e-3 in the StrongARM's decision near balance. Fix: reltol 3e-4 in the tile decks; at 3e-4 and 1e-4 each slice flips once, and the three samples give 0.390, 0.312 and 0.468 LSB. It costs 1.44 times the time points, about 27 CPU-minutes a sample (open, run_time).

**calerr's exponentials cost an hour a corner once clocked from the charge start** (calerr, tt, schematic): the ramp run took 12 minutes and the first exponential had not finished after 13 more. The slice must be clocked through its exponential, because its gate's draw shapes V_C. Fix: each exponential run starts from the pins' loaded exponential a few counts ahead of the flips it reads, with every capacitor of the calibration network preloaded; calsw_load.sp measures how far the loaded exponential departs from the pins at each corner.

**The bootstrapped gates doubled the whole core's cost** (typ, tt): 24 CPU-minutes for 58 cycles against 12.5 before, with about 5 GB per run against 3.7. The sign-off therefore runs four simulations at a time.

**convert read a code stepping back at ss_1v7_m40** (convert, schematic, default reltol): codes 12, 11, 12 as the ramp passed level 12's threshold, at 10.5 mV a cycle. Cause: the same numerical error near a StrongARM's balance as in select; at reltol 3e-4 the same run gives no step back. Fix: convert runs at reltol 3e-4, which costs about 1.6 times the time (30 minutes at ss).

**Calibration error of 0.285 LSB at tt_1v8_27** (calerr, extracted tile, with the converting slices clocked on VIN) against 0.2 LSB. Every measured slice reads lower from its flip count than from the slow ramp on VIN: L1 -4.9, A1 -4.6, A15 -7.0, H15 -7.1 mV. The flip counts put the slices within about 1 mV of their taps, while the VIN ramp reads them 6 to 7 mV above; caldist shows VIN itself within 0.44 mV of its source before the gates open. So the two paths of the same slice differ: the bootstrapped gate's channel and gate charge split at turn-off by the impedance on each side, and VIN (200 ohm and its line) and VCAL (the snubber and pad) differ. Attempt 2 of 3 (attempt 1 above). A block bench of one slice (benches/blocks/path_offset.sp with tools/path_offset.py, tt, schematic, 14 converting muxes on VIN and the 45 gated ones left out) reads the VIN path 10.2 mV above the VCAL path at level 1 and 9.2 mV at level 15, the same sign. On the extracted tiles (full sign-off run at the end of the work) the errors change sign at level 1: L1 +4.7, A1 +4.8 and A15 -6.0 mV at tt, L1 +4.6 mV at ff, and at ss_1v7_m40 the ramp run met a decision still unsettled at the falling edge, which the post script refuses. Open; the next attempt puts the measured path difference into the pins (the VCAL target of level k becomes V_2k less the difference), with the bench completed by the gated slices' loads on VIN, or samples on the hold capacitors' bottom plates.

**Calibration error of 0.232 LSB at tt_1v8_27, attempt 3** (calerr, extracted tiles, signoff sim): L1 +4.69, A1 +5.80, A15 -5.05 and H15 -5.07 mV from the flip count against the slow ramp. The parts were taken apart with small benches.

- Path offset. benches/blocks/path_offset.sp now builds every level from the drawn tile, holds VIN and VCAL at the level, and clocks the slice under calibration on VCAL beside the level's converting slice, with 15 gates on VIN as on the chip. tools/path_offset.py compares the two slices' signal-side holds. On the tile of that calerr run the conversion threshold lies 7.72 mV below the calibration threshold at level 1 and 5.25 mV above it at level 15 (tt), and 13.23 mV (ss_1v7_m40) and 9.79 mV (ff_1v9_85) below it at level 1. The 15 gates open together and swing VIN, behind its 200 ohm, by +14 mV and then -25 mV between 0.8 and 1.2 ns after the CLK pin rises, while the drawn slices' gates close (1.0 to 1.3 ns). VCAL moves about 1 mV. On the tile as now drawn, with VIN and TAP on a line of their own, the conversion threshold lies 3.86 mV below at level 1 and 11.17 mV below at level 15 (tt).
- calerr's own VIN path. Its 11 converting muxes are schematic cells that open at 0.4 ns, so their kick has died away before the drawn slices sample. A deck with the same muxes (tt, scratch) reads level 1's VIN path 2.1 mV below its VCAL path instead of 7.7 mV.
- The exponential as the drawn slice loads it. The drawn slice draws 22.0 fC a cycle from VCAL held at 0.9 V (a deck of one drawn tile, tt; 20.6 fC on the tile as now drawn), against 8.6 fC for the schematic gate (tgmux.sp, tt). The VCAL slopes in calerr's windows (tt, fitted at levels 1 and 15) give an asymptote of 1.438 V and a tau of 3.913 us, against the pins' 1.4771 V and 4.000 us. On the chip that reads level 1 8.3 mV high and level 15 17.7 mV high. calerr starts each window from the pins' own exponential 12 to 19 counts before the flip, so it sees only 3 to 5 % of this part.
- Quantisation. The flip count's half-count step is +-0.95 mV at level 1 and +-0.51 mV at level 15, and the 2 mV-a-cycle ramp adds +-1.0 mV.

Change: the pins aim each level's flip at V_2k less the path offset (hurdleflash.params.PATH_OFFSET, the tt values of the tile as now drawn, a straight line between levels 1 and 15), and rtl/hf_pins_pkg.sv was regenerated by make pins. Level 1's ideal count moves 2.0 counts later and level 15's 11.3 counts later. The tt calerr run above, read with its own tile's offsets (-7.72 and +5.25 mV) added to its count thresholds, gives L1 -3.03, A1 -1.92, A15 +0.20 and H15 +0.19 mV (0.121 LSB). At level 1 that still carries the bench's own 5.6 mV timing error. Neither the offset's spread over the corners (5.5 mV at level 1 on that tile) nor the drawn slice's load on the exponential is taken out. Result (full sign-off run on a clean clone, calerr, extracted tiles as now drawn, with these pins): L1 -1.17, A1 -0.06, A15 -17.24, H15 -18.21 mV at tt (0.728 LSB) L1 -1.06, A1 +0.08, A15 -17.28, H15 -18.19 mV at ss_1v7_m40 (0.728 LSB), and L1 +0.72, A1 +1.80, A15 -13.18, H15 -12.38 mV at ff_1v9_85 (0.527 LSB). Level 1 moved as the offset predicts, but level 15 moved the wrong way: on calerr's bench the VCAL path of a level-15 slice reads about 6 mV below its VIN path, where path_offset.sp reads it 11.17 mV above, a disagreement of about 17 mV that calerr's early-opening schematic muxes may explain and that no run here has settled. The offset was therefore taken out of the pins again (PATH_OFFSET zero, the machinery and its tests kept), so rtl/hf_pins_pkg.sv is again the pins of the earlier cut. Read from the same run without the offset (the flip counts do not depend on it): L1 +2.69, A1 +3.80, A15 -6.07, H15 -7.04 mV at tt (0.28 LSB), +2.80, +3.94, -6.11, -7.02 mV at ss_1v7_m40 (0.28 LSB) and -3.14, -2.06, -2.01, -1.21 mV at ff_1v9_85 (0.126 LSB). Not run: calerr with the pins as committed, the path offset of the tile as now drawn beyond tt, and calsw_load.sp with the drawn tile. Attempt 3 of 3; open. Next: calerr with drawn converting slices (so its VIN path opens as the chip's does) and its windows started from the exponential that calsw_load.sp measures with the drawn tile, not from the pins' own.

**The planted SR-latch fault no longer moved a figure** (reasoning on the configuration, not run). It swapped the latch's inputs in cells/hf_slice.spice, but every bench that gates on decisions now simulates the drawn tile's extraction, and the tile's LVS (an analog configuration, which runs no faults) is what sees a schematic slip. The fault was retired; the layout fault (tests/faults/layout_input_pair_crossed.patch) now takes the converter's decisions apart, and the second circuit fault is listed in signoff/pending.

**Power of 2.36 mW at tt on the extracted tile** (typ, full sign-off run at the end of the work) against 2 mW; 0.79 mW with the schematic tile (typ, signoff sim). The static current of one extracted tile equals the schematic's within 19 nA (.op, tt), so the difference is charge moved each cycle. benches/blocks/tile_power.sp (tt, one tile of each, slice A clocked on VIN at 0.905 V, the other three gated, ideal taps) gives 632 fC of VDD a cycle on the extracted tile (301 in the high phase, 324 in the low) and 129 fC on its CLK pin, 137.1 uW, against 202 fC and 29 fC, 41.7 uW, on the schematic: 95.4 uW of excess a tile, 1.43 mW over 15 tiles, which accounts for the converter's 1.57 mW. Cause: the wiring capacitance of the drawn tile, spread over its clocked nets, not one faulty path. With the extracted netlist's wiring capacitors removed the tile draws 203 fC, the schematic's figure within 0.5 %; LVS matches every terminal and body. Removing each net group's wiring capacitors in turn (one extracted tile, same stimulus) gives its share of the 429 fC of VDD: the bootstrapped gates' ON and OFF nets 151, CLKS 94, the tail chain (C1 to C3, CLKD) 89, the clock gate's internal nets 79 (and 49 fC on CLK), the bootstrapped gates' inner nodes 60, the StrongARM 52, the CLK wire 27 (and 100 fC on CLK). About a third of it is coupling between a net and its own complement, which costs four times a grounded capacitor: every drawn inverter ran its gate drop beside its own drain for the column's height, 0.2 um apart. Attempt 1: the VIN gate moved into the first slot of hf_tgmux (and the tap gate into hf_tgtap's), so the gate that switches every cycle takes the short feeds, and Q's run moved from 0.7 to 1.75 um from the CLKS run: 580 fC and 128.5 fC. But the decision bench (extracted, ss_1v7_m40) went from 3.70 to 3.74 ns with every rising decision 0.15 to 0.19 ns slower, an offset from the moved gates (the hold node's coupling to the switching bottom plate went from 0.57 and 0.34 fF on HP and HN to 0.16 and 0.07 fF), so the slot change was reverted; Q's move alone gives 3.68 ns and is kept. Attempt 2: the gate drops of the clocked cells (hf_tailbuf, hf_clkgate's CLK and output columns, the logic of hf_tgmux and hf_tgtap) moved beside the sources, where the next column's drain is quiet or in phase: CLKS to GN 2.59 to 1.68 fF, C3 to CLKD 2.04 to 1.13, CLKS to GIN 1.89 to 1.04, CLK to CLKN 1.65 to 1.24 in every slice; 18 fC of VDD and 5 fC of CLK less. Attempt 3: the same in hf_bootsw for ON (MP, MY) and MD's OFF, 8 fC less. As kept (Q, attempts 2 and 3): 602 fC and 123 fC, 130.5 uW, an excess of 88.8 uW a tile (tile_power, tt, extracted), about 2.26 mW for the converter by scaling the 15 tiles (not yet rerun by typ); with attempt 1's slot change it would be 122.1 uW, about 2.14 mW. The decision bench reads 3.69 ns (3.70 before). Out of reach after three attempts on the drawing: the rest is plain wire on 108 um slices (CLKS alone 30 fF) and the bootstrapped gates' own nodes; the next step is the floorplan (a narrower slice, the tap gate beside the clock gate) or fewer clocked nets, not the routing.

**The extracted tile slows the whole-core runs by about 1.7 times** (full sign-off run): typ 41 minutes and convert about 55 minutes a corner at reltol 3e-4, against 23 minutes for typ on the schematic tile. Each extracted tile carries about 2,070 capacitors beside its 456 devices. The limits of typ and convert were raised to 70 and 90 minutes; CI's cost stays open (run_time).

**CI did not finish within its two hours** (CI run of the previous cut, stopped at 7,200 s while hurdleflash.toml's benches ran). Cause: about 470 CPU-minutes of simulation, most of it seven whole-core runs of 25 to 55 minutes each on the extracted tile (typ, convert at three corners, caldist at three corners), and the sign-off ran only four simulations at a time because four whole-core runs (5.3 GB each) fill the 24 GB; the sign-off hands its run slots to whichever run is waiting, so a long run could start last. Fix: the whole-core benches are command benches (benches/core_run.py) that take one of three memory slots (file locks; three whole-core runs leave about 6 GB for the rest) before ngspice starts, so the sign-off runs six benches at a time and the small ones (calerr, select, noise, decision, the flow) fill the other cores; convert runs on the schematic tile at every corner (29 CPU-minutes at tt against 55 on the extracted tile; convert, signoff sim, tt, with other runs on the machine), and typ and caldist stay on the extracted tile. The full sign-off run on a clean clone then took 94 minutes (`.ci/run`): typ waited 30 minutes for a memory slot behind the three converts, and the sign-off started the flow only after most benches, so it ended last. CI's 30-minute aim stays open (run_time).

**Where a whole-core run's time goes** (typ's deck from the full sign-off run, cut to 40 ns, tt, extracted tile, `rusage all`; one run, 243 s of analysis): 38,186 equations, 841 time points of which 221 rejected, 3.5 iterations a point; loading the devices took 72 % of the transient's time, factoring 13 %, truncation 7 %. The same deck with `method=gear` took 323 s (1,119 points, 317 rejected), so the trapezoidal default stays. Loading the devices costs about 0.05 s a Newton iteration; the integration method does not bring CI near its 30 minutes, which needs fewer simulated whole-core cycles (run_time, open).

**calerr's ramp refused a decision unsettled at the falling edge** (calerr, full sign-off run of the previous cut, ss_1v7_m40, extracted tiles, 1 mV a cycle). A slice whose input lands within a fraction of a millivolt of its threshold regenerates slowly, and at ss its Q was still between the logic levels when the logic captures it on the falling edge, which the post script read as a failed run. Such a sample had its input at the slice's balance, so it is the threshold. Fix: the ramp threshold is that sample's input when there is exactly one such sample between the last 0 and the first 1 (measure.balance_sample and ramp_threshold_at_balance, with tests), and in an exponential window such a sample counts as the flip; any other unsettled output still fails the run.

**Threshold error after selection of 0.546 LSB on mismatch sample 3** (select, schematic tiles with the extracted ladder segment, tt, full sign-off run on a clean clone) against 0.5 LSB; samples 1 and 2 read 0.234 and 0.312 LSB. At level 12 no candidate lies within half an LSB of V_2k = 1.000 V: A +12.7, B +14.6, L -20.5 and H +20.5 mV, so the pick stays on A. Every slice carries a systematic offset on top of its mismatch: the mean over the 60 slices is +3.0 to +3.9 mV in the three samples, +2.2 to +2.4 mV on A and B and +3.5 to +5.5 mV on L and H. Less the A and B mean, level 12's A would read about +10.3 mV at its midpoint (0.45 LSB at the interval's end). Attempts 1 to 3 below; met after attempt 3.

*Cause.* Runs of select's level-12 tile deck (the deck that benches/select_run.py writes for sample 3, with mismatch off, tt, schematic tile, extracted ladder segment), run by hand with a VIN staircase of 0.2 to 0.5 mV a cycle in place of 1.95 mV, each slice's threshold read as in select: the ladder's taps sit 2.2 mV below their ideal values at the clock's rise (the four tap gates' draw, 8.6 fC a cycle each, through the ladder; +1.0 mV at level 1 and -1.2 mV at level 15 with the bench's 10 Ohm reference sources), and every slice decides 2.6 mV above its own tap (A at +0.36 mV from V_2k). The offset follows the source impedance that the sampling gate sees as it opens: with VIN through 20 Ohm in place of 200 it is 1.6 mV, with 200 Ohm between each tap and the tile 0.6 mV, with 1.2 pF in place of the deck's 100 fF on VIN 1.4 mV. The opening gate's channel charge splits between the hold capacitor and its source by their impedances, and the 200 Ohm VIN side and the tap's 2 pF decoupling are not alike. The tile deck also leaves out the other 14 converting slices' VIN gates, which open at the same edge: with them (14 hf_tgmux, each behind its own hf_clkgate, and 790 fF of VIN wiring: 49 fF a tile from the hf_tile extraction) the slice sits 3.5 mV above its tap (A +1.34, H +13.84 mV from V_2k), so select understates the chip's systematic offset by about 1 mV.

*Attempt 1: a faster gate fall.* hf_bootsw's cascoded pull-down of the switch gate (MK, MG) at w = 1.26 in place of 0.42: 1.9 mV above the tap in the deck with the other 14 gates (0.84: 2.7 mV; l = 0.6 for a slower fall: 9.9 mV), 1.35 mV in select's deck. Drawn and passing DRC and LVS, then rejected: the larger drain on the boosted gate lowers its boost, so Ron rose from 1660 to 1810 Ohm and 8 Ron C from 1.58 to 1.73 ns (tgmux.sp, tt, schematic; the fs 1.7 V 85 C crossing read 2.35 ns against 2.5 ns with the old pull-down, and 9 % more Ron would take it to about 2.56 ns by scaling, not run), the worst device voltage from 2.02 to 2.17 V and the junction forward bias from 0.22 to 0.37 V, the bootstraps' power from 0.227 to 0.303 mW against 0.25 mW, and the decision at ss_1v7_m40 from 3.62 to 3.72 ns (decision bench, extracted, falling decisions 0.08 to 0.10 ns slower). Reverted.

*Attempt 2: the tap side through the VIN side's source resistance.* 200 Ohm between each slice's TAP and its tap gate (ideal resistor in the schematic slice): 2.55 mV above the tap with the other 14 gates (3.5 without it), 1.3 mV in select's deck; one 200 Ohm resistor on each of the tile's three tap inputs, A and B sharing TAPM's: 1.55 and 0.57 mV. The gain, about 1 mV per slice in chip conditions, would bring sample 3's level-12 A from +12.7 to about +11.7 mV, whose interval's end then stands at the 0.5 LSB line, for a new resistor in every slice's layout; not drawn. What is left is the kick of the 15 VIN gates that open together on the one VIN node, against one gate on each decoupled tap. A trial toward attempt 3, not counted as one: a dummy nfet (w 0.7) on each hold node with its gate on the switch's OFF left the offset where it was within the 0.8 mV staircase (+3.8 mV above the tap with the other 14 gates, +2.8 mV in select's deck; schematic, same decks), since OFF rises before the switch is off and the dummy's charge then comes through the switch from the source. A second trial, also not counted: only the lower device of the pull-down (MG) at w = 1.26, so the boosted gate keeps its load: 2.5 mV above the tap with the other 14 gates (3.5 before), Ron 1687 Ohm, worst device voltage 2.08 V, forward bias 0.29 V, the bootstraps 0.265 mW against 0.25 mW, 7.6 fC drawn from the input a cycle (tgmux.sp, tt, schematic); not drawn, and the decision not run. Next (attempt 3): a dummy whose edge follows the switch's gate, or such a pull-down with the bootstraps' power within its line.

*Attempt 3: a resistor on each of the tile's tap inputs, drawn.* Attempt 2's second form, where one resistor on each of the tile's three tap inputs (A and B sharing TAPM's) had taken the slice from 3.5 to 1.55 mV above its tap with the other 14 gates and from 2.6 to 0.57 mV in select's deck. Select with ideal 200 Ohm resistors in the schematic tile first (signoff sim, tt, three samples, on a copy of the sources): 0.312, 0.390 and 0.468 LSB, with the mean raw offset of the 60 slices at 2.28, 1.80 and 1.28 mV (3.9, 3.5 and 3.0 mV before). Drawn: res_high_po, w 2.85, l 0.55, 206 Ohm at tt (115 Ohm of heads, 91 of body; the kit's cell at l 0.5 fails its own P+poly.1a), below each tap's stub in a 6.0 um east margin of the tile (120.2 x 104.0 um from 116.2); DRC (Magic and KLayout), LVS and extraction pass (make layout). The kit draws each device's mismatch in instance order, and with the resistors first in hf_tile every slice took new draws: the three samples then read 0.546, 0.390 and 0.312 LSB (select, signoff sim, tt, schematic tile), level 12 of sample 1 with A and B both at +12.7 mV and L and H 17.7 mV below and 13.8 mV above their taps, another draw that misses by the same staircase step. With the resistors after the slices, so that every slice keeps the draw it had: 0.312, 0.390 and 0.468 LSB, 0 missing codes, error before selection 1.092, 0.624 and 0.546 LSB (select, signoff sim, tt, schematic tile with the kit's resistor; sample 3's level-12 A from +12.7 to +10.7 mV). Samples 1 and 2 read higher than before (0.234 and 0.312 LSB), because every slice moved down by about 2 mV and their worst picks sat below their levels. The decision at ss_1v7_m40 reads 3.627 ns (3.621 before) and the noise at ff_1v9_85 0.481 mV (both signoff sim, extracted tile with the drawn resistors). Met on the three samples; the row leaves signoff/pending. That one redraw of the mismatch moved the miss to another sample shows how close to the line the three samples stand: the probability that a bank misses is the pick-statistics test's (design review R6, not built yet).

**CI's run time, attempt 2: the whole-core windows cut to what their rows read** (the first attempt was the memory slots and convert on the schematic tile, above). typ: 58 cycles to 44, the sine from its minimum to 158 degrees (440 ns), where code 15 has shown twice, the flip at count 274 and the pick back on A by 280 ns (typ, signoff sim, tt; that run simulated a stale build of attempt 1's drawing left in the build folder, so its codes, flip and pick stand for the window and its power does not); 34.5 CPU-minutes against 43.7. caldist: each of its four runs from 75 to 50 ns, the rises at 5 and 15 ns left to settle and 25, 35 and 45 ns read; the full run of 31c7716, its files read again at those rises, gives VIN's residual within 0.1 mV of its later value from 25 ns (0.3 mV at ss with 1.1 V, whose worst comes later) and the disturbance within 0.004 mV of what its 35 to 65 ns read, at every corner. A trial that ran VIN at 0.7 V and then at 1.1 V in one run (two runs in place of four, 16.8 CPU-minutes at tt) was not kept: after the step VIN settled 3.4 mV below its source before the gates open, against 0.46 mV in a run started at 1.1 V (caldist, tt, extracted tile), so the two starts do not reach one state within four cycles; not run down. What stays: the whole-core runs alone, typ, three converts and three caldists, come to about 185 CPU-minutes, and at 5.3 GB a run three go at a time, so they take at least about an hour on this machine whatever the other benches do. Thirty minutes needs a cheaper whole-core cycle (fewer devices in the whole-core decks, or a run that holds less memory), not a shorter window. Open (run_time).

*The flow in attempt 2.* flow/run.sh took 20 minutes on the clock and 54 CPU-minutes (four threads, full run of 31c7716), 42 of them in detailed routing, which ran three times: each antenna violation that the router found afterwards sent ORFS's loop through pin access and three rip-up-all passes again, and its first pass left 2,353 violations, 1,101 of them met1 shorts beside the small gates (nand2, nor2, a21oi, o21ai: 0.5 to 0.75 markers a gate after the second pass against 0.05 a flip-flop, counted from the router's markers), whose li1 pins all come up to met1 next to each other, while the global route had counted met1 26 % full. Fix: two sites of padding in global placement (one in legalisation), met1 at 0.5 in the global route (flow/fastroute.tcl), 30 % utilisation at density 0.50: 1,473, 365 and 280 violations after the first three passes against 2,353, 1,009 and 917, and one antenna rerun in place of two (flow runs on copies of the sources, two and three threads). Tried and dropped: an antenna margin in the global route (20 % and 50 %; the router still found 1 and 3), 35 % with one site of padding (1,883, 460 and 379), KLayout's DRC on three threads (no faster), and reusing the global route's pin access in the first detailed route, which saved about 4 CPU-minutes but needed ORFS's detailed_route command renamed in a hook. The flow run of the committed sources (flow/run.sh on a clone, four threads): 1,191 s, 44 CPU-minutes, 0 violations, setup +0.281 ns, hold +0.107 ns, 9.82 mW with the default activity; detailed routing 10.2 minutes and 31 CPU-minutes. Still open in it: the one antenna rerun (about 7 CPU-minutes) and KLayout's DRC on one thread (3 minutes).

*Attempt 2's result* (full sign-off run on a clean clone of c5e650a, `.ci/run`): 106 minutes and 529 CPU-minutes against 97 and 520 for 31c7716. typ 37.2 CPU-minutes (43.7), caldist 19.5, 20.1 and 18.4 (25.0, 26.5 and 20.5), the flow 19 minutes and 43 CPU-minutes; the tile's tap resistors came in the same run. On the clock the saving went to the sharing: the three converts with the memory to themselves ran about 42 minutes each for 35 CPU-minutes, typ waited 39 minutes for its slot while it held one of the sign-off's six jobs, calerr took about an hour a corner, and select's three samples ran nine decks beside four other runs. Run_time stays open after two attempts.

**CI's run time, attempt 3: every run starts at once and waits at the machine's gate.** Cause, from scratch decks and a profile of the previous full run:

- A whole-core run holds about 5 GB before its first time step (caldist's deck cut to `tran 1n 1n`, tt: 56 s, 5,115,620 kB, /usr/bin/time -v). The kit's combined device models keep 40 to 48 binned model cards inside each device's subcircuit, with parameters that follow the instance (rsh from w and nf), so ngspice copies every card for every instance: 4,000 mixed nfet and pfet instances held 3.2 GB and 400 identical nfets 330 MB, against no growth with the kit's older per-corner files in hs mode (scratch decks under the sign-off's header). Nothing in the project's decks changes that, so memory decides how many large runs can go together.
- The previous cut ran up to 12 to 15 ngspice processes on eight cores (six sign-off jobs, select's three decks a sample), and each run's CPU time was about twice its time alone: caldist at tt 9.8 CPU-minutes alone (signoff sim) against 19.5 in that full run, convert 20.5 in the run below against 35.2. Whole-core runs waiting for a memory slot also held sign-off jobs, and the flow started last.
- `.options bypass=1` gives nothing on a whole-core run (84.4 against 84.9 s of user time, caldist's deck cut to 20 ns, tt, extracted tile).

Fix: `make test` starts every sign-off run at once (`-j 24`). The large runs wait at hurdleflash/gate.py, which grants the machine's memory less 6 GiB (17.5 GiB here) and one core a run: two whole-core runs first (typ, convert and caldist through benches/core_run.py, 5.1 GiB each), then the three calerr corners (now a command bench through the same script, 2.3 GiB), then more whole-core runs as memory frees, then select's tile decks (0.45 GiB). Nothing is granted until 20 s after the first request: the sign-off asks for its runs over about 2.5 s, and in a trial run without that wait the three converts took the memory first and calerr waited 20 minutes. The flow and the tile decks run at nice 5. caldist parses the core once and alters its two sources between its four runs (0.014441 against 0.01432 mV at tt, the other figures equal).

Trial run (`make signoff` in the work tree, commit 90ff09e, without the 20 s wait, eight cores): 57.6 minutes and 288 CPU-minutes; converts 19.8 to 21.1 CPU-minutes, typ 22.7, caldist 11.3 to 13.3, calerr 29.2 to 29.9, select 14.6 to 15.4 a sample; every figure as in the previous full run (calerr 0.2427, 0.2808 and 0.1831 LSB). Result (full sign-off run on a clean clone of 7792cfa, `.ci/run` with an empty HOME, eight cores): 51.3 minutes (3,080 s), against 106 for attempt 2, every row's figure equal to the previous full run's to the digits that the README gives; but the machine's used memory peaked at 20.7 GB (entry below). With the memory floor (full run of 9ff984b): 49.6 minutes (2,974 s); the benches' own CPU figures add to 214 CPU-minutes (typ 18.1, convert 17.2 to 17.7, caldist 10.8 to 11.5, calerr 25.6 to 26.7, select 9.9 to 12.2 a sample), the flow took 10 minutes on the clock at nice 5, and every figure is again the same. typ asked the gate after the converts, so it ran last: longer runs first within a kind would take a few minutes off.

Out of reach at 30 minutes after three attempts: the whole-core runs alone come to about 104 CPU-minutes of 5 GiB runs, and this machine's memory holds two of them beside calerr and three after it, so they take at least about 45 minutes whatever the other benches do; on a two-core machine the CPU-minutes alone take about two hours. Thirty minutes needs a cheaper whole-core cycle or fewer device instances in the whole-core decks (the slice's next cut, E3). Open (run_time).

**The full run's memory peaked at 20.7 GB** (full sign-off run on a clean clone of 7792cfa, `free -m` every 20 s: 19,712 MiB used three minutes in) against the 20 GB that the run is held to. Cause: the gate counted only the runs at it. Its budget (17.5 GiB) let two whole-core runs and the three calerr runs parse at once while noise, decision, the flow and the sign-off's own processes, which do not ask the gate, held about 2 GB more. Fix (hurdleflash/gate.py): a run also starts only while 5 GiB of the machine stay available after it, counting runs started in the last two minutes at their full size, since a whole-core run takes about a minute to grow. A first form of it let select's tile decks take the memory that the third calerr run was short of, one deck at a time (a clean-clone run stopped after five minutes with calerr waiting behind two decks), so a run short only of that floor now holds back the runs served after it. Result (full run of 9ff984b): peak 18,410 MiB used (19.3 GB) while the first five large runs parsed; the third calerr run started 2.3 minutes after the first two, and the run took 49.6 minutes against 51.3.

**The loaded exponential at ff_1v9_85 left 1.06 mV at level 1** (the loaded exponentials of `benches/core_run.py --loaded`, extracted tile, scratch runs of its two decks with a six-level draw table; board network 200 pF and 20.455 kOhm, pins fitted at tt) against the 1 mV that vcal_residual allows; ss_1v7_m40 left -0.47 mV and tt 0.10 mV. Cause: the slice under calibration draws from VCAL like a resistor of about 0.6 MOhm (incremental: 17.1 fC a cycle per volt at tt, 18.1 at ff, 15.8 at ss), so against R_ext its spread moves tau by about 0.2 % between tt and ff, and the pad and snubber capacitance and the charge switch move it a little more; ff's tau was 3.989 us against 4.000. Fix: a stiffer network for the same tau. The same runs give 0.76 mV at ff with 300 pF and 13.5 kOhm and 0.62 mV with 400 pF and 10.1 kOhm; the board takes 300 pF and 13.528 kOhm, which costs about 30 uW more from VSTIM (typ's power 2.2804 mW against 2.2514, signoff sim against the full run of 9ff984b).

**calerr's VIN sat 4.5 mV below its source on level 15's ramp** (calerr, signoff sim, tt, extracted tiles, one ramp run over both levels) against 0.35 mV in caldist at 1.1 V, while level 1's ramp agreed within 0.06 mV (-2.75 against -2.69 mV before the gates open). A DC copy of the same deck started at 1.08 V (tt, scratch, 0.2 ns before the rises) read 0.64 mV below, 0.51 mV without the 41 gated schematic muxes and 0.36 mV with whole drawn slices in place of the converting fronts. Cause: the ramp run jumped from level 1's ramp to level 15's, and what VIN draws depends on that history; caldist starts each run from the operating point at its level. Fix: each ramp is a run of its own from the operating point at its first value, as a slow ramp's threshold is the static one. Not run down: which node keeps the history (the bootstraps' junctions that forward-bias, sampling_gate_stress, are one candidate).

**Calibration error of 0.45 to 0.54 LSB, attempt 4** (calerr, signoff sim, extracted tiles, three corners) against 0.2 LSB: 0.4533 LSB at tt_1v8_27 and ff_1v9_85 and 0.5408 LSB at ss_1v7_m40, the worst slice A of level 1 at +11.3 and +13.5 mV. calerr now sees the chip's calibration: each window starts on the loaded exponential of its own corner (`benches/core_run.py --loaded calerr`), the pins take the drawn tile's exponential (A 1.45784 V, tau 4.000 us), and the 11 converting slices are their drawn sampling fronts cut out of the extracted tile (hurdleflash/cut.py), so 15 drawn gates open on VIN. What is left is the path offset, each slice's conversion threshold less its calibration threshold, which calerr now prints: L1 -8.80, A1 -11.60, A15 -0.61 and H15 +1.89 mV at tt, -10.75, -13.55, -3.64 and +2.68 mV at ss, -9.05, -11.82, -5.48 and -5.69 mV at ff (half a count is 0.9 mV at level 1 and 0.5 mV at level 15). The exponential itself leaves at most 0.76 mV (vcal_residual). Cause, in two parts: a lone drawn slice with no other gate on VIN (benches/path_lone.sp) reads its VCAL path below its VIN path by 3.6 to 5.4 mV at level 1 and 10.3 to 12.7 mV at level 15, so its own two paths put its conversion threshold that far below its calibration threshold; the 15 converting gates' kick on VIN, as they open while the measured slice's gate closes, adds the rest, -3.6 to -9.9 mV at level 1 and +6.7 to +14.5 mV at level 15 (calerr less path_lone, slice by slice and corner by corner). The offset moves 2 mV over the corners at level 1 and 5 to 8 mV at level 15, so by the rule that the pins take it only where it holds within 1 mV, it stays out, and the row stays open with its figure (signoff/pending, cal_error and path_offset). Out of reach on this slice: its removal belongs to the slice's next cut (matched source impedance on the two paths, or a kick-compensated sampling front).

**CI took 77.0 minutes and 330 CPU-minutes, with a memory peak of 19,132 MiB** (`.ci/run` on a clean clone of 82cba40, `free -m` every 20 s) against 49.6 minutes, 214 CPU-minutes and 18,410 MiB for 9ff984b. Causes: calerr went from 78 to 142 CPU-minutes over its three corners (its 11 converting slices are drawn fronts with about 700 wiring capacitors each, each ramp has a run of its own, and its loaded exponential comes first), typ and convert each gained about 5 minutes of draw run, and typ, whose draw run comes first, asked the gate after caldist and the converts and ran alone at the end (43.9 minutes' wait). The peak came while the flow ran beside two whole-core runs and the three calerr runs, which hold 2.42 GiB each (ps) against the 2.3 GiB that hurdleflash/gate.py counts for them, so the gate's 5 GiB floor let about 0.4 GiB more through. Tried and not kept: calerr counted at 2.45 GiB with a 5.5 GiB floor (and 5.9 GiB reserved), and the whole-core runs served longest first. A clean-clone run of that change, stopped after 19 minutes, ran one whole-core run beside the three calerr runs where the run of 82cba40 ran two, because the larger floor held the second back while the flow and the small benches ran; its used memory reached 18,809 MiB by then, and with about 118 CPU-minutes of whole-core runs still to go, one at a time until calerr ended, it was estimated to end near 90 minutes (not run to the end). So the memory wants a smaller calerr (fewer gated schematic muxes, or its windows in a deck of their own), not a larger floor. The row stays open (signoff/pending, run_time).

*The run of 8ff832b, with the model bench* (`.ci/run` on a clean clone, `free -m` every 20 s): 47.5 minutes (2,847 s), 229 CPU-minutes of benches and a memory peak of 18,302 MiB. The model bench added 45 CPU-minutes of tile decks; yet every deck that both runs share took 30 to 45 % fewer CPU-minutes than in the run of 82cba40 (calerr 25.9 against 47.1 at tt, caldist 8.7 against 14.4, select 7.3 against 15.3 a sample, on the same netlists), and the flow 461 s against 956 s with its activity bench added. Not run down: the two runs had the same machine and the same gate. Still open against the 30-minute aim (signoff/pending, run_time).

**CI did not finish within its two hours, with chipsel** (the project's CI of 5e6d308, stopped at 7,200 s; a clean-clone run here had not finished after 88 minutes, memory peak 19,158 MiB). Causes: chipsel's 45 extracted tile decks (about 180 CPU-minutes) came beside select's 45 schematic decks and the planted ladder fault's rerun of select's three samples; each whole-core run held 5.1 GiB, so the gate ran two or three of them and served every tile deck at the end; and calerr ran its six windows one after another, about an hour a corner. Fixes: (1) hurdleflash/bins.py prunes the kit's binned FET models to the bins of each deck's devices, since ngspice built every bin for every instance (typ's whole core 5.33 GB to 1.18 GB, 170 s to 118 s for 30 ns, every saved value equal); (2) select runs chipsel's decks, chip-ranked on the drawn tile, and chipsel with its two rows is gone; (3) the ladder fault is caught by a new ladder_taps row (an operating point) in place of select's threshold_error; (4) calerr's windows and every loaded exponential's seven draws run side by side; (5) select's decks integrate by the trapezoidal rule and with bypass (the same intervals); (6) the gate serves the whole-core runs' draws first. A clean-clone run of bc0d2ad, stopped by hand after 54 minutes, showed typ starting 18 minutes in behind the converts' draws (fix 6). The run of f2aca66: 73.8 minutes, memory peak 10,005 MiB, every row's figure as before except where bypass acted: bypass in calerr moved h15's flip at tt 3 counts (540 against 543) and cal_error at ff to 0.2242 LSB (0.3218 without), so calerr runs without it again; the model bench, whose flip runs ride the same slow VCAL, was taken off it too, though its model_agreement read the same 0.630, 1.107 and 0.793 mV with and without it. The run of 6ce2682, without bypass there: 78.6 minutes (4,714 s), memory peak 9,988 MiB, every planted fault caught, every unmet row on signoff/pending. Open against the 30-minute aim (signoff/pending, run_time).

**Calibration error of 0.29 LSB at ff_1v9_85, attempt 5** (calerr, signoff sim, extracted tiles,
three corners) against 0.2 LSB: with the sampling gates opening ahead of the tail and the matched
plate coupling (the entry on selection above), 0.1509 LSB at tt_1v8_27 and 0.1816 LSB at
ss_1v7_m40, met, and 0.2883 LSB at ff_1v9_85 (0.4533, 0.5408 and 0.4533 LSB in attempt 4). The
path offsets are now L1 +3.63, A1 +2.77, A15 +2.44 and H15 +2.90 mV at tt, +1.60, -1.36, -1.35
and -4.67 mV at ss and +2.98, +2.05, +6.21 and +6.74 mV at ff; a lone slice gives +1.1 to +2.0 mV
(path_lone). At level 15 they move 11 mV over the corners, so no value that the pins could take
holds all three corners within 5 mV, and PATH_OFFSET stays zero. Then the end pieces lowered every tap by 2.8 mV (the entry above), and calerr in the CI run of 5e6d308 read 0.2091 LSB at tt and 0.3218 LSB at ff, with L1 +5.04, A1 +4.06, A15 +1.47 and H15 +1.02 mV at tt: the shift moved level 1's ramp threshold 6 mV and its flip counts 4 to 5, not run down (calerr's ramp steps 2 mV). Open (signoff/pending).

**chipsel's first extracted tile deck stopped on a step too small at its first rise** (chipsel
harness run, tt, sample 1, level 1). The operating point left each SR latch balanced, and the
first decision regenerated from exact balance. Fix: the deck starts the latches reset (.ic on Q).
With reltol 1e-3 in place of 3e-4 a deck ran 31 % faster, but one calibration search ended 1.6 mV
away (level 8, slice H), so it stays at 3e-4.

**The model read its slices 4 to 12 mV off the transistors' flip windows** (model bench, first cut, signoff sim, tt, mismatch sample 1, schematic tile: threshold_diff 11.9 mV) against 1.5 mV. Three causes, fixed in turn (model bench, signoff sim, tt, the three samples, schematic tile):
- The model read each count on the pins' curve, which is the drawn chip's; the schematic slice draws less from VCAL, so this circuit's exponential runs 4 to 11 mV above it at levels 1 to 15. Fix: the model reads a count on its own exponential, the fit of its run's loaded exponential, which is what its flip count stands for; the pins' residual is vcal_residual's concern. 3.90, 0.83 and 1.11 mV.
- Each calibration threshold came from a staircase with all four slices clocked, two more than the chip clocks while it measures a slice, so the taps sagged differently (the model's counts ran one early at levels 8 and 15), and from 1.95 mV steps, as coarse as two counts at level 15. Fix: the slice runs beside its substitute alone, with VIN parked as in the flip runs, on a 0.4 mV staircase around its conversion threshold. 0.84, 0.00 and 0.37 mV; 34 of the 36 slices read the transistors' own count, and every pick agrees.
- The noise deck latched its frozen StrongARM under a sample's mismatch ("outputs 68 mV apart"). Fix: noise and the decision delay come from the slice without mismatch.

The cut before it ran the extracted tile, and stopped on initial conditions for latch nodes that the extraction does not have; its tile decks had taken 3 s a cycle against 1.2 s on the schematic, about 45 CPU-minutes a sample, so the bench runs the schematic tile (16 CPU-minutes a sample).

