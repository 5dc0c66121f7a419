* clkbuf: delay, edges, skew and power of the clock driver into 60 slice clock inputs

* corner: tt_1v8_27 (other corners replace these lines)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vrefn=0.7 vrefp=1.1 vstim=1.5
.csparam vdd_value={vdd}

.include cells/hf_clkbuf.spice

* supply, through its own sense source for the power
VDD vdd_source 0 {vdd}
VSENSE_VDD vdd_source vdd 0

* clock pin: 100 MHz, 50 ps edges, 50 Ohm
VCLK clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK clk_source clk 50

XDUT vdd 0 clk line0 hf_clkbuf

* distribution: 600 um of met2, 1 um wide (0.125 Ohm/sq, 0.1 fF/um), six sections of
* 100 um, each with ten slice clock inputs of 4 fF
.subckt line_section IN OUT
R1 IN OUT 12.5
C1 OUT 0 10f
CSLICES OUT 0 40f
.ends line_section
X1 line0 line1 line_section
X2 line1 line2 line_section
X3 line2 line3 line_section
X4 line3 line4 line_section
X5 line4 line5 line_section
X6 line5 line6 line_section

.control
set num_threads=1
tran 1p 41n 0 5p

let half = vdd_value/2
let low = 0.1*vdd_value
let high = 0.9*vdd_value

* delay from the pin, first and last slice, rising and falling
meas tran rise_first trig v(clk) val=half rise=3 targ v(line1) val=half rise=3
meas tran rise_last trig v(clk) val=half rise=3 targ v(line6) val=half rise=3
meas tran fall_first trig v(clk) val=half fall=3 targ v(line1) val=half fall=3
meas tran fall_last trig v(clk) val=half fall=3 targ v(line6) val=half fall=3
let delay_ps = max(max(rise_first, rise_last), max(fall_first, fall_last))*1e12
let skew_ps = max(abs(rise_last - rise_first), abs(fall_last - fall_first))*1e12
let duty_ps = (rise_last - fall_last)*1e12
echo "clkbuf.delay_ps = $&delay_ps"
echo "clkbuf.skew_ps = $&skew_ps"
echo "clkbuf.rise_fall_delay_difference_ps = $&duty_ps"

* edges, 10 to 90 %, at the last slice
meas tran rise_edge trig v(line6) val=low rise=3 targ v(line6) val=high rise=3
meas tran fall_edge trig v(line6) val=high fall=3 targ v(line6) val=low fall=3
let edge_ps = max(rise_edge, fall_edge)*1e12
echo "clkbuf.edge_ps = $&edge_ps"

* power over two clock periods
meas tran supply_current avg i(vsense_vdd) from=21n to=41n
let power_uw = supply_current*vdd_value*1e6
echo "clkbuf.power_uw = $&power_uw"
.endc
.end
