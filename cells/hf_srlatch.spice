* NAND SR latch with output inverter
.subckt hf_srlatch VDD VSS SN RN Q

* set side: QI = NAND(SN, QB)
* SN and RN drive the bottom of each stack, so both StrongARM outputs see a fully
* inverted gate to ground whatever the held state; with them on top the loads differed
* by the state and the previous decision came back as a 3 mV offset (slice offset bench,
* no mismatch, tt, schematic).
* input devices 0.84: the latch flips while the outputs still sag together near 0.95 V
* (0.18 ns, decision bench, extracted tile, ss_1v7_m40)
XMP1 QI SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 QI QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 QI QB N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 N1 SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset side: QB = NAND(RN, QI); the feedback nfets at 0.84 flip the latch sooner
* while the losing output is still sagging
XMP3 QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP4 QB QI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 QB QI N2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN3 N2 RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output: Q = not QB, 20 fF of logic input and wire
XMPO Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hf_srlatch
