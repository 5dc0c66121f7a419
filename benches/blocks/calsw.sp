* calsw: switch resistances, tau at the corner, dump settling, discharge and off state

* corner: tt_1v8_27 (other corners replace these lines)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vrefn=0.7 vrefp=1.1 vstim=1.5
.csparam vstim_value={vstim}

* gear: trapezoidal integration rings the 1 nH pads at the 1 ns steps of the exponential
.options method=gear

.include cells/hf_calsw.spice
.include benches/include/calnet.spice

* supplies and the stimulus reference
VDD vdd_source 0 {vdd}
RVDD vdd_source vdd 0.5
CVDD vdd 0 1n
VSTIM_SOURCE vstim_source 0 {vstim}
RSTIM vstim_source vstim_board 10
CSTIM vstim_board 0 1u
VSENSE_STIM vstim_board vstim 0
VSENSE_VSS vss 0 0

* logic drive: CHG and DIS from the falling clock edges, 100 ps edges through 500 Ohm
VCHG chg_source 0 pwl(0 0 1.0200u 0 1.0201u {vdd} 6.1500u {vdd} 6.1501u 0)
RCHG_DRIVE chg_source chg 500
VDIS dis_source 0 pwl(0 0 10n 0 10.1n {vdd} 1.0100u {vdd} 1.0101u 0)
RDIS_DRIVE dis_source dis 500

* device under test
XDUT vdd vss vstim rchg vcal chg dis hf_calsw
XNET vcal rchg vcal_ext 0 hf_calnet

* VCAL loads: 60 off mux inputs, the measured slice's hold capacitor, 600 um of bus
CMUX vcal 0 60f
XC_HOLD vcal 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
CBUS vcal 0 60f

* slice dump on VCAL with both switches off: 30 uA for 100 ps is 3 fC
IDUMP 0 vcal pulse(0 30u 6.4u 10p 10p 90p 1)

* off state: a second switch block with its pads swept from 0 to 1.5 V
XOFF vdd 0 vstim off_rchg off_vcal 0 0 hf_calsw
VOFF_VCAL off_vcal 0 0
VOFF_RCHG off_rchg 0 0

* VCAL starts charged to the level-15 time-out
.ic v(vcal_ext)=1.13 v(vcal)=1.13 v(xdut.snubber)=1.13 v(rchg)=1.13 v(xnet.rchg_ext)=1.13

.control
set num_threads=1

tran 0.1n 6.45u 0 1n
* discharge: peak current, Ron at 0.1 V, residual after 100 cycles
meas tran peak_current max i(vsense_vss) from=10.5n to=1.0u
meas tran t_low when v(vcal)=0.1 fall=1
meas tran i_low find i(vsense_vss) at=t_low
meas tran residual find v(vcal) at=1.0099u
meas tran t_clear when v(vcal)=0.1m fall=1
let discharge_ns = (t_clear - 10.05n)*1e9
let peak_ma = peak_current*1e3
let ron_dis = 0.1/i_low
let residual_mv = residual*1e3
echo "calsw.discharge_peak_ma = $&peak_ma"
echo "calsw.ron_discharge_ohm = $&ron_dis"
echo "calsw.discharge_residual_mv = $&residual_mv"
echo "calsw.discharge_to_0p1mv_ns = $&discharge_ns"

* charge: Ron from the switch drop, tau from the crossings of levels 1 and 15
meas tran vs_mid find v(vstim) at=3u
meas tran vr_mid find v(rchg) at=3u
meas tran ichg_mid find i(vsense_stim) at=3u
let ron_chg = (vs_mid - vr_mid)/ichg_mid
echo "calsw.ron_charge_ohm = $&ron_chg"
meas tran t_level1 when v(vcal)=0.725 rise=1
meas tran t_level8 when v(vcal)=0.9 rise=1
meas tran t_level15 when v(vcal)=1.075 rise=1
let u1 = ln(vstim_value/(vstim_value - 0.725))
let u8 = ln(vstim_value/(vstim_value - 0.9))
let u15 = ln(vstim_value/(vstim_value - 1.075))
let tau = (t_level15 - t_level1)/(u15 - u1)
let start = t_level1 - tau*u1
let start_delay_ns = (start - 1.02e-6)*1e9
let fit_level8_ns = (t_level8 - start - tau*u8)*1e9
let tau_us = tau*1e6
echo "calsw.tau_us = $&tau_us"
echo "calsw.charge_start_ns = $&start_delay_ns"
echo "calsw.fit_residual_level8_ns = $&fit_level8_ns"

* stimulus power of a level-15 measurement: 100 discharge cycles, then the charge to the flip
let stimulus = i(vsense_stim)*v(vstim)
meas tran stimulus_energy integ stimulus from=1.02u to=t_level15
let stimulus_uw = stimulus_energy/(1u + t_level15 - 1.02u)*1e6
echo "calsw.stimulus_power_uw = $&stimulus_uw"

* dump: error 1 ns after a 3 fC dump against the settled value
meas tran base find v(vcal) at=6.399u
meas tran after find v(vcal) at=6.401u
meas tran settled find v(vcal) at=6.43u
meas tran kick max v(vcal) from=6.4u to=6.401u
let dump_error_mv = abs(after - settled)*1e3
let dump_step_mv = (kick - base)*1e3
let dump_final_mv = (settled - base)*1e3
echo "calsw.dump_step_mv = $&dump_step_mv"
echo "calsw.dump_error_1ns_mv = $&dump_error_mv"
echo "calsw.dump_final_mv = $&dump_final_mv"

* off state over 0 to 1.5 V on both pads
dc voff_vcal 0 1.5 0.05 voff_rchg 0 1.5 0.75
let leak = abs(i(voff_vcal)) + abs(i(voff_rchg))
let leak_na = vecmax(leak)*1e9
echo "calsw.off_leakage_na = $&leak_na"
.endc
.end
