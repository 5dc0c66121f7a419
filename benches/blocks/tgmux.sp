* tgmux: on-resistance times hold capacitance, and the off paths over 0 to 1.5 V

.csparam vdd_value={vdd}

.include cells/hf_tgmux.spice
.include cells/hf_strongarm.spice

* supply and select
VDD vdd 0 {vdd}
VSEL sel 0 0
VCLKS clks 0 0

* sources of the two inputs, held stiff so the drop across the gate is its own
VIN vin 0 0.9
VCAL vcal 0 0.9

* mux under test, loaded by a StrongARM input in reset
XDUT vdd 0 vin vcal sel clks out hf_tgmux
XLOAD vdd 0 0 out reference outp outn hf_strongarm
VREF reference 0 0.9

* probe current into the hold node
IPROBE 0 out dc 0 ac 1

.control
set num_threads=1

* hold capacitance, gate open, from the node's impedance at 10 MHz
alter vclks dc = $&vdd_value
ac lin 1 10meg 10meg
let c_hold = 1/(2*pi*10e6*mag(v(out)))
let c_hold_ff = c_hold*1e15
set c_hold = "$&c_hold"
echo "hold_c_ff = $&c_hold_ff"
alter vclks dc = 0

* on-resistance over 0.7 to 1.1 V, 1 uA into the hold node, for each path
alter iprobe dc = 1u
dc vin 0.7 1.1 0.01
let r_in = (v(out) - v(vin))/1u
let r_in_max = vecmax(r_in)
set r_in_max = "$&r_in_max"
alter vsel dc = $&vdd_value
dc vcal 0.7 1.1 0.01
let r_cal = (v(out) - v(vcal))/1u
let r_cal_max = vecmax(r_cal)
set r_cal_max = "$&r_cal_max"
alter vsel dc = 0
alter iprobe dc = 0
echo "ron_vin_ohm = $r_in_max"
echo "ron_vcal_ohm = $r_cal_max"
let settle = 8*max($r_in_max, $r_cal_max)*$c_hold*1e9
echo "ron_c8_ns = $&settle"

* off paths: VCAL over 0 to 1.5 V while VIN is selected, and VIN while VCAL is,
* each with the hold node at both ends of the full scale
alter vin dc = 0.7
dc vcal 0 1.5 0.05
let leak_cal_low = vecmax(abs(i(vcal)))
set leak_cal_low = "$&leak_cal_low"
alter vin dc = 1.1
dc vcal 0 1.5 0.05
let leak_cal_high = vecmax(abs(i(vcal)))
set leak_cal_high = "$&leak_cal_high"
alter vsel dc = $&vdd_value
alter vcal dc = 0.7
dc vin 0 1.5 0.05
let leak_in_low = vecmax(abs(i(vin)))
set leak_in_low = "$&leak_in_low"
alter vcal dc = 1.1
dc vin 0 1.5 0.05
let leak_in_high = vecmax(abs(i(vin)))
set leak_in_high = "$&leak_in_high"
let leak = max(max($leak_cal_low, $leak_cal_high), max($leak_in_low, $leak_in_high))
let leak_na = leak*1e9
echo "off_leakage_na = $&leak_na"

* droop of the held voltage through the off gates over a 5 ns hold
let droop_uv = leak*5e-9/$c_hold*1e6
echo "off_droop_uv = $&droop_uv"
.endc
.end
