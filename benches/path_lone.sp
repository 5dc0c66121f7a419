* path_lone: a lone drawn slice's conversion less calibration threshold, with no other gate on VIN
* Slice A of one tile samples VIN in one run and VCAL in the other, both sources held at the
* level's threshold. The difference of its held signal side is the part of the path offset that
* the slice's own two paths make (their drawn gates, and what each source looks like as its gate
* opens); calerr's path offset adds the converting gates' kick on VIN (benches/path_lone_post.py).
.include cells/hf_strongarm.spice
.include cells/hf_srlatch.spice
.include cells/hf_clkgate.spice
.include cells/hf_bootsw.spice
.include cells/hf_tgmux.spice
.include cells/hf_tgtap.spice
.include cells/hf_slice.spice
.include cells/hf_tile.spice
.include cells/hf_clkbuf.spice
.include cells/hf_calsw.spice
.include benches/include/calnet.spice

* level 1 or 15; path 0 samples VIN, 1 samples VCAL
.param lev=1 path=0
.param vlevel={lev == 1 ? 0.725 : 1.075}
.param lsb_half={(vrefp - vrefn)/32}

VDD vdd 0 {vdd}
VSTIM vstim_src 0 {vstim}
RSTIM vstim_src vstim 10
CSTIM vstim 0 1u

* the level's taps, held
VTL tl 0 {vlevel - lsb_half}
VTM tm 0 {vlevel}
VTH th 0 {vlevel + lsb_half}

* VIN at the level through 200 ohm, with the bus wire along the 15 tiles
VIN vin_src 0 {vlevel}
RIN vin_src vin 200
CWVIN vin 0 100f

* VCAL: switches off, the board side held at the level through 10 ohm
VCHG chg 0 0
VDIS dis 0 0
VCALSRC vcal_src 0 {vlevel}
RCALSRC vcal_src vcal_ext 10
XCS vdd 0 vstim rchg vcal chg dis hf_calsw
XNET vcal rchg vcal_ext 0 hf_calnet
CWVCAL vcal 0 100f

* clock pin through the clock buffer; CLKB also carries the other 14 tiles' clock wiring and
* gates (about 70 fF a tile, extracted) and 100 fF of wire along the tiles
VCLK clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clk_src clk 50
XCB vdd 0 clk clkb hf_clkbuf
CCLKLOAD clkb 0 1.08p

* slice A alone: L, B and H gated
VON on 0 {vdd}
VSEL sel 0 {vdd*path}
XT vdd 0 vin vcal tl tm th clkb 0 on 0 0 0 sel 0 0 q0 q1 q2 q3 hf_tile
CQ1 q1 0 17f

.options klu reltol=3e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach level 1 15
  foreach source 0 1
    alterparam lev = $level
    alterparam path = $source
    reset
    save clk xt.xa_hp xt.xa_hn
    tran 0.5n 100n
    wrdata path_lone_{$level}_{$source}.txt clk xt.xa_hp xt.xa_hn
    destroy all
  end
end
.endc
.end
