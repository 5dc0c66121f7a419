* hf_ladder_bot: VREFN end of the ladder
.subckt hf_ladder_bot VREFN TAP1 VSS

* half-LSB resistor, same as hf_ladder_seg
XR1 VREFN TAP1 VSS sky130_fd_pr__res_high_po w=10 l=1.94

* tap decoupling
XC1 TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* reference wire from the pin, 300 um of met3
CW1 VREFN VSS 30f
.ends hf_ladder_bot
