* select tile: one level's tile in the converter's loading, each slice's two thresholds found
* by a search that follows its decisions
* Template of benches/select_run.py, which fills its slots for level @LEVEL@. The run has four
* phases; in each, one slice is on VCAL and another converts on VIN beside it, the two that the
* chip clocks in a level while it measures the first. Two successive-approximation searches, one
* on VIN's 200 Ohm source after the converting slice's decisions and one on VCAL behind its bond
* wire after the measured slice's, move their sources once a cycle by steps that halve from
* @STEP0@ V.

* corner, seeded mismatch and the signoff-supplied leaf cells
.include @HEADER@
.include @NETLIST@

* leaf cells: select_run.py drops each one that $SIGNOFF_NETLIST supplies
.include cells/hf_strongarm.spice
.include cells/hf_srlatch.spice
.include cells/hf_clkgate.spice
.include cells/hf_bootsw.spice
.include cells/hf_tgmux.spice
.include cells/hf_tgtap.spice
.include cells/hf_clkbuf.spice
.include cells/hf_ladder_bot.spice
.include cells/hf_ladder_seg.spice
.include cells/hf_ladder_top.spice
.include cells/hf_calsw.spice

* parents
.include cells/hf_slice.spice
.include cells/hf_tile.spice

* supply
VDD vdd 0 {vdd}

* references: 10 Ohm sources with 100 nF at the pins
VREFN_SOURCE refn_source 0 {vrefn}
RREFN refn_source vrefn 10
CREFN vrefn 0 100n
VREFP_SOURCE refp_source 0 {vrefp}
RREFP refp_source vrefp 10
CREFP vrefp 0 100n
VSTIM vstim_source 0 {vstim}
RSTIM vstim_source vstim 10
CSTIM vstim 0 1u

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

* clock pin: 100 MHz, 50 ps edges through 50 Ohm, first rise at @CLK_START@
VCLK clk_source 0 pulse(0 {vdd} @CLK_START@ 50p 50p 4.95n 10n)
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

* ---- the searches -------------------------------------------------------------------------
* Each source is a phase's centre plus an accumulator (1 pF, behavioural) that a pump moves
* once a cycle, in a window after the logic's capture instant and before the gates track
* again: down by the phase's step if the searched slice's Q reads 1, up if it reads 0. The
* accumulator is shorted at each phase's start. The bench reads each source's value at every
* sampling instant from the waveforms, so the pump's exactness does not enter a threshold.
.model sw_reset sw vt=0.5 vh=0.1 ron=100 roff=1e12
VRESET reset 0 pwl(@RESET_PWL@)
* step size in volts inside each pump window, zero outside: VIN's search, then VCAL's
VSTEPV stepv 0 pwl(@STEPV_PWL@)
VSTEPC stepc 0 pwl(@STEPC_PWL@)
* 1 on the Q of the slice that each search follows, per phase (L A B H)
VFV0 fv0 0 pwl(@FV0_PWL@)
VFV1 fv1 0 pwl(@FV1_PWL@)
VFV2 fv2 0 pwl(@FV2_PWL@)
VFV3 fv3 0 pwl(@FV3_PWL@)
VFC0 fc0 0 pwl(@FC0_PWL@)
VFC1 fc1 0 pwl(@FC1_PWL@)
VFC2 fc2 0 pwl(@FC2_PWL@)
VFC3 fc3 0 pwl(@FC3_PWL@)
BQV qv 0 V = v(fv0)*v(q0) + v(fv1)*v(q1) + v(fv2)*v(q2) + v(fv3)*v(q3)
BQC qc 0 V = v(fc0)*v(q0) + v(fc1)*v(q1) + v(fc2)*v(q2) + v(fc3)*v(q3)
CACCV accv 0 1p
CACCC accc 0 1p
SRESETV accv 0 reset 0 sw_reset
SRESETC accc 0 reset 0 sw_reset
* the window is @PUMP_WIDTH@ long: 1 pF x step / width moves the accumulator by the step
BPUMPV 0 accv I = 1e-12 * v(stepv) / @PUMP_WIDTH@ * (v(qv) > {vdd/2} ? -1 : 1)
BPUMPC 0 accc I = 1e-12 * v(stepc) / @PUMP_WIDTH@ * (v(qc) > {vdd/2} ? -1 : 1)
* each phase's centres: the two slices' taps
VCENTV centv 0 pwl(@CENTV_PWL@)
VCENTC centc 0 pwl(@CENTC_PWL@)

* input: the search on the 200 Ohm source; the VIN line along the 15 tiles (as hf_core)
BVIN vin_source 0 V = v(centv) + v(accv)
RIN vin_source vin 200
CWVIN vin 0 100f
* the other 14 levels' converting slices on VIN: this tile's VIN current, mirrored
VSENSE_VIN vin vin_tile 0
FOTHERS_VIN vin 0 VSENSE_VIN @OTHERS@

* calibration network: CHG high, the VCAL and RCHG pads, and in place of C_ext the search's
* source on VCAL's board side, behind the 1 nH bond wire
VCHG chg_source 0 {vdd}
RCHG chg_source chg 1k
VDIS dis_source 0 0
RDIS dis_source dis 1k
XCS vdd 0 vstim rchg vcal chg dis hf_calsw
CPAD_VCAL vcal 0 1p
LBOND_VCAL vcal_ext vcal 1n
CPAD_RCHG rchg 0 1p
LBOND_RCHG rchg_ext rchg 1n
REXT rchg_ext vcal_ext @REXT@
BVCAL vcal_ext 0 V = v(centc) + v(accc)
* VCAL bus along the 15 tiles
CWVCAL vcal 0 100f

* the level's tile on its taps through sense sources
VSENSE_L @TAPL@ tapl_tile 0
VSENSE_M @TAPM@ tapm_tile 0
VSENSE_H @TAPH@ taph_tile 0
VEN0 en0 0 pwl(@EN0_PWL@)
VEN1 en1 0 pwl(@EN1_PWL@)
VEN2 en2 0 pwl(@EN2_PWL@)
VEN3 en3 0 pwl(@EN3_PWL@)
VSEL0 sel0 0 pwl(@SEL0_PWL@)
VSEL1 sel1 0 pwl(@SEL1_PWL@)
VSEL2 sel2 0 pwl(@SEL2_PWL@)
VSEL3 sel3 0 pwl(@SEL3_PWL@)
XTILE vdd 0 vin_tile vcal tapl_tile tapm_tile taph_tile line6 en0 en1 en2 en3 sel0 sel1 sel2 sel3 q0 q1 q2 q3 hf_tile

* Q loads: one hd gate and 150 um of wire each
CQ0 q0 0 17f
CQ1 q1 0 17f
CQ2 q2 0 17f
CQ3 q3 0 17f
* the SR latches start reset: from a balanced operating point the first decision regenerates
* from exact balance, and a drawn tile's run then stopped on a step too small at its first rise
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0

* the other 14 levels' picks on their own taps: the mean of this tile's two clocked slices' tap
* currents (through 50 ps of filter, in uA as volts), scaled from this tile's tap voltage to
* theirs by the drawn slice's charge law q(V) = @Q0@ + @Q1@ V (C a cycle)
BIMEAN imean_raw 0 V = 1e6 * (i(VSENSE_L) + i(VSENSE_M) + i(VSENSE_H)) / 2
RIMEAN imean_raw imean 1k
CIMEAN imean 0 50f
@LOADS@

* trapezoidal integration: level 8's deck of sample 1 (tt) gave the same eight search intervals as
* with gear, in 126 s against 163 s (41,884 time points against 54,115); reltol 3e-4, as at 1e-3
* a search moved 1.6 mV. bypass=1 skips the evaluation of devices whose terminals have not moved:
* levels 1 and 15 of sample 1 gave the same intervals to 1 uV in 10 and 13 % less time
.options klu reltol=3e-4 bypass=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save clk vin vin_source vcal q0 q1 q2 q3 @TAPL@ @TAPM@ @TAPH@ imean i(VREFN_SOURCE) i(VREFP_SOURCE)
tran 1n @TSTOP@
wrdata @WRDATA@ clk vin vin_source vcal q0 q1 q2 q3 @TAPL@ @TAPM@ @TAPH@ imean i(VREFN_SOURCE) i(VREFP_SOURCE)
.endc
.end
