* caldist: calibration-node disturbance while all levels convert
.include cells/hf_strongarm.spice
.include cells/hf_srlatch.spice
.include cells/hf_clkgate.spice
.include cells/hf_bootsw.spice
.include cells/hf_tgmux.spice
.include cells/hf_tgtap.spice
.include cells/hf_slice.spice
.include cells/hf_tile.spice
.include cells/hf_core.spice
.include benches/include/calnet.spice

* supply and references
VDD vdd 0 {vdd}
VREFP vrefp_src 0 {vrefp}
RREFP vrefp_src vrefp 10
CREFP vrefp 0 100n
VREFN vrefn_src 0 {vrefn}
RREFN vrefn_src vrefn 10
CREFN vrefn 0 100n
VSTIM vstim_src 0 {vstim}
RSTIM vstim_src vstim 10
CSTIM vstim 0 1u

* input held at an extreme through 200 ohm
VIN vin_src 0 0.7
RIN vin_src vin 200

* 100 MHz clock, 50 ps edges through 50 ohm
VCLK clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clk_src clk 50

* level 8's A under calibration on a charging VCAL; B converts in its place
VCONV en_conv_src 0 {vdd}
RCONV en_conv_src en_conv 1k
VCHG chg_src 0 pwl(0 0 2n 0 2.1n {vdd})
RCHG chg_src chg 1k
VDIS dis 0 0
XNET vcal rchg vcal_ext 0 hf_calnet
* the logic's inputs: one hd gate each
CQ0 q0 0 2.1f
CQ1 q1 0 2.1f
CQ2 q2 0 2.1f
CQ3 q3 0 2.1f
CQ4 q4 0 2.1f
CQ5 q5 0 2.1f
CQ6 q6 0 2.1f
CQ7 q7 0 2.1f
CQ8 q8 0 2.1f
CQ9 q9 0 2.1f
CQ10 q10 0 2.1f
CQ11 q11 0 2.1f
CQ12 q12 0 2.1f
CQ13 q13 0 2.1f
CQ14 q14 0 2.1f
CQ15 q15 0 2.1f
CQ16 q16 0 2.1f
CQ17 q17 0 2.1f
CQ18 q18 0 2.1f
CQ19 q19 0 2.1f
CQ20 q20 0 2.1f
CQ21 q21 0 2.1f
CQ22 q22 0 2.1f
CQ23 q23 0 2.1f
CQ24 q24 0 2.1f
CQ25 q25 0 2.1f
CQ26 q26 0 2.1f
CQ27 q27 0 2.1f
CQ28 q28 0 2.1f
CQ29 q29 0 2.1f
CQ30 q30 0 2.1f
CQ31 q31 0 2.1f
CQ32 q32 0 2.1f
CQ33 q33 0 2.1f
CQ34 q34 0 2.1f
CQ35 q35 0 2.1f
CQ36 q36 0 2.1f
CQ37 q37 0 2.1f
CQ38 q38 0 2.1f
CQ39 q39 0 2.1f
CQ40 q40 0 2.1f
CQ41 q41 0 2.1f
CQ42 q42 0 2.1f
CQ43 q43 0 2.1f
CQ44 q44 0 2.1f
CQ45 q45 0 2.1f
CQ46 q46 0 2.1f
CQ47 q47 0 2.1f
CQ48 q48 0 2.1f
CQ49 q49 0 2.1f
CQ50 q50 0 2.1f
CQ51 q51 0 2.1f
CQ52 q52 0 2.1f
CQ53 q53 0 2.1f
CQ54 q54 0 2.1f
CQ55 q55 0 2.1f
CQ56 q56 0 2.1f
CQ57 q57 0 2.1f
CQ58 q58 0 2.1f
CQ59 q59 0 2.1f

XCORE vdd 0 vin vrefp vrefn vstim rchg vcal clk 0 en_conv 0 0 0 en_conv 0 0 0 en_conv 0 0 0 en_conv
+ 0 0 0 en_conv 0 0 0 en_conv 0 0 0 en_conv 0 0 0 vdd en_conv 0 0 en_conv 0 0 0 en_conv 0 0 0
+ en_conv 0 0 0 en_conv 0 0 0 en_conv 0 0 0 en_conv 0 0 0 en_conv 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 chg
+ dis q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25
+ q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 hf_core

.csparam vdd_level={vdd}
.options klu
* five clock cycles: two settle the hold capacitors from the operating point, three are read
* (benches/caldist_post.py)
.tran 1n 50n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* level 8's A hold node, by its name in the extracted tile (xa.hp in the schematic)
save clk vin vcal xcore.xt8.xa_hp
* The core is parsed once: the four runs alter the two sources (alterparam and reset would
* expand the kit's device models of the whole core again, about a minute a run).
run
wrdata caldist_conv_low.txt clk vin vcal xcore.xt8.xa_hp
destroy all
alter vconv dc = 0
run
wrdata caldist_gated_low.txt clk vin vcal xcore.xt8.xa_hp
destroy all
alter vin dc = 1.1
run
wrdata caldist_gated_high.txt clk vin vcal xcore.xt8.xa_hp
destroy all
alter vconv dc = $&vdd_level
run
wrdata caldist_conv_high.txt clk vin vcal xcore.xt8.xa_hp
destroy all
.endc
.end
