* hf_clkbuf: four-stage clock driver for the 60 slice clock gates
.subckt hf_clkbuf VDD VSS CLK CLKB

* input stage, small to keep the pin load near 5 fF
XN1 clk1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 clk1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper of about 3
XN2 clk2 clk1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XP2 clk2 clk1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3 clk3 clk2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 clk3 clk2 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 m=3 ad=2.61 as=2.61 pd=18.58 ps=18.58

* output stage
* Sized for 92 ps edges at the far slice at ss_1v7_m40 (clkbuf bench, schematic).
XN4 CLKB clk3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP4 CLKB clk3 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 m=8 ad=2.61 as=2.61 pd=18.58 ps=18.58

* pin wire, 100 um of met2
CW1 CLK VSS 10f
.ends hf_clkbuf
