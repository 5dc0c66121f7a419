* sampling mux: VIN or VCAL onto the hold capacitor through a bootstrapped gate each,
* the selected one tracking while CLKS is low and opening at its rise
.subckt hf_tgmux VDD VSS VIN VCAL SEL CLKS OUT

* select decode
XMPS SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VIN gate: ONI = NOR(CLKS, SEL), OFFI its complement.
* Each gate must open before the StrongARM's tail turns on. The drawn ON and OFF nets carry 7 to
* 15 fF of wire, and with 0.42 um drivers the gates opened 0.1 ns (VCAL) to 0.3 ns (VIN) after the
* tail at tt, so each held input kept a part of the pair's kick that depended on its own gate's
* edge (the VCAL path read 4.9 mV above the VIN path at level 1 and 12.6 mV at level 15; path_lone,
* extracted). CLKS's pull-down at 1.26 and OFF's pull-up at 2.0 open them 0.19 ns before the tail
* at tt and 0.26 ns at ss_1v7_m40 (path_lone's slice A, extracted).
XMP1 P1 SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 ONI CLKS P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 ONI CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN2 ONI SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 OFFI ONI VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 OFFI ONI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* VCAL gate: ONC = NOR(CLKS, SELB), OFFC its complement, sized as the VIN gate's
XMP4 P4 SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP5 ONC CLKS P4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN4 ONC CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN5 ONC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP6 OFFC ONC VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 OFFC ONC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bootstrapped gates, equal to the tap side's
XBI VDD VSS VIN OUT ONI OFFI hf_bootsw
XBC VDD VSS VCAL OUT ONC OFFC hf_bootsw

* hold capacitor, 7.4 x 7.4 um: >= 100 fF at cap low; the kick and kT/C land here
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
.ends hf_tgmux
