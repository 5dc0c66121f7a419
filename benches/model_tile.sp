* model tile: one level's tile with the whole ladder and the calibration network, for the model
* Template of benches/model_run.py, which fills its slots for level @LEVEL@ and one run kind:
* a staircase on VIN and VCAL together with one slice on VCAL (its calibration threshold, the
* others' conversion thresholds), or that slice's flip on the loaded exponential.

* corner, seeded mismatch and the signoff-supplied leaf cells
.include @HEADER@
.include @NETLIST@

* leaf cells: model_run.py drops each one that $SIGNOFF_NETLIST supplies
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

* clock pin: 100 MHz, 50 ps edges through 50 Ohm; first rise at @CLK_START@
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

* input through 200 Ohm
VIN_SOURCE vin_source 0 @VIN@
RIN vin_source vin 200
* VIN line along the 15 tiles, about 750 um (as hf_core)
CWVIN vin 0 100f

* calibration switches with CHG high from the operating point on, and the VCAL and RCHG pads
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
* VCAL bus along the 15 tiles
CWVCAL vcal 0 100f
@NETWORK@

* the level's tile: the slice on VCAL and the others converting on VIN
XTILE vdd 0 vin vcal @TAPL@ @TAPM@ @TAPH@ line6 @EN@ @SEL@ q0 q1 q2 q3 hf_tile

* Q loads: one hd gate and 150 um of wire each
CQ0 q0 0 17f
CQ1 q1 0 17f
CQ2 q2 0 17f
CQ3 q3 0 17f

* the first two decisions of each run are not used, so the latches need no initial state
@IC@

* Gear and reltol 3e-4: under the trapezoidal rule one decision of level 15's H staircase (mismatch
* sample 1, tt) moved a step. No bypass: its flip runs ride the slowly rising VCAL, where bypass
* moved calerr's flips; model_agreement read 0.630, 1.107 and 0.793 mV with it and without it
* (CI runs of f2aca66 and 6ce2682)
.options klu method=gear reltol=3e-4

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save clk vin vin_source vcal q0 q1 q2 q3
tran 1n @TSTOP@
wrdata @WRDATA@ clk vin vin_source vcal q0 q1 q2 q3
.endc
.end
