* hf_ladder_top: VREFP end of the ladder
.subckt hf_ladder_top TAP31 VREFP VSS

* half-LSB resistor less the reference pin's 10 Ohm source, and plus 5.9 Ohm that lower every tap by
* 2.8 mV: 22.2 Ohm, w = 47.4 (the segments' 26.3 Ohm at w = 40, all at l = 1.94).
* - With about 475 uA in the string a 10 Ohm source at each pin moves the end taps 4.6 mV inward
*   at full width, and the taps lose 2.3 % of their span; each Ohm of source other than 10
*   moves them 0.46 mV.
* - The slices read 2.8 mV above their taps on the mean (select, schematic tile, tt, the three
*   samples, 180 slices: 2.8 +- 0.6 mV; its cause is not run down, VIN carrying the neighbouring
*   gates' opening edges where each tap has its own MIM is one candidate). With the 118 uA string
*   the tile's own four slices sagged its taps by about that much in select's decks (arithmetic),
*   and sample 3 read 0.468 LSB; with the stiffer string at full-width ends, 0.546 LSB, the same
*   with the slice of the previous cut (level 12's deck).
XR1 TAP31 VREFP VSS sky130_fd_pr__res_high_po w=47.4 l=1.94

* reference wire from the pin, 300 um of met3
CW1 VREFP VSS 30f
.ends hf_ladder_top
