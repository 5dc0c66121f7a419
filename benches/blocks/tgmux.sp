* tgmux: bootstrapped sampling gates clocked at 100 MHz: on-resistance of the VIN, VCAL and
* TAP paths over 0.7 to 1.1 V, 8 Ron C, device stress, charge drawn per cycle, off leakage

* The corner comes from the sign-off (signoff/hf_crossed.toml) or from tools/crossed_corners.tcl.
.csparam vdd_value={vdd}

.include cells/hf_bootsw.spice
.include cells/hf_tgmux.spice
.include cells/hf_tgtap.spice
.include cells/hf_strongarm.spice

* supplies: one for the probed gates, one for the charge-per-cycle pair
VDD vdd 0 {vdd}
VDDQ vddq 0 {vdd}

* slice clock: 100 MHz, 100 ps edges; high (gates open) at the operating point, tracking
* while low, sampling at each rise (5.1 + 10k ns)
VCLKS clks 0 pulse({vdd} 0 0.1n 100p 100p 4.9n 10n)
VSEL0 sel0 0 0
VSEL1 sel1 0 {vdd}

* inputs: one level each cycle, 0.7 to 1.1 V in 20 mV steps, moved while the gates are open
* (hold); level i is tracked from 20.2 + 10i ns and read just before the rise at 25.1 + 10i ns
VSTEP step 0 pwl(
+ 0 0.9
+ 15.6n 0.900 15.7n 0.700
+ 25.6n 0.700 25.7n 0.720
+ 35.6n 0.720 35.7n 0.740
+ 45.6n 0.740 45.7n 0.760
+ 55.6n 0.760 55.7n 0.780
+ 65.6n 0.780 65.7n 0.800
+ 75.6n 0.800 75.7n 0.820
+ 85.6n 0.820 85.7n 0.840
+ 95.6n 0.840 95.7n 0.860
+ 105.6n 0.860 105.7n 0.880
+ 115.6n 0.880 115.7n 0.900
+ 125.6n 0.900 125.7n 0.920
+ 135.6n 0.920 135.7n 0.940
+ 145.6n 0.940 145.7n 0.960
+ 155.6n 0.960 155.7n 0.980
+ 165.6n 0.980 165.7n 1.000
+ 175.6n 1.000 175.7n 1.020
+ 185.6n 1.020 185.7n 1.040
+ 195.6n 1.040 195.7n 1.060
+ 205.6n 1.060 205.7n 1.080
+ 215.6n 1.080 215.7n 1.100
+ )
EIN vin 0 step 0 1
ECAL vcal 0 step 0 1
ETAP tap 0 step 0 1
VOTHER other 0 0.5

* probed gates: VIN path (SEL low), VCAL path (SEL high), tap gate; each hold node loaded by
* a StrongARM input in reset and fed 1 uA from the first tracking phase (none at the operating
* point, where every gate is open and the node would float up), so V(OUT) - V(IN) = Ron x 1 uA
XVIN vdd 0 vin other sel0 clks out_in hf_tgmux
XCAL vdd 0 other vcal sel1 clks out_cal hf_tgmux
XTAP vdd 0 tap clks out_tap hf_tgtap
XLIN vdd 0 0 out_in ref li_p li_n hf_strongarm
XLCAL vdd 0 0 out_cal ref lc_p lc_n hf_strongarm
XLTAP vdd 0 0 out_tap ref lt_p lt_n hf_strongarm
VREF ref 0 0.9
IPIN 0 out_in pwl(0 0 0.3n 0 0.4n 1u)
IPCAL 0 out_cal pwl(0 0 0.3n 0 0.4n 1u)
IPTAP 0 out_tap pwl(0 0 0.3n 0 0.4n 1u)
IAC 0 out_in dc 0 ac 1

* charge-per-cycle pair: one slice's two clocked gates, unprobed, inputs at mid-scale
VQIN qin 0 0.9
VQCAL qcal 0 0.5
VQTAP qtap 0 0.9
XQ vddq 0 qin qcal sel0 clks q_out hf_tgmux
XQT vddq 0 qtap clks q_outt hf_tgtap
XLQ vddq 0 0 q_out q_outt lq_p lq_n hf_strongarm

* off paths: hold node held by a source in place of the selected gate, the unselected input
* swept over 0 to 1.5 V (operating point: CLKS high, the unselected gate's G at VSS either way)
VOHOLD ohold 0 0.7
VOFFCAL offcal 0 0
VOIN oin 0 0.9
XOFFC vddq 0 oin offcal sel0 clks ohold hf_tgmux
VOHOLD2 ohold2 0 0.7
VOFFIN offin 0 0
VOCAL ocal 0 0.9
XOFFI vddq 0 offin ocal sel1 clks ohold2 hf_tgmux

.control
set num_threads=1

* hold capacitance from the node's impedance at 10 MHz, at the operating point with CLKS
* high: every bootstrap in its off state, both gates open
ac lin 1 10meg 10meg
let c_hold = 1/(2*pi*10e6*mag(v(out_in)))
let c_hold_ff = c_hold*1e15
set c_hold = "$&c_hold"
echo "hold_c_ff = $&c_hold_ff"
destroy all

* clocked transient: 21 levels, then the stress and charge windows
save v(vin) v(vcal) v(tap) v(out_in) v(out_cal) v(out_tap) v(vdd) v(clks) i(vdd) i(vddq) i(vqin)
+ i(vqtap) i(voffcal) i(voffin) v(other) v(sel0) v(sel1) v(xcal.offc) v(xcal.offi) v(xcal.onc)
+ v(xcal.oni) v(xcal.p1) v(xcal.p4) v(xcal.selb) v(xcal.xbc.b) v(xcal.xbc.g) v(xcal.xbc.k)
+ v(xcal.xbc.t) v(xcal.xbc.w) v(xcal.xbc.x) v(xcal.xbi.b) v(xcal.xbi.g) v(xcal.xbi.k)
+ v(xcal.xbi.t) v(xcal.xbi.w) v(xcal.xbi.x) v(xtap.off) v(xtap.on) v(xtap.p1) v(xtap.xb.b)
+ v(xtap.xb.g) v(xtap.xb.k) v(xtap.xb.t) v(xtap.xb.w) v(xtap.xb.x) v(xvin.offc) v(xvin.offi)
+ v(xvin.onc) v(xvin.oni) v(xvin.p1) v(xvin.p4) v(xvin.selb) v(xvin.xbc.b) v(xvin.xbc.g)
+ v(xvin.xbc.k) v(xvin.xbc.t) v(xvin.xbc.w) v(xvin.xbc.x) v(xvin.xbi.b) v(xvin.xbi.g)
+ v(xvin.xbi.k) v(xvin.xbi.t) v(xvin.xbi.w) v(xvin.xbi.x)
tran 10p 230n 0 10p

* Ron of each path at the end of each tracking phase: level i read at 25.0 + 10i ns
let r_in_max = 0
let r_cal_max = 0
let r_tap_max = 0
let vgs_min = 10
let i = 0
while i < 21
  let tr = 25.0e-9 + 10e-9*i
  meas tran r_in find v(out_in) at=$&tr
  meas tran v_in find v(vin) at=$&tr
  meas tran r_cal find v(out_cal) at=$&tr
  meas tran v_cal find v(vcal) at=$&tr
  meas tran r_tap find v(out_tap) at=$&tr
  meas tran v_tap find v(tap) at=$&tr
  meas tran g_in find v(xvin.xbi.g) at=$&tr
  let r_in_max = max(r_in_max, (r_in - v_in)/1u)
  let r_cal_max = max(r_cal_max, (r_cal - v_cal)/1u)
  let r_tap_max = max(r_tap_max, (r_tap - v_tap)/1u)
  let vgs_min = min(vgs_min, g_in - v_in)
  let i = i + 1
end
echo "ron_vin_ohm = $&r_in_max"
echo "ron_vcal_ohm = $&r_cal_max"
echo "ron_tap_ohm = $&r_tap_max"
* the boosted gate's own Vgs (G - VIN) while tracking, lowest level over the sweep
echo "boost_vgs_min_v = $&vgs_min"
let r_worst = max(max(r_in_max, r_cal_max), r_tap_max)
let settle = 8*r_worst*$c_hold*1e9
echo "ron_c8_ns = $&settle"

* stress and junctions of every device of the three probed instances (both select states
* of hf_tgmux, and hf_tgtap), 20 to 230 ns: st is the worst of |Vgs|, |Vgd|, |Vds|; fw the
* worst forward bias of a drain or source junction (nfet: body over it; pfet: it over its
* well), in volts (0 or below = none forward); one st and one fw line a device, in each
* cell's device order: a device added to a cell needs its pair here
let st = 0*v(vdd)
let fw = -10 + 0*v(vdd)
let st = max(st, max(max(abs(v(sel0)-v(vdd)), abs(v(sel0)-v(xvin.selb))), abs(v(xvin.selb)-v(vdd))))
let fw = max(fw, max(v(xvin.selb)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(sel0)-0), abs(v(sel0)-v(xvin.selb))), abs(v(xvin.selb)-0)))
let fw = max(fw, max(0-v(xvin.selb), 0-0))
let st = max(st, max(max(abs(v(sel0)-v(vdd)), abs(v(sel0)-v(xvin.p1))), abs(v(xvin.p1)-v(vdd))))
let fw = max(fw, max(v(xvin.p1)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-v(xvin.p1)), abs(v(clks)-v(xvin.oni))), abs(v(xvin.oni)-v(xvin.p1))))
let fw = max(fw, max(v(xvin.oni)-v(vdd), v(xvin.p1)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-0), abs(v(clks)-v(xvin.oni))), abs(v(xvin.oni)-0)))
let fw = max(fw, max(0-v(xvin.oni), 0-0))
let st = max(st, max(max(abs(v(sel0)-0), abs(v(sel0)-v(xvin.oni))), abs(v(xvin.oni)-0)))
let fw = max(fw, max(0-v(xvin.oni), 0-0))
let st = max(st, max(max(abs(v(xvin.oni)-v(vdd)), abs(v(xvin.oni)-v(xvin.offi))), abs(v(xvin.offi)-v(vdd))))
let fw = max(fw, max(v(xvin.offi)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xvin.oni)-0), abs(v(xvin.oni)-v(xvin.offi))), abs(v(xvin.offi)-0)))
let fw = max(fw, max(0-v(xvin.offi), 0-0))
let st = max(st, max(max(abs(v(xvin.selb)-v(vdd)), abs(v(xvin.selb)-v(xvin.p4))), abs(v(xvin.p4)-v(vdd))))
let fw = max(fw, max(v(xvin.p4)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-v(xvin.p4)), abs(v(clks)-v(xvin.onc))), abs(v(xvin.onc)-v(xvin.p4))))
let fw = max(fw, max(v(xvin.onc)-v(vdd), v(xvin.p4)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-0), abs(v(clks)-v(xvin.onc))), abs(v(xvin.onc)-0)))
let fw = max(fw, max(0-v(xvin.onc), 0-0))
let st = max(st, max(max(abs(v(xvin.selb)-0), abs(v(xvin.selb)-v(xvin.onc))), abs(v(xvin.onc)-0)))
let fw = max(fw, max(0-v(xvin.onc), 0-0))
let st = max(st, max(max(abs(v(xvin.onc)-v(vdd)), abs(v(xvin.onc)-v(xvin.offc))), abs(v(xvin.offc)-v(vdd))))
let fw = max(fw, max(v(xvin.offc)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xvin.onc)-0), abs(v(xvin.onc)-v(xvin.offc))), abs(v(xvin.offc)-0)))
let fw = max(fw, max(0-v(xvin.offc), 0-0))
let st = max(st, max(max(abs(v(xvin.xbi.g)-v(vin)), abs(v(xvin.xbi.g)-v(out_in))), abs(v(out_in)-v(vin))))
let fw = max(fw, max(0-v(out_in), 0-v(vin)))
let st = max(st, max(max(abs(v(xvin.offi)-0), abs(v(xvin.offi)-v(xvin.xbi.b))), abs(v(xvin.xbi.b)-0)))
let fw = max(fw, max(0-v(xvin.xbi.b), 0-0))
let st = max(st, max(max(abs(v(xvin.xbi.g)-v(vdd)), abs(v(xvin.xbi.g)-v(xvin.xbi.t))), abs(v(xvin.xbi.t)-v(vdd))))
let fw = max(fw, max(v(xvin.xbi.t)-v(xvin.xbi.w), v(vdd)-v(xvin.xbi.w)))
let st = max(st, max(max(abs(v(xvin.xbi.t)-v(vdd)), abs(v(xvin.xbi.t)-v(xvin.xbi.w))), abs(v(xvin.xbi.w)-v(vdd))))
let fw = max(fw, max(v(xvin.xbi.w)-v(xvin.xbi.w), v(vdd)-v(xvin.xbi.w)))
let st = max(st, max(max(abs(v(vdd)-v(xvin.xbi.t)), abs(v(vdd)-v(xvin.xbi.w))), abs(v(xvin.xbi.w)-v(xvin.xbi.t))))
let fw = max(fw, max(v(xvin.xbi.w)-v(xvin.xbi.w), v(xvin.xbi.t)-v(xvin.xbi.w)))
let st = max(st, max(max(abs(v(vdd)-v(xvin.xbi.k)), abs(v(vdd)-v(xvin.xbi.g))), abs(v(xvin.xbi.g)-v(xvin.xbi.k))))
let fw = max(fw, max(0-v(xvin.xbi.g), 0-v(xvin.xbi.k)))
let st = max(st, max(max(abs(v(xvin.offi)-0), abs(v(xvin.offi)-v(xvin.xbi.k))), abs(v(xvin.xbi.k)-0)))
let fw = max(fw, max(0-v(xvin.xbi.k), 0-0))
let st = max(st, max(max(abs(v(xvin.xbi.x)-v(xvin.xbi.t)), abs(v(xvin.xbi.x)-v(xvin.xbi.g))), abs(v(xvin.xbi.g)-v(xvin.xbi.t))))
let fw = max(fw, max(v(xvin.xbi.g)-v(xvin.xbi.t), v(xvin.xbi.t)-v(xvin.xbi.t)))
let st = max(st, max(max(abs(v(xvin.oni)-v(vdd)), abs(v(xvin.oni)-v(xvin.xbi.x))), abs(v(xvin.xbi.x)-v(vdd))))
let fw = max(fw, max(v(xvin.xbi.x)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xvin.oni)-v(xvin.xbi.b)), abs(v(xvin.oni)-v(xvin.xbi.x))), abs(v(xvin.xbi.x)-v(xvin.xbi.b))))
let fw = max(fw, max(0-v(xvin.xbi.x), 0-v(xvin.xbi.b)))
let st = max(st, max(max(abs(v(xvin.xbi.g)-v(vin)), abs(v(xvin.xbi.g)-v(xvin.xbi.b))), abs(v(xvin.xbi.b)-v(vin))))
let fw = max(fw, max(0-v(xvin.xbi.b), 0-v(vin)))
let st = max(st, max(max(abs(v(xvin.xbc.g)-v(other)), abs(v(xvin.xbc.g)-v(out_in))), abs(v(out_in)-v(other))))
let fw = max(fw, max(0-v(out_in), 0-v(other)))
let st = max(st, max(max(abs(v(xvin.offc)-0), abs(v(xvin.offc)-v(xvin.xbc.b))), abs(v(xvin.xbc.b)-0)))
let fw = max(fw, max(0-v(xvin.xbc.b), 0-0))
let st = max(st, max(max(abs(v(xvin.xbc.g)-v(vdd)), abs(v(xvin.xbc.g)-v(xvin.xbc.t))), abs(v(xvin.xbc.t)-v(vdd))))
let fw = max(fw, max(v(xvin.xbc.t)-v(xvin.xbc.w), v(vdd)-v(xvin.xbc.w)))
let st = max(st, max(max(abs(v(xvin.xbc.t)-v(vdd)), abs(v(xvin.xbc.t)-v(xvin.xbc.w))), abs(v(xvin.xbc.w)-v(vdd))))
let fw = max(fw, max(v(xvin.xbc.w)-v(xvin.xbc.w), v(vdd)-v(xvin.xbc.w)))
let st = max(st, max(max(abs(v(vdd)-v(xvin.xbc.t)), abs(v(vdd)-v(xvin.xbc.w))), abs(v(xvin.xbc.w)-v(xvin.xbc.t))))
let fw = max(fw, max(v(xvin.xbc.w)-v(xvin.xbc.w), v(xvin.xbc.t)-v(xvin.xbc.w)))
let st = max(st, max(max(abs(v(vdd)-v(xvin.xbc.k)), abs(v(vdd)-v(xvin.xbc.g))), abs(v(xvin.xbc.g)-v(xvin.xbc.k))))
let fw = max(fw, max(0-v(xvin.xbc.g), 0-v(xvin.xbc.k)))
let st = max(st, max(max(abs(v(xvin.offc)-0), abs(v(xvin.offc)-v(xvin.xbc.k))), abs(v(xvin.xbc.k)-0)))
let fw = max(fw, max(0-v(xvin.xbc.k), 0-0))
let st = max(st, max(max(abs(v(xvin.xbc.x)-v(xvin.xbc.t)), abs(v(xvin.xbc.x)-v(xvin.xbc.g))), abs(v(xvin.xbc.g)-v(xvin.xbc.t))))
let fw = max(fw, max(v(xvin.xbc.g)-v(xvin.xbc.t), v(xvin.xbc.t)-v(xvin.xbc.t)))
let st = max(st, max(max(abs(v(xvin.onc)-v(vdd)), abs(v(xvin.onc)-v(xvin.xbc.x))), abs(v(xvin.xbc.x)-v(vdd))))
let fw = max(fw, max(v(xvin.xbc.x)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xvin.onc)-v(xvin.xbc.b)), abs(v(xvin.onc)-v(xvin.xbc.x))), abs(v(xvin.xbc.x)-v(xvin.xbc.b))))
let fw = max(fw, max(0-v(xvin.xbc.x), 0-v(xvin.xbc.b)))
let st = max(st, max(max(abs(v(xvin.xbc.g)-v(other)), abs(v(xvin.xbc.g)-v(xvin.xbc.b))), abs(v(xvin.xbc.b)-v(other))))
let fw = max(fw, max(0-v(xvin.xbc.b), 0-v(other)))
let st = max(st, max(max(abs(v(sel1)-v(vdd)), abs(v(sel1)-v(xcal.selb))), abs(v(xcal.selb)-v(vdd))))
let fw = max(fw, max(v(xcal.selb)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(sel1)-0), abs(v(sel1)-v(xcal.selb))), abs(v(xcal.selb)-0)))
let fw = max(fw, max(0-v(xcal.selb), 0-0))
let st = max(st, max(max(abs(v(sel1)-v(vdd)), abs(v(sel1)-v(xcal.p1))), abs(v(xcal.p1)-v(vdd))))
let fw = max(fw, max(v(xcal.p1)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-v(xcal.p1)), abs(v(clks)-v(xcal.oni))), abs(v(xcal.oni)-v(xcal.p1))))
let fw = max(fw, max(v(xcal.oni)-v(vdd), v(xcal.p1)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-0), abs(v(clks)-v(xcal.oni))), abs(v(xcal.oni)-0)))
let fw = max(fw, max(0-v(xcal.oni), 0-0))
let st = max(st, max(max(abs(v(sel1)-0), abs(v(sel1)-v(xcal.oni))), abs(v(xcal.oni)-0)))
let fw = max(fw, max(0-v(xcal.oni), 0-0))
let st = max(st, max(max(abs(v(xcal.oni)-v(vdd)), abs(v(xcal.oni)-v(xcal.offi))), abs(v(xcal.offi)-v(vdd))))
let fw = max(fw, max(v(xcal.offi)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xcal.oni)-0), abs(v(xcal.oni)-v(xcal.offi))), abs(v(xcal.offi)-0)))
let fw = max(fw, max(0-v(xcal.offi), 0-0))
let st = max(st, max(max(abs(v(xcal.selb)-v(vdd)), abs(v(xcal.selb)-v(xcal.p4))), abs(v(xcal.p4)-v(vdd))))
let fw = max(fw, max(v(xcal.p4)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-v(xcal.p4)), abs(v(clks)-v(xcal.onc))), abs(v(xcal.onc)-v(xcal.p4))))
let fw = max(fw, max(v(xcal.onc)-v(vdd), v(xcal.p4)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-0), abs(v(clks)-v(xcal.onc))), abs(v(xcal.onc)-0)))
let fw = max(fw, max(0-v(xcal.onc), 0-0))
let st = max(st, max(max(abs(v(xcal.selb)-0), abs(v(xcal.selb)-v(xcal.onc))), abs(v(xcal.onc)-0)))
let fw = max(fw, max(0-v(xcal.onc), 0-0))
let st = max(st, max(max(abs(v(xcal.onc)-v(vdd)), abs(v(xcal.onc)-v(xcal.offc))), abs(v(xcal.offc)-v(vdd))))
let fw = max(fw, max(v(xcal.offc)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xcal.onc)-0), abs(v(xcal.onc)-v(xcal.offc))), abs(v(xcal.offc)-0)))
let fw = max(fw, max(0-v(xcal.offc), 0-0))
let st = max(st, max(max(abs(v(xcal.xbi.g)-v(other)), abs(v(xcal.xbi.g)-v(out_cal))), abs(v(out_cal)-v(other))))
let fw = max(fw, max(0-v(out_cal), 0-v(other)))
let st = max(st, max(max(abs(v(xcal.offi)-0), abs(v(xcal.offi)-v(xcal.xbi.b))), abs(v(xcal.xbi.b)-0)))
let fw = max(fw, max(0-v(xcal.xbi.b), 0-0))
let st = max(st, max(max(abs(v(xcal.xbi.g)-v(vdd)), abs(v(xcal.xbi.g)-v(xcal.xbi.t))), abs(v(xcal.xbi.t)-v(vdd))))
let fw = max(fw, max(v(xcal.xbi.t)-v(xcal.xbi.w), v(vdd)-v(xcal.xbi.w)))
let st = max(st, max(max(abs(v(xcal.xbi.t)-v(vdd)), abs(v(xcal.xbi.t)-v(xcal.xbi.w))), abs(v(xcal.xbi.w)-v(vdd))))
let fw = max(fw, max(v(xcal.xbi.w)-v(xcal.xbi.w), v(vdd)-v(xcal.xbi.w)))
let st = max(st, max(max(abs(v(vdd)-v(xcal.xbi.t)), abs(v(vdd)-v(xcal.xbi.w))), abs(v(xcal.xbi.w)-v(xcal.xbi.t))))
let fw = max(fw, max(v(xcal.xbi.w)-v(xcal.xbi.w), v(xcal.xbi.t)-v(xcal.xbi.w)))
let st = max(st, max(max(abs(v(vdd)-v(xcal.xbi.k)), abs(v(vdd)-v(xcal.xbi.g))), abs(v(xcal.xbi.g)-v(xcal.xbi.k))))
let fw = max(fw, max(0-v(xcal.xbi.g), 0-v(xcal.xbi.k)))
let st = max(st, max(max(abs(v(xcal.offi)-0), abs(v(xcal.offi)-v(xcal.xbi.k))), abs(v(xcal.xbi.k)-0)))
let fw = max(fw, max(0-v(xcal.xbi.k), 0-0))
let st = max(st, max(max(abs(v(xcal.xbi.x)-v(xcal.xbi.t)), abs(v(xcal.xbi.x)-v(xcal.xbi.g))), abs(v(xcal.xbi.g)-v(xcal.xbi.t))))
let fw = max(fw, max(v(xcal.xbi.g)-v(xcal.xbi.t), v(xcal.xbi.t)-v(xcal.xbi.t)))
let st = max(st, max(max(abs(v(xcal.oni)-v(vdd)), abs(v(xcal.oni)-v(xcal.xbi.x))), abs(v(xcal.xbi.x)-v(vdd))))
let fw = max(fw, max(v(xcal.xbi.x)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xcal.oni)-v(xcal.xbi.b)), abs(v(xcal.oni)-v(xcal.xbi.x))), abs(v(xcal.xbi.x)-v(xcal.xbi.b))))
let fw = max(fw, max(0-v(xcal.xbi.x), 0-v(xcal.xbi.b)))
let st = max(st, max(max(abs(v(xcal.xbi.g)-v(other)), abs(v(xcal.xbi.g)-v(xcal.xbi.b))), abs(v(xcal.xbi.b)-v(other))))
let fw = max(fw, max(0-v(xcal.xbi.b), 0-v(other)))
let st = max(st, max(max(abs(v(xcal.xbc.g)-v(vcal)), abs(v(xcal.xbc.g)-v(out_cal))), abs(v(out_cal)-v(vcal))))
let fw = max(fw, max(0-v(out_cal), 0-v(vcal)))
let st = max(st, max(max(abs(v(xcal.offc)-0), abs(v(xcal.offc)-v(xcal.xbc.b))), abs(v(xcal.xbc.b)-0)))
let fw = max(fw, max(0-v(xcal.xbc.b), 0-0))
let st = max(st, max(max(abs(v(xcal.xbc.g)-v(vdd)), abs(v(xcal.xbc.g)-v(xcal.xbc.t))), abs(v(xcal.xbc.t)-v(vdd))))
let fw = max(fw, max(v(xcal.xbc.t)-v(xcal.xbc.w), v(vdd)-v(xcal.xbc.w)))
let st = max(st, max(max(abs(v(xcal.xbc.t)-v(vdd)), abs(v(xcal.xbc.t)-v(xcal.xbc.w))), abs(v(xcal.xbc.w)-v(vdd))))
let fw = max(fw, max(v(xcal.xbc.w)-v(xcal.xbc.w), v(vdd)-v(xcal.xbc.w)))
let st = max(st, max(max(abs(v(vdd)-v(xcal.xbc.t)), abs(v(vdd)-v(xcal.xbc.w))), abs(v(xcal.xbc.w)-v(xcal.xbc.t))))
let fw = max(fw, max(v(xcal.xbc.w)-v(xcal.xbc.w), v(xcal.xbc.t)-v(xcal.xbc.w)))
let st = max(st, max(max(abs(v(vdd)-v(xcal.xbc.k)), abs(v(vdd)-v(xcal.xbc.g))), abs(v(xcal.xbc.g)-v(xcal.xbc.k))))
let fw = max(fw, max(0-v(xcal.xbc.g), 0-v(xcal.xbc.k)))
let st = max(st, max(max(abs(v(xcal.offc)-0), abs(v(xcal.offc)-v(xcal.xbc.k))), abs(v(xcal.xbc.k)-0)))
let fw = max(fw, max(0-v(xcal.xbc.k), 0-0))
let st = max(st, max(max(abs(v(xcal.xbc.x)-v(xcal.xbc.t)), abs(v(xcal.xbc.x)-v(xcal.xbc.g))), abs(v(xcal.xbc.g)-v(xcal.xbc.t))))
let fw = max(fw, max(v(xcal.xbc.g)-v(xcal.xbc.t), v(xcal.xbc.t)-v(xcal.xbc.t)))
let st = max(st, max(max(abs(v(xcal.onc)-v(vdd)), abs(v(xcal.onc)-v(xcal.xbc.x))), abs(v(xcal.xbc.x)-v(vdd))))
let fw = max(fw, max(v(xcal.xbc.x)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xcal.onc)-v(xcal.xbc.b)), abs(v(xcal.onc)-v(xcal.xbc.x))), abs(v(xcal.xbc.x)-v(xcal.xbc.b))))
let fw = max(fw, max(0-v(xcal.xbc.x), 0-v(xcal.xbc.b)))
let st = max(st, max(max(abs(v(xcal.xbc.g)-v(vcal)), abs(v(xcal.xbc.g)-v(xcal.xbc.b))), abs(v(xcal.xbc.b)-v(vcal))))
let fw = max(fw, max(0-v(xcal.xbc.b), 0-v(vcal)))
let st = max(st, max(max(abs(0-v(vdd)), abs(0-v(xtap.p1))), abs(v(xtap.p1)-v(vdd))))
let fw = max(fw, max(v(xtap.p1)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-v(xtap.p1)), abs(v(clks)-v(xtap.on))), abs(v(xtap.on)-v(xtap.p1))))
let fw = max(fw, max(v(xtap.on)-v(vdd), v(xtap.p1)-v(vdd)))
let st = max(st, max(max(abs(v(clks)-0), abs(v(clks)-v(xtap.on))), abs(v(xtap.on)-0)))
let fw = max(fw, max(0-v(xtap.on), 0-0))
let st = max(st, max(max(abs(0-0), abs(0-v(xtap.on))), abs(v(xtap.on)-0)))
let fw = max(fw, max(0-v(xtap.on), 0-0))
let st = max(st, max(max(abs(v(xtap.on)-v(vdd)), abs(v(xtap.on)-v(xtap.off))), abs(v(xtap.off)-v(vdd))))
let fw = max(fw, max(v(xtap.off)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xtap.on)-0), abs(v(xtap.on)-v(xtap.off))), abs(v(xtap.off)-0)))
let fw = max(fw, max(0-v(xtap.off), 0-0))
let st = max(st, max(max(abs(v(xtap.xb.g)-v(tap)), abs(v(xtap.xb.g)-v(out_tap))), abs(v(out_tap)-v(tap))))
let fw = max(fw, max(0-v(out_tap), 0-v(tap)))
let st = max(st, max(max(abs(v(xtap.off)-0), abs(v(xtap.off)-v(xtap.xb.b))), abs(v(xtap.xb.b)-0)))
let fw = max(fw, max(0-v(xtap.xb.b), 0-0))
let st = max(st, max(max(abs(v(xtap.xb.g)-v(vdd)), abs(v(xtap.xb.g)-v(xtap.xb.t))), abs(v(xtap.xb.t)-v(vdd))))
let fw = max(fw, max(v(xtap.xb.t)-v(xtap.xb.w), v(vdd)-v(xtap.xb.w)))
let st = max(st, max(max(abs(v(xtap.xb.t)-v(vdd)), abs(v(xtap.xb.t)-v(xtap.xb.w))), abs(v(xtap.xb.w)-v(vdd))))
let fw = max(fw, max(v(xtap.xb.w)-v(xtap.xb.w), v(vdd)-v(xtap.xb.w)))
let st = max(st, max(max(abs(v(vdd)-v(xtap.xb.t)), abs(v(vdd)-v(xtap.xb.w))), abs(v(xtap.xb.w)-v(xtap.xb.t))))
let fw = max(fw, max(v(xtap.xb.w)-v(xtap.xb.w), v(xtap.xb.t)-v(xtap.xb.w)))
let st = max(st, max(max(abs(v(vdd)-v(xtap.xb.k)), abs(v(vdd)-v(xtap.xb.g))), abs(v(xtap.xb.g)-v(xtap.xb.k))))
let fw = max(fw, max(0-v(xtap.xb.g), 0-v(xtap.xb.k)))
let st = max(st, max(max(abs(v(xtap.off)-0), abs(v(xtap.off)-v(xtap.xb.k))), abs(v(xtap.xb.k)-0)))
let fw = max(fw, max(0-v(xtap.xb.k), 0-0))
let st = max(st, max(max(abs(v(xtap.xb.x)-v(xtap.xb.t)), abs(v(xtap.xb.x)-v(xtap.xb.g))), abs(v(xtap.xb.g)-v(xtap.xb.t))))
let fw = max(fw, max(v(xtap.xb.g)-v(xtap.xb.t), v(xtap.xb.t)-v(xtap.xb.t)))
let st = max(st, max(max(abs(v(xtap.on)-v(vdd)), abs(v(xtap.on)-v(xtap.xb.x))), abs(v(xtap.xb.x)-v(vdd))))
let fw = max(fw, max(v(xtap.xb.x)-v(vdd), v(vdd)-v(vdd)))
let st = max(st, max(max(abs(v(xtap.on)-v(xtap.xb.b)), abs(v(xtap.on)-v(xtap.xb.x))), abs(v(xtap.xb.x)-v(xtap.xb.b))))
let fw = max(fw, max(0-v(xtap.xb.x), 0-v(xtap.xb.b)))
let st = max(st, max(max(abs(v(xtap.xb.g)-v(tap)), abs(v(xtap.xb.g)-v(xtap.xb.b))), abs(v(xtap.xb.b)-v(tap))))
let fw = max(fw, max(0-v(xtap.xb.b), 0-v(tap)))
let st = max(st, max(max(abs(0-v(tap)), abs(0-v(out_tap))), abs(v(out_tap)-v(tap))))
let fw = max(fw, max(0-v(out_tap), 0-v(tap)))
meas tran stress_max max st from=20n to=230n
echo "stress_max_v = $&stress_max"
meas tran fwd_max max fw from=20n to=230n
echo "junction_forward_v = $&fwd_max"

* one slice's two clocked gates over one steady cycle (210.1 to 220.1 ns): charge from VDD
* and from each input
meas tran q_vdd integ i(vddq) from=210.1n to=220.1n
meas tran q_in integ i(vqin) from=210.1n to=220.1n
meas tran q_tap integ i(vqtap) from=210.1n to=220.1n
let q_vdd_fc = -q_vdd*1e15
let q_in_fc = -q_in*1e15
let q_tap_fc = -q_tap*1e15
let p16_mw = 16*q_vdd_fc*1e-15*vdd_value*100e6*1e3
echo "vdd_charge_per_cycle_fc = $&q_vdd_fc"
echo "power_16_slices_mw = $&p16_mw"
echo "vin_charge_per_cycle_fc = $&q_in_fc"
echo "tap_charge_per_cycle_fc = $&q_tap_fc"

* off paths: each unselected input over 0 to 1.5 V, hold node at both ends of full scale
destroy all
dc voffcal 0 1.5 0.05
let leak_a = vecmax(abs(i(voffcal)))
set leak_a = "$&leak_a"
dc voffin 0 1.5 0.05
let leak_b = vecmax(abs(i(voffin)))
set leak_b = "$&leak_b"
alter vohold dc = 1.1
alter vohold2 dc = 1.1
dc voffcal 0 1.5 0.05
let leak_c = vecmax(abs(i(voffcal)))
set leak_c = "$&leak_c"
dc voffin 0 1.5 0.05
let leak_d = vecmax(abs(i(voffin)))
let leak = max(max($leak_a, $leak_b), max($leak_c, leak_d))
let leak_na = leak*1e9
echo "off_leakage_na = $&leak_na"
let droop_uv = leak*5e-9/$c_hold*1e6
echo "off_droop_uv = $&droop_uv"
.endc
.end
