Design review
=============

The plan went through a design review before any circuit was drawn. The review had only the
requirements and the plan, and worked concrete cases by reading and arithmetic; a second review
of the plan added cases C1 to C5, a review of the changes after the first circuit added D1 to
D5, and a review of the drawn tile added E1 to E10; F1 is the selection on the drawn tile and F2 its cost in decision time. The table keeps each finding that held, its fix, and the test
or run that covers it now. "Open" means the run exists and the finding is not closed yet; such
items are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Fifteen slices kick about 45 fC into VIN through 200 ohm while the slice under calibration
       sees VCAL, so the calibrated and converting thresholds differ by 2 to 19 mV.
     - serious
     - Each slice samples: a transmission gate tracks while its clock is low and opens before the
       tail, onto a 7.4 x 7.4 um MIM hold capacitor; the tap side has an equal gate and capacitor
       (hf_tgtap). VCAL carries an on-chip snubber (see C3).
     - calerr (every corner, VIN ramp against the VCAL exponential on the same slice); caldist
       prints the VIN residual.
   * - R2
     - tau left out the pads and the on-chip capacitance, giving about +3.3 mV at level 1.
     - serious
     - tau is the whole network's, pads, snubber and switches included, with the drawn slice
       under calibration clocked on VCAL and the 59 other gates off (D1, E1): R_ext = 13.528 kOhm
       with C_ext = 300 pF sets 4.000 us at tt on the loaded exponential (hurdleflash/loaded.py).
       The schematic-era bench for it (calsw_load.sp with tools/fit_calsw.py) is retired.
     - the loaded exponential that calerr, typ and convert work out first at their corner
       (`benches/core_run.py --loaded`); calsw.sp at the corners and crossings.
   * - R3
     - N_ideal used x - 0.5, not the pipeline's offset: up to 2.9 mV of bias at level 1.
     - serious
     - N_ideal = x + c + t_chg/T with c = 1 from the RTL's own pipeline, kept to 1/8 count, from
       one Python module (hurdleflash/pins.py) that writes the SV package.
     - logic bench: known crossings swept over 16 sub-count phases give mean e = 0.0000 count at
       levels 1, 8 and 15; calerr at level 1.
   * - R4
     - The pick was not restored after a measurement, and a level could convert from VCAL.
     - serious
     - The substitute is the best-ranked slice other than the one measured; A and B stand for
       each other until measured; ranks reset to unmeasured; the pick is restored make-before-break
       after every measurement; a saturated result never displaces a measured tap slice.
     - logic bench (a level measured twice, all results saturated, the slice under calibration
       never drives its bit); planted fault tests/faults/logic_substitute_self.patch.
   * - R5
     - No CI run took the logic through a flip on the transistors.
     - serious
     - typ and convert start from a bench preload (see D5) 12 counts before level 1's ideal flip,
       so each run spans the flip, the ranking and the pick's move back to A, make-before-break.
       typ prints the status port and its row typ_flip counts only an unsaturated result followed
       by the pick back on A.
     - typ (row typ_flip); convert (row convert_order, every corner).
   * - R6
     - The selection statistics ignored three samples and calibration bias.
     - serious
     - The fixed part of the calibration error is budgeted at 1 mV or less; offset sigma 7.22 mV.
       The residual risk stays on record. Open: with calerr's measured bias (about +10 mV at
       level 1) 66 to 67 % of banks miss 0.5 LSB at 7 to 8 mV, against 2.1 and 5.4 % without it
       (README); the bias is the cal_error row's.
     - select, three fixed-seed samples; hurdleflash/pickstats.py over 20,000 seeded banks, with
       tests/test_pickstats.py (the budget's unbiased figures, the bias's sign).
   * - R7
     - The select bench put all 60 slices on VCAL, unlike the chip's background loop.
     - serious
     - With R1 the kick stays on the hold capacitors and VCAL takes only settled dumps. The
       all-slice exponential belongs to the start-up sweep, which the logic does not have yet, so
       select runs tile-sized decks, each tile's four slices on a VIN staircase of 1.95 mV a cycle;
       no bench puts more slices on VCAL than the chip does.
     - select (three fixed-seed samples); calerr (one slice at a time on VCAL).
   * - R8
     - CPU time was underestimated: 3 to 8 s a cycle would put one select sample past the time-out.
     - serious
     - The cost was measured first (README) and every window set from it; no run is planned over
       25 minutes.
     - README cost table.
   * - m1
     - An enable launched on the falling edge reaches an AND gate while the buffered clock is high:
       a runt pulse.
     - minor
     - Latch-based clock gate (hf_clkgate).
     - benches/blocks/clkgate.sp: EN moved over 35 phases, shortest CLKS pulse 4.91 ns (ff).
   * - m2
     - make cal LEVEL=7 needs four full measurements, about 19 us.
     - minor
     - Its length comes from the pins. Not built yet.
     - pending (make_cal).
   * - m3
     - CAL_HOLD mid-measurement froze the counter while VCAL charged.
     - minor
     - CAL_EN and CAL_HOLD act only between measurements.
     - logic bench.
   * - m4
     - Ladder at 50 uA: 2.28 kOhm mid-tap Thevenin; a narrow res_high_po's head exceeds a segment.
     - minor
     - 118 uA at tt (106.7 uA at ss), w = 10 um, 2.05 pF a tap at cap low.
     - benches/blocks/ladder.sp.
   * - m5
     - The power row cannot see the logic, which draws no current in d_cosim.
     - minor
     - The datasheet puts the flow's logic power beside the row (5.9 mW reported, over its
       0.6 mW budget: open).
     - flow bench prints power_mw.
   * - m6
     - C_ext does not hold VCAL at nanoseconds through 1 nH.
     - minor
     - On-chip snubber on VCAL (see C3).
     - calsw block bench: a 3 fC dump settles to 0.016 mV in 1 ns at tt.
   * - m7
     - calerr ran its level-15 exponential short of the time-out with four slices on VCAL.
     - minor
     - One slice at a time on VCAL, with every other slice's mux on VIN and VCAL; each slice's
       window starts from the preloaded loaded exponential and spans +-16 mV of its crossing,
       level 15 included.
     - calerr.
   * - m8
     - Both devices of the sampling gate near threshold at ss, 1.7 V, -40 C.
     - risk
     - Shown: 188 kOhm worst Ron at ss_1v7_m40 with the plain gate. Every sampling gate is now
       bootstrapped (hf_bootsw): 1.3 to 2.5 kOhm at every corner and crossing.
     - benches/blocks/tgmux.sp at the corners and crossings (doc/crossed_corners.md).
   * - C1
     - The start-up sweep loads VCAL with 60 hold capacitors, so its tau is longer than the
       background loop's.
     - serious
     - No start-up sweep (E6): after reset the loop's ordinary first pass measures the 60 slices
       one at a time, so every result is ranked against others taken alike; the sweep's pins are
       removed.
     - logic bench (the first pass: every slice ranked, none saturated, 30,294 cycles).
   * - C2
     - Timing sign-off left out the 1.5 ns between decision and capture.
     - serious
     - Q is constrained as arriving 3.8 ns after the rise, captured at the fall. EN, SEL, CHG and
       DIS are constrained against a virtual clock at the CLK pin, with no tree latency, so each
       register's launch counts its real insertion delay, and they are due 1 ns before the next
       rise at the pin: +0.339 ns at the slow corner (flow run of the committed sources; the
       level gates are dlclkp_4 with no tree under them).
     - flow bench (output_slack_ns, and the setup slack that includes it).
   * - C3
     - The corner spread of a 10 pF on-chip MIM alone exceeds the tau budget.
     - serious
     - The VCAL snubber is 1.5 pF behind 45 ohm; C_ext stays 200 pF. tau moves +0.115 % and
       -0.105 % from tt.
     - calsw block bench, three corners.
   * - C4
     - A measured slice that is not picked is never gated again.
     - serious
     - After each measurement and any pick move, EN is cleared on every slice of the level but the
       pick.
     - logic bench: at most 16 slices enabled outside swaps.
   * - C5
     - The corner conversion run saw only the discharge phase and would not notice a wrong code.
     - serious
     - convert starts from the bench preload (D5) with B converting for A, and its 0.4 us ramp spans
       level 1's flip and the pick's move back to A; a code that steps back fails the project's
       row convert_order.
     - convert (rows convert_corners and convert_order, every corner).
   * - D1
     - A bootstrapped gate takes its gate charge from its own input every cycle and dumps it to
       ground, a load of a few MOhm on VCAL that lowers the exponential's asymptote through R_ext
       (5.9 to 11.8 mV estimated at w = 1 um), against 1 mV of one sign.
     - serious
     - The draw is measured on the drawn slice clocked on VCAL (benches/vcal_draw.sp) and the
       loaded exponential worked out on the network (benches/vcal_net.sp, hurdleflash/loaded.py);
       the pins take its tt fit as hurdleflash.params.VCAL_ASYMPTOTE, and R_ext is set for
       tau = 4.000 us with the load (E1). The schematic-era calsw_load.sp is retired.
     - calerr (every corner: the draws, the fit and the residual against the pins, row
       vcal_residual); typ and convert print the same for their own tile.
   * - D2
     - The tap gates sag the ladder taps, and a bench that clocks all 60 slices sees four times
       the chip's sag (8 to 16 mV estimated).
     - serious
     - No bench clocks more slices than the chip. select runs tile-sized decks with the tile's
       four slices clocked; the sag alike in conversion and calibration is calibrated out.
     - select; the ladder bench with 0, 16 and 60 tap gates clocked is not built yet
       (signoff/pending).
   * - D3
     - CI did not fit in 150 CPU-minutes: a whole-core select sample at 2 mV steps is about
       52 minutes.
     - serious
     - select runs 15 tile-sized decks a sample, each with the whole ladder, its own ramp and its
       own fixed seed (10 to 12 CPU-minutes a sample in the full run of 9ff984b). Open: the whole-core benches with the
       bootstrapped gates still put CI over its CPU aim (signoff/pending, run_time; E4).
     - README cost table.
   * - D4
     - Gated slices never charge their bootstrap capacitors, so a slice's first decisions after
       it is enabled can be wrong.
     - serious
     - The code never reads a newly enabled slice's first two clocked decisions: the pick moves to
       a substitute or a restored slice at least two clocked cycles after its enable. The logic
       bench found the substitution reading the second one, and SUB_WAIT now runs one cycle
       longer (doc/failures.md). A block bench gates a slice for 1 ms from power-up and reads its
       third decision at 6 mV.
     - logic bench (clocked decisions counted per slice at every pick move);
       benches/blocks/bootstart.sp at ss_1v7_m40 and ff_1v9_85.
   * - D5
     - The preload of typ and convert did not survive the bench's reset: DIS discharged VCAL,
       and a counter preloaded alone timed out at once.
     - serious
     - The preload lives in the bench's d_cosim wrapper (rtl/hf_ctrl_cosim.sv, built with
       HF_PRELOAD): CHG, DIS, EN, SEL and the picks are held through reset, every register the
       measurement reads is written as the internal reset releases, and every capacitor of the
       calibration network starts at V_C of the preloaded count. DIS leaves the model true and
       passes two inverters, so it is low from the operating point on.
     - typ at tt (row typ_flip: an unsaturated result and the pick back on A).
   * - E1
     - The drawn slice takes 20.6 to 22 fC a cycle from VCAL against the schematic's 8.6 fC, so
       the chip's exponential sits below the pins' (asymptote about 1.446 V against 1.4771 V) and
       every level reads 6 to 18 mV high; calerr and typ start their windows on the pins' curve
       and do not see it.
     - serious
     - Fixed. Every bench whose windows start part-way through an exponential works out the
       loaded exponential of its own corner and tile first (`benches/core_run.py --loaded`:
       benches/vcal_draw.sp measures the draws at seven VCAL levels, benches/vcal_net.sp charges
       the network with them, hurdleflash/loaded.py), and every window starts on it. The pins
       take its tt fit (1.45784 V, 4.000 us), with the board network made 1.5 times stiffer
       (300 pF, 13.528 kOhm) so that the residual holds within 1 mV over the corners (0.07,
       -0.44 and 0.76 mV at level 1 at tt, ss_1v7_m40 and ff_1v9_85; calerr, signoff sim).
     - calerr at every corner (its draws, fit and residual; row vcal_residual); typ and convert
       print the same for their own tile.
   * - E2
     - calerr's converting muxes are schematic cells that open 0.6 to 0.9 ns before the drawn
       slices, so it does not see the 15 drawn gates' kick on VIN (conversion threshold 3.9 to
       11.2 mV below the calibration threshold at tt on path_offset.sp).
     - serious
     - calerr's 11 converting slices are their drawn sampling fronts cut out of the extracted
       tile (hurdleflash/cut.py: clock gate, VIN and tap gates, the tail clock's first stage and
       the tile's wiring on them), and calerr prints each measured slice's path offset at every
       corner; benches/path_lone.sp gives a lone drawn slice's. The offset (-8.8 to -13.6 mV at
       level 1, +2.7 to -5.7 mV at level 15) moves 2 to 8 mV over the corners, so it stays out of
       the pins, and cal_error stays open with it (signoff/pending, cal_error and path_offset;
       doc/failures.md, attempt 4).
     - calerr at every corner (full run); path_lone at every corner (`signoff sim`: the full
       sign-off leaves it out, as no row takes its figures).
   * - E3
     - The drawn slice's floorplan (108 x 26 um, one device a column, 2,070 wiring capacitors a
       tile) costs decision time (slice L 4.25 ns at ss), power (89 uW a tile) and simulation time.
     - serious
     - Open after three attempts on the routing; a compact floorplan in the slice's next cut.
     - decision; typ's power; the README's cost table.
   * - E4
     - CI took 56 to 106 minutes and 300 to 530 CPU-minutes on eight cores, with a memory peak
       of about 22 GB, and would not land on two cores.
     - serious
     - Every run starts at once and waits at a machine-wide gate (hurdleflash/gate.py) for its
       memory and a core, keeping 5 GiB of the machine available; caldist parses the core once.
       The full run on a clean clone of 9ff984b took 49.6 minutes with a memory peak of 19.3 GB;
       with calerr's drawn converting fronts and every window on its loaded exponential, the run
       of 82cba40 took 77.0 minutes and 330 CPU-minutes with a peak of 19,132 MiB (18.7 GiB,
       20.1 GB), over the 20 GB by the calerr runs' 2.42 GiB against the 2.3 GiB counted (README,
       doc/failures.md). The run of 8ff832b, with the model bench, took 47.5 minutes and 229
       CPU-minutes with a peak of 18,302 MiB.
       The 30-minute and 150 CPU-minute aim stays open (signoff/pending, run_time) and needs a
       cheaper whole-core cycle (E3); on two cores the run would still take over two hours.
     - README cost table from the last clean-clone run.
   * - E5
     - The bootstrap puts 2.07 V across a device and forward-biases junctions by up to 0.26 V.
     - serious
     - Open after three attempts; the slice's next cut (signoff/pending, sampling_gate_stress).
     - tgmux.sp at every corner and crossing.
   * - E6
     - A start-up sweep of all 60 slices on VCAL cannot reach level 1: 60 drawn slices draw as
       about 7 to 8 kOhm against R_ext's 19.9 kOhm.
     - serious
     - No sweep: after reset the loop's first pass measures the 60 slices one at a time while A of
       each level converts. The sweep's pins are removed.
     - logic bench: every slice ranked and none saturated after the first pass, which takes
       30,279 cycles (0.30 ms, logic bench with the pins of the drawn tile).
   * - E7
     - Drawn converting tiles in calerr would make it a whole-core run of about 130 CPU-minutes a
       corner.
     - serious
     - Only the converting slices' sampling fronts with the drawn wiring (E2): calerr holds about
       2.3 GiB and takes about 38 to 40 CPU-minutes a corner with its loaded exponential
       (signoff sim; 47 to 49 in the full run of 82cba40). Its VIN agrees with caldist's within
       0.5 mV in six of the twelve pairs (corner, 0.7 or 1.1 V, before or as the gates open) and
       differs by 0.66 to 1.15 mV in the others (signoff/pending, calerr_vin). Each VIN ramp is a run of its own from the operating
       point, as caldist's runs are: one run over both ramps left VIN 4.5 mV below its source at
       level 15 (doc/failures.md).
     - calerr's VIN figures against caldist's; the README's cost table.
   * - E8
     - The pins and one-tile runs leave out the leakage of the 59 off VCAL gates.
     - minor
     - benches/vcal_draw.sp measures the off gates (converting and gated) at every level and the
       loaded exponential carries them: 59 off gates take under 1.2 nA at tt and up to 5.1 nA at
       ff_1v9_85 (calerr, signoff sim).
     - calerr at every corner (its off_gates_na figures).
   * - E9
     - model_agreement can read 0 by construction or fail on noise alone.
     - serious
     - The model bench compares with the model's noise off, slice by slice: each slice's threshold
       read from the model's flip count against the transistors' flip window on the run's loaded
       exponential, and each level's pick; the model's parameters come from static staircases,
       never from the flip windows. A slice one count off reads half a count outside its window,
       so a 2 mV shift fails the row at level 15 (about two counts) but not always at level 1
       (one count of 1.9 mV reads 0.95 mV outside). The windows start on the worked-out
       exponential a few counts before each crossing; no window runs from the CHG edge.
     - model bench (model_agreement, three samples).
   * - E10
     - typ's window counts about a third of the stimulus power.
     - minor
     - hurdleflash/stimulus.py gives the loop-average power from the charge of one measurement:
       about 81 uW for the 302.6 pF node over the first pass's 30,279 cycles (logic bench). typ's
       window lies inside a charge and counts its own VSTIM current; the README gives both.
     - tests/test_stimulus.py (known C, V and T).
   * - F1
     - Ranked by flip counts on the drawn tile in the converter's loading, the selection missed
       0.5 LSB.
     - serious
     - The sampling gates open before the tail, with matched plate coupling; a four times
       stiffer ladder.
     - select, on the drawn tile ranked by flip counts (threshold_error, three samples).
   * - F2
     - Gates opening ahead of the tail slowed level 1's decision at ss by 0.5 ns.
     - serious
     - Open: an earlier-turning SR latch failed the selection; L 4.25, A, B 3.75 ns.
     - decision, per slice (decision_l, _a, _b, _h).
