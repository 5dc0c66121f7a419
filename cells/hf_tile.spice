* one level: slices L, A, B, H
.subckt hf_tile VDD VSS VIN VCAL TAPL TAPM TAPH CLK EN0 EN1 EN2 EN3 SEL0 SEL1 SEL2 SEL3 Q0 Q1 Q2 Q3
XL VDD VSS VIN VCAL TAPL CLK EN0 SEL0 Q0 hf_slice
XA VDD VSS VIN VCAL TAPM CLK EN1 SEL1 Q1 hf_slice
XB VDD VSS VIN VCAL TAPM CLK EN2 SEL2 Q2 hf_slice
XH VDD VSS VIN VCAL TAPH CLK EN3 SEL3 Q3 hf_slice
.ends hf_tile
