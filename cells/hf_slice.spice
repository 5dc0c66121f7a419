* one comparator slice: sampling mux, clock gate, StrongARM, SR latch
.subckt hf_slice VDD VSS VIN VCAL TAP CLK EN SEL Q

XG VDD VSS CLK EN CLKS hf_clkgate

* signal side and an equal tap side, so kick and injection match
XMS VDD VSS VIN VCAL SEL CLKS HP hf_tgmux
XMT VDD VSS TAP CLKS HN hf_tgtap

* tail clock four gates behind CLKS: the mux opens before the pair integrates. The second stage's
* l = 0.3 holds the tail 0.19 ns (tt) to 0.26 ns (ss_1v7_m40) behind the last gate to open
* (path_lone's slice A, extracted); at l = 0.5 the decision took 4.27 ns at ss_1v7_m40, at 0.3 4.10
XMP1 C1 CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 C1 CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* taper about 2.4 a stage into CLKD: tail 4 um, four reset gates, 15 fF of wire
* (signoff pex of hf_tile, extracted)
XMP2 C2 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN2 C2 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.3 ad=0.183 as=0.183 pd=1.84 ps=1.84
XMP3 C3 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 C3 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 CLKD C3 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN4 CLKD C3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

XSA VDD VSS CLKD HP HN OUTP OUTN hf_strongarm
XSR VDD VSS OUTN OUTP Q hf_srlatch
.ends hf_slice
