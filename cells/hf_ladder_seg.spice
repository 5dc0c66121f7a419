* hf_ladder_seg: one tile's half-LSB resistors and tap decoupling
.subckt hf_ladder_seg TAPL TAPM TAPH VSS

* half-LSB resistors, 26 Ohm each: the ladder carries about 475 uA, four times the 118 uA of
* w = 10 um. A converting drawn slice takes about 2.2 uA from its tap (22 fC a cycle), and with
* one slice a level clocked along the string the taps sagged up to 13 mV in mid-ladder (w = 10,
* chipsel, tt, sample 1: 0.58 LSB after selection even with the best pick); w = 40 brings the
* sag under 5 mV, about what the 10 Ohm reference pins' drop leaves at the ends, and l = 1.94
* keeps the head near a third of the resistance, as at w = 10 (tap sigma 0.31 mV there, ladder
* bench, schematic, tt_mm, 20 ladders).
XR1 TAPL TAPM VSS sky130_fd_pr__res_high_po w=40 l=1.94
XR2 TAPM TAPH VSS sky130_fd_pr__res_high_po w=40 l=1.94

* tap decoupling
* 34 x 34 um still gives 2.05 pF at cap low (kit model, ff_1v9_85)
XC1 TAPM VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XC2 TAPH VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34
.ends hf_ladder_seg
