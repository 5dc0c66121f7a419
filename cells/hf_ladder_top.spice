* hf_ladder_top: VREFP end of the ladder
.subckt hf_ladder_top TAP31 VREFP VSS

* half-LSB resistor, same as hf_ladder_seg
XR1 TAP31 VREFP VSS sky130_fd_pr__res_high_po w=10 l=1.94

* reference wire from the pin, 300 um of met3
CW1 VREFP VSS 30f
.ends hf_ladder_top
