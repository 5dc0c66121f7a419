* ladder: current, Thevenin, tap error, dump recovery and noise of the res_high_po ladder

* corner: tt_1v8_27 with mismatch (other corners replace these lines)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd=1.8 vrefn=0.7 vrefp=1.1 vstim=1.5
.options seed=1
.csparam vrefn_ideal={vrefn}

.include cells/hf_ladder_seg.spice
.include cells/hf_ladder_bot.spice
.include cells/hf_ladder_top.spice

* whole string: VREFN end, 15 tile segments, VREFP end
.subckt ladder_string VREFN VREFP VSS
Xbot VREFN tap1 VSS hf_ladder_bot
X1 tap1 tap2 tap3 VSS hf_ladder_seg
X2 tap3 tap4 tap5 VSS hf_ladder_seg
X3 tap5 tap6 tap7 VSS hf_ladder_seg
X4 tap7 tap8 tap9 VSS hf_ladder_seg
X5 tap9 tap10 tap11 VSS hf_ladder_seg
X6 tap11 tap12 tap13 VSS hf_ladder_seg
X7 tap13 tap14 tap15 VSS hf_ladder_seg
X8 tap15 tap16 tap17 VSS hf_ladder_seg
X9 tap17 tap18 tap19 VSS hf_ladder_seg
X10 tap19 tap20 tap21 VSS hf_ladder_seg
X11 tap21 tap22 tap23 VSS hf_ladder_seg
X12 tap23 tap24 tap25 VSS hf_ladder_seg
X13 tap25 tap26 tap27 VSS hf_ladder_seg
X14 tap27 tap28 tap29 VSS hf_ladder_seg
X15 tap29 tap30 tap31 VSS hf_ladder_seg
Xtop tap31 VREFP VSS hf_ladder_top
.ends ladder_string

* bench references: 10 Ohm sources with 100 nF at the pins
.subckt reference_pair VREFN VREFP VSS
VN sourcen VSS {vrefn}
RN sourcen VREFN 10
CN VREFN VSS 100n
VP sourcep VSS {vrefp}
RP sourcep VREFP 10
CP VREFP VSS 100n
.ends reference_pair

* ladder under test
VREFP_SOURCE sourcep 0 {vrefp} ac 1
RREFP sourcep vrefp 10
CREFP vrefp 0 100n
VREFN_SOURCE sourcen 0 {vrefn}
RREFN sourcen vrefn 10
CREFN vrefn 0 100n
VSENSE vrefp vrefp_pin 0
Xmain vrefn vrefp_pin 0 ladder_string

* Thevenin probes, one a tap
Itap1 0 xmain.tap1 0
Itap2 0 xmain.tap2 0
Itap3 0 xmain.tap3 0
Itap4 0 xmain.tap4 0
Itap5 0 xmain.tap5 0
Itap6 0 xmain.tap6 0
Itap7 0 xmain.tap7 0
Itap8 0 xmain.tap8 0
Itap9 0 xmain.tap9 0
Itap10 0 xmain.tap10 0
Itap11 0 xmain.tap11 0
Itap12 0 xmain.tap12 0
Itap13 0 xmain.tap13 0
Itap14 0 xmain.tap14 0
Itap15 0 xmain.tap15 0
Itap16 0 xmain.tap16 0
Itap17 0 xmain.tap17 0
Itap18 0 xmain.tap18 0
Itap19 0 xmain.tap19 0
Itap20 0 xmain.tap20 0
Itap21 0 xmain.tap21 0
Itap22 0 xmain.tap22 0
Itap23 0 xmain.tap23 0
Itap24 0 xmain.tap24 0
Itap25 0 xmain.tap25 0
Itap26 0 xmain.tap26 0
Itap27 0 xmain.tap27 0
Itap28 0 xmain.tap28 0
Itap29 0 xmain.tap29 0
Itap30 0 xmain.tap30 0
Itap31 0 xmain.tap31 0

* slice dump on the mid tap: 30 uA for 100 ps is 3 fC
IDUMP 0 xmain.tap16 pulse(0 30u 20n 10p 10p 90p 1)

* mismatch ensemble, each ladder with its own references
XREF1 en1 ep1 0 reference_pair
XENS1 en1 ep1 0 ladder_string
XREF2 en2 ep2 0 reference_pair
XENS2 en2 ep2 0 ladder_string
XREF3 en3 ep3 0 reference_pair
XENS3 en3 ep3 0 ladder_string
XREF4 en4 ep4 0 reference_pair
XENS4 en4 ep4 0 ladder_string
XREF5 en5 ep5 0 reference_pair
XENS5 en5 ep5 0 ladder_string
XREF6 en6 ep6 0 reference_pair
XENS6 en6 ep6 0 ladder_string
XREF7 en7 ep7 0 reference_pair
XENS7 en7 ep7 0 ladder_string
XREF8 en8 ep8 0 reference_pair
XENS8 en8 ep8 0 ladder_string
XREF9 en9 ep9 0 reference_pair
XENS9 en9 ep9 0 ladder_string
XREF10 en10 ep10 0 reference_pair
XENS10 en10 ep10 0 ladder_string
XREF11 en11 ep11 0 reference_pair
XENS11 en11 ep11 0 ladder_string
XREF12 en12 ep12 0 reference_pair
XENS12 en12 ep12 0 ladder_string
XREF13 en13 ep13 0 reference_pair
XENS13 en13 ep13 0 ladder_string
XREF14 en14 ep14 0 reference_pair
XENS14 en14 ep14 0 ladder_string
XREF15 en15 ep15 0 reference_pair
XENS15 en15 ep15 0 ladder_string
XREF16 en16 ep16 0 reference_pair
XENS16 en16 ep16 0 ladder_string
XREF17 en17 ep17 0 reference_pair
XENS17 en17 ep17 0 ladder_string
XREF18 en18 ep18 0 reference_pair
XENS18 en18 ep18 0 ladder_string
XREF19 en19 ep19 0 reference_pair
XENS19 en19 ep19 0 ladder_string
XREF20 en20 ep20 0 reference_pair
XENS20 en20 ep20 0 ladder_string

* KLU breaks .noise
.options sparse

.control
set num_threads=1

* operating point
op
let current_ua = i(vsense)*1e6
echo "ladder.current_ua = $&current_ua"
let power_uw = current_ua*(v(vrefp_pin) - v(vrefn))
echo "ladder.power_uw = $&power_uw"

* tap error, against the ideal taps and against the pins' own division
let tap_error = 0
let division_error = 0
let p = 1
while p < 32
  let vtap = v(xmain.tap$&p)
  let ideal = vrefn_ideal + p*0.0125
  let division = v(vrefn) + p*(v(vrefp_pin) - v(vrefn))/32
  let e = abs(vtap - ideal)
  let d = abs(vtap - division)
  if e > tap_error
    let tap_error = e
  end
  if d > division_error
    let division_error = d
  end
  let p = p + 1
end
let tap_error_mv = tap_error*1e3
let division_error_mv = division_error*1e3
echo "ladder.tap_error_mv = $&tap_error_mv"
echo "ladder.tap_division_error_mv = $&division_error_mv"

* tap sigma over the ensemble, against each ladder's own division
let members = 20
let sigma_worst = 0
let sigma_mid = 0
let p = 1
while p < 32
  let sum1 = 0
  let sum2 = 0
  let n = 1
  while n <= members
    set member = "$&n"
    let low = v(en$&n)
    let high = v(ep$&n)
    let d = v(xens{$member}.tap$&p) - low - p*(high - low)/32
    let sum1 = sum1 + d
    let sum2 = sum2 + d*d
    let n = n + 1
  end
  let sigma = sqrt((sum2 - sum1*sum1/members)/(members - 1))
  if sigma > sigma_worst
    let sigma_worst = sigma
  end
  if p = 16
    let sigma_mid = sigma
  end
  let p = p + 1
end
let sigma_worst_mv = sigma_worst*1e3
let sigma_mid_mv = sigma_mid*1e3
* Without mismatch models the ensemble is identical: leave the figure out so that the row fails.
if sigma_worst > 1e-7
  echo "ladder.tap_sigma_mv = $&sigma_worst_mv"
  echo "ladder.tap_sigma_mid_mv = $&sigma_mid_mv"
else
  echo "ladder: no mismatch in the models, tap sigma not measured"
end

* Thevenin resistance at every tap, 1 uA injected
setplot const
let temperature_k = @r.xmain.xbot.xr1.rbody[temp] + 273.15
let thevenin_worst = 0
let thevenin_tap = 0
let thevenin_mid = 0
let p = 1
while p < 32
  dc itap$&p 0 1u 1u
  let r = (v(xmain.tap$&p)[1] - v(xmain.tap$&p)[0])/1u
  if r > thevenin_worst
    let const.thevenin_worst = r
    let const.thevenin_tap = p
  end
  if p = 16
    let const.thevenin_mid = r
  end
  let const.p = p + 1
end
echo "ladder.thevenin_ohm = $&thevenin_worst"
echo "ladder.thevenin_worst_tap = $&thevenin_tap"

* dump recovery on the mid tap, sample 10 ns after the dump
tran 2p 32n 0 5p
meas tran base find v(xmain.tap16) at=19.9n
meas tran sample find v(xmain.tap16) at=30n
meas tran peak max v(xmain.tap16) from=20n to=30n
let recovery_mv = abs(sample - base)*1e3
let step_mv = (peak - base)*1e3
echo "ladder.dump_step_mv = $&step_mv"
echo "ladder.dump_recovery_mv = $&recovery_mv"

* poly resistor noise at the mid tap
* Its low-frequency density must be sqrt(4kT R) of the mid-tap Thevenin, so the resistors are not silent.
noise v(xmain.tap16) vrefp_source dec 10 100 10g
let total_uv = onoise_total*1e6
echo "ladder.noise_rms_uv = $&total_uv"
noise v(xmain.tap16) vrefp_source lin 3 100 200
let density = onoise_total/sqrt(100)*1e9
echo "ladder.noise_density_nv = $&density"
let resistance = (density*1e-9)^2/(4*boltz*const.temperature_k)
echo "ladder.noise_resistance_ohm = $&resistance"
let ratio = resistance/const.thevenin_mid
echo "ladder.noise_to_thevenin = $&ratio"
.endc
.end
