* hf_calsw: calibration charge and discharge switches with the VCAL snubber
.subckt hf_calsw VDD VSS VSTIM RCHG VCAL CHG DIS

* charge driver, three stages so the switch gate falls when CHG rises
XCN1 chg1 CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCP1 chg1 CHG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 chg2 chg1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP2 chg2 chg1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCN3 gate_chg chg2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCP3 gate_chg chg2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* charge switch, VSTIM to the RCHG pad
* 200 um gives 18 to 24 Ohm over the corners, under 0.02 % of tau (calsw bench, schematic).
* The well sits on VSTIM, not VDD, to keep the supply out of its threshold.
* The gate high at VDD is above VSTIM, which holds the switch off.
XSW_CHG RCHG gate_chg VSTIM VSTIM sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* discharge driver
XDN1 dis1 DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP1 dis1 DIS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 gate_dis dis1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2 gate_dis dis1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge switch, VCAL to VSS
* 4 um gives about 210 Ohm, and saturation holds the first current under 2.2 mA
* (calsw bench, schematic, all three corners).
XSW_DIS VCAL gate_dis VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCAL snubber
* The MIM is held to 1.5 pF because its cap-corner swing of 12 % adds straight to tau.
* 45 Ohm damps the pad's 1 nH against the 1.3 pF of pad and bus.
XR_DAMP VCAL snubber VSS sky130_fd_pr__res_high_po w=16 l=0.92
XC_SNUB snubber VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* pad wires, 100 um of met3 each
CW1 VCAL VSS 10f
CW2 RCHG VSS 10f
.ends hf_calsw
