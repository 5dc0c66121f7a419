* ladder_taps: the whole string's taps against their design values, no load
* The end pieces (cells/hf_ladder_bot.spice, hf_ladder_top.spice) take in the reference pins' 10 Ohm
* sources and move 5.9 Ohm from the bottom piece to the top one, so every tap is designed to sit
* 2.8 mV below its ideal value VREFN + k (VREFP - VREFN) / 32. The figure is the worst tap's
* distance from that design value; the ladder current is printed beside it.

.include cells/hf_ladder_bot.spice
.include cells/hf_ladder_seg.spice
.include cells/hf_ladder_top.spice

* references: 10 Ohm sources with 100 nF at the pins, as in every bench
VREFN_SOURCE refn_source 0 {vrefn}
RREFN refn_source vrefn 10
CREFN vrefn 0 100n
VREFP_SOURCE refp_source 0 {vrefp}
RREFP refp_source vrefp 10
CREFP vrefp 0 100n

* whole ladder
XBOT vrefn tap1 0 hf_ladder_bot
XSEG1 tap1 tap2 tap3 0 hf_ladder_seg
XSEG2 tap3 tap4 tap5 0 hf_ladder_seg
XSEG3 tap5 tap6 tap7 0 hf_ladder_seg
XSEG4 tap7 tap8 tap9 0 hf_ladder_seg
XSEG5 tap9 tap10 tap11 0 hf_ladder_seg
XSEG6 tap11 tap12 tap13 0 hf_ladder_seg
XSEG7 tap13 tap14 tap15 0 hf_ladder_seg
XSEG8 tap15 tap16 tap17 0 hf_ladder_seg
XSEG9 tap17 tap18 tap19 0 hf_ladder_seg
XSEG10 tap19 tap20 tap21 0 hf_ladder_seg
XSEG11 tap21 tap22 tap23 0 hf_ladder_seg
XSEG12 tap23 tap24 tap25 0 hf_ladder_seg
XSEG13 tap25 tap26 tap27 0 hf_ladder_seg
XSEG14 tap27 tap28 tap29 0 hf_ladder_seg
XSEG15 tap29 tap30 tap31 0 hf_ladder_seg
XTOP tap31 vrefp 0 hf_ladder_top

.control
op
* the design's shift of every tap (5.9 Ohm at about 475 uA)
let shift = 2.8e-3
let span = v(refp_source) - v(refn_source)
let worst = 0
let k = 1
while k <= 31
  let design = v(refn_source) + k * span / 32 - shift
  let error = abs(v(tap$&k) - design)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tap_error_mv = worst * 1e3
let ladder_current_ua = -i(VREFP_SOURCE) * 1e6
print tap_error_mv
print ladder_current_ua
.endc
.end
