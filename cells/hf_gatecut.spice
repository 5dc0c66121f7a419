* hf_gatecut: the sampling front of one slice without its StrongARM and latch: what a converting
* slice hangs on VIN, VCAL, CLK and its tap (benches/calerr.sp). With the extracted tile,
* benches/core_run.py cuts the same devices, and the tile's wiring on them, out of the tile's
* extraction (hurdleflash/cut.py); this is the schematic form, with the same ports.
.subckt hf_gatecut VDD VSS VIN VCAL TAP CLK EN SEL

XG VDD VSS CLK EN CLKS hf_clkgate

* signal side and tap side, as in hf_slice
XMS VDD VSS VIN VCAL SEL CLKS HP hf_tgmux
XMT VDD VSS TM CLKS HN hf_tgtap

* the tail clock's first stage, the load that CLKS drives beside the gates (hf_slice)
XMP1 C1 CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 C1 CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* the slice's tap resistor (hf_tile)
XRM TAP TM VSS sky130_fd_pr__res_high_po w=2.85 l=0.55
.ends hf_gatecut
