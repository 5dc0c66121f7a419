# Switching activity of hf_ctrl in the activity bench (tb_activity.sv), for flow/power.tcl.
# The routed netlist runs on the kit's cell models: flip-flops 0.1 ns clock to Q, every other
# cell without delay, so all clock edges land together and no data race can pass a register.
ROOT    := $(abspath ../..)
OUT     ?= $(ROOT)/build/flow/activity
NETLIST ?= $(ROOT)/build/flow/results/sky130hd/hf_ctrl/base/6_final.v
MODELS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL     := $(addprefix $(ROOT)/rtl/,hf_pins_pkg.sv hf_ctrl_clock_gate.sv hf_ctrl.sv)

# 5,000 cycles of the first pass from cycle 12,000 (levels 6 to 8, about ten measurements);
# VIN near fs/4 (1021/4096 of 100 MHz), so the codes move nearly every sample
WINDOW_START  ?= 12000
WINDOW_CYCLES ?= 5000
F_IN_MHZ      ?= 24.926
ASYMPTOTE     := $(shell cd $(ROOT) && python3 -c 'from hurdleflash import params; print(params.VCAL_ASYMPTOTE)')
PLUSARGS = +asymptote=$(ASYMPTOTE) +f_in_mhz=$(F_IN_MHZ) +window_start=$(WINDOW_START) \
           +window_cycles=$(WINDOW_CYCLES)

.PHONY: netlist rtl

# the routed netlist: $(OUT)/activity.vcd and the window's counts in $(OUT)/activity.log
netlist:
	mkdir -p $(OUT)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o $(OUT)/tb_activity.vvp \
	  $(MODELS)/primitives.v $(MODELS)/sky130_fd_sc_hd.v $(NETLIST) tb_activity.sv
	vvp -n $(OUT)/tb_activity.vvp $(PLUSARGS) +vcd=$(OUT)/activity.vcd > $(OUT)/activity.log
	cat $(OUT)/activity.log

# the RTL in the same bench, to compare the window's counts
rtl:
	mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/tb_activity_rtl.vvp $(RTL) tb_activity.sv 2> /dev/null
	vvp -n $(OUT)/tb_activity_rtl.vvp $(PLUSARGS) +vcd=$(OUT)/activity_rtl.vcd > $(OUT)/activity_rtl.log
	cat $(OUT)/activity_rtl.log
