* tap-side sampling gate: hf_tgmux's VIN path with the select fixed
.subckt hf_tgtap VDD VSS TAP CLKS OUT

* ON = NOR(CLKS, VSS), so the gate edge matches hf_tgmux's own NOR; the drivers as hf_tgmux's
XMP1 P1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 ON CLKS P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 ON CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN2 ON VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 OFF ON VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 OFF ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bootstrapped gate, equal to the signal side's
XB VDD VSS TAP OUT ON OFF hf_bootsw

* off gate: the switch junction of hf_tgmux's unselected path on the hold node
XMO OUT VSS TAP VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
.ends hf_tgtap
