* one level: slices L, A, B, H
.subckt hf_tile VDD VSS VIN VCAL TAPL TAPM TAPH CLK EN0 EN1 EN2 EN3 SEL0 SEL1 SEL2 SEL3 Q0 Q1 Q2 Q3
XL VDD VSS VIN VCAL TL CLK EN0 SEL0 Q0 hf_slice
XA VDD VSS VIN VCAL TM CLK EN1 SEL1 Q1 hf_slice
XB VDD VSS VIN VCAL TM CLK EN2 SEL2 Q2 hf_slice
XH VDD VSS VIN VCAL TH CLK EN3 SEL3 Q3 hf_slice
* tap resistors, 206 Ohm (115 Ohm of heads, 91 of body), one a tap input: the tap gates then
* see about the 200 Ohm source that VIN's gates see, so the channel charge of an opening gate
* splits alike on both sides of the strongarm (doc/failures.md, threshold_error attempt 3).
* They come after the slices: the kit draws each device's mismatch in instance order, so the
* slices keep the draws that they had without the resistors.
XRL TAPL TL VSS sky130_fd_pr__res_high_po w=2.85 l=0.55
XRM TAPM TM VSS sky130_fd_pr__res_high_po w=2.85 l=0.55
XRH TAPH TH VSS sky130_fd_pr__res_high_po w=2.85 l=0.55
.ends hf_tile
