# hf_ctrl at 100 MHz; every register works on the falling edge of CLK
current_design hf_ctrl

set period 10.0
create_clock -name clk -period $period -waveform {0 5} [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports CLK]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Q settles 3.5 ns after the rise at the CLK pin (ss_1v7_m40: the decision bench times it from
# the pin, through the slices' own clock buffer) plus about 0.3 ns of wire from the slices, and
# is captured by the fall 1.5 ns later. Q holds until the next rise. The slices are clocked from
# the pin, not from this block's tree, so Q's budget counts from the pin's edge.
set_input_delay -clock clk -max 3.8 [get_ports {Q[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {Q[*]}]

# control inputs from the host, settled during the high phase; synchronised inside
set control [get_ports {RST_N CAL_EN CAL_HOLD CAL_LEVEL[*]}]
set_input_delay {*}$outside -max 2.0 $control
set_input_delay {*}$outside -min 0.0 $control

# Outputs launch on the fall and must arrive before the next rise: 1 ns of buffer, wire and
# latch setup is left for outside. The host's outputs count from the mean clock arrival.
set slices [get_ports {EN[*] SEL[*] CHG DIS}]
set host [get_ports {D[*] st_*}]
set_output_delay {*}$outside -max 1.0 $host
set_output_delay {*}$outside -min 0.0 $host

# EN, SEL, CHG and DIS reach the slices' clock-gate latches, the sampling switches and the
# charge switch, which are clocked from the CLK pin through the analog clock buffer, not through
# this tree: their budget counts from the pin's edges. clk_pin is the pin's clock without the
# tree's latency, so a register launches at the pin's fall plus its insertion delay.
create_clock -name clk_pin -period $period -waveform {0 5}
set_clock_uncertainty -setup 0.2 [get_clocks clk_pin]
set_clock_uncertainty -hold 0.05 [get_clocks clk_pin]
set_output_delay -clock clk_pin -max 1.0 $slices
set_output_delay -clock clk_pin -min 0.0 $slices
