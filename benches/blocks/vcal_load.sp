* vcal_load: charge that a drawn slice takes from VCAL each cycle, clocked on it, converting
* beside it and gated, at VCAL levels over the exponential's range (extracted tiles)
* Run from the project root after make layout, with ngbehavior=hs in .spiceinit:
* ngspice -b -D out=FOLDER benches/blocks/vcal_load.sp, then python3 tools/vcal_load.py FOLDER.

* corner: tt_1v8_27 (other corners replace these lines)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vrefn=0.7 vrefp=1.1 vstim=1.5

.include build/signoff/hf_tile/netlists/hf_tile.spice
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

* Three tiles, each with its own VCAL source at the level: A on VCAL with L, B and H gated
* (the slice under calibration); all four converting on VIN; all four gated. Their currents
* are each state's draw from VCAL.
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

.options klu reltol=3e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
if $?out = 0
  set out = .
end
foreach level 0.5 0.7 0.9 1.1 1.3 1.45
  alterparam vlevel = $level
  reset
  save clk vcalu#branch vcalc#branch vcalg#branch
  tran 0.1n 70n
  wrdata $out/vcal_load_{$level}.txt clk vcalu#branch vcalc#branch vcalg#branch
  destroy all
end
.endc
.end
