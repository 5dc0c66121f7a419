* vcal_draw: charge that a slice takes from VCAL each cycle, clocked on it, converting beside it
* and gated, with VCAL held at each level of the exponential's range (hurdleflash/loaded.py)
* Run by benches/core_run.py --loaded under the bench's own corner and tile, ahead of the deck
* whose windows start part-way through the exponential.
.include cells/hf_strongarm.spice
.include cells/hf_srlatch.spice
.include cells/hf_clkgate.spice
.include cells/hf_bootsw.spice
.include cells/hf_tgmux.spice
.include cells/hf_tgtap.spice
.include cells/hf_slice.spice
.include cells/hf_tile.spice
.include cells/hf_clkbuf.spice

VDD vdd 0 {vdd}

* taps held at mid-scale, VIN there through 200 ohm
VTL tl 0 0.8875
VTM tm 0 0.9
VTH th 0 0.9125
VIN vin_src 0 0.9
RIN vin_src vin 200

* clock pin: 50 ps edges through 50 ohm, through the clock buffer
VCLK clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clk_src clk 50
XCB vdd 0 clk clkb hf_clkbuf

* Three tiles, each on its own VCAL source at the level: A on VCAL with L, B and H gated (the
* slice under calibration); all four converting on VIN; all four gated. Each source's current
* is that state's draw from VCAL.
.param vlevel=0.9
VCALU vcal_cuc 0 {vlevel}
VCALC vcal_conv 0 {vlevel}
VCALG vcal_gated 0 {vlevel}
VON on 0 {vdd}
XU vdd 0 vin vcal_cuc tl tm th clkb 0 on 0 0 0 on 0 0 qu0 qu1 qu2 qu3 hf_tile
XC vdd 0 vin vcal_conv tl tm th clkb on on on on 0 0 0 0 qc0 qc1 qc2 qc3 hf_tile
XG vdd 0 vin vcal_gated tl tm th clkb 0 0 0 0 0 0 0 0 qg0 qg1 qg2 qg3 hf_tile

* Q loaded by one hd gate and 150 um of wire each
CQU qu1 0 17f
CQC0 qc0 0 17f
CQC1 qc1 0 17f
CQC2 qc2 0 17f
CQC3 qc3 0 17f

* three cycles settle the bootstraps and holds from the operating point, three are read; the
* levels include 0.7, 0.9 and 1.1 V, and span the charge from 0 V to the asymptote
.options klu reltol=3e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* the levels of hurdleflash.loaded.LEVELS
foreach level 0 0.35 0.7 0.9 1.1 1.3 1.45
  alterparam vlevel = $level
  reset
  save clk vcalu#branch vcalc#branch vcalg#branch
  tran 0.1n 70n
  wrdata vcal_draw_{$level}.txt clk vcalu#branch vcalc#branch vcalg#branch
  destroy all
end
.endc
.end
