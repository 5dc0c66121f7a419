* vcal_net: the calibration network charged from 0 V with the slices' draw on VCAL
* Run by benches/core_run.py --loaded under the bench's own corner: hurdleflash/loaded.py puts the
* draw, measured by benches/vcal_draw.sp, on VCAL as a table current source (BLOAD) after this
* title.
.include cells/hf_calsw.spice
.include benches/include/calnet.spice

VDD vdd 0 {vdd}
VSTIM vstim_src 0 {vstim}
RSTIM vstim_src vstim 10
CSTIM vstim 0 1u

* CHG rises at 10 ns through 1k, DIS stays low; the network starts discharged
VCHG chg_src 0 pwl(0 0 10n 0 10.1n {vdd})
RCHG chg_src chg 1k
VDIS dis_src 0 0
RDIS dis_src dis 1k
XCS vdd 0 vstim rchg vcal chg dis hf_calsw
XNET vcal rchg vcal_ext 0 hf_calnet
* the VCAL bus along the 15 tiles
CWVCAL vcal 0 100f
.ic v(vcal)=0 v(vcal_ext)=0 v(xcs.snubber)=0

.options klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save chg vcal
tran 2n 6.5u
wrdata vcal_net.txt chg vcal
.endc
.end
