export DESIGN_NAME     = hf_ctrl
export DESIGN_NICKNAME = hf_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(HF_ROOT)/rtl/hf_pins_pkg.sv \
                       $(HF_ROOT)/rtl/hf_ctrl_clock_gate.sv \
                       $(HF_ROOT)/rtl/hf_ctrl.sv
export SDC_FILE      = $(HF_ROOT)/flow/constraint.sdc
export HF_SDC_FILE   = $(HF_ROOT)/flow/constraint.sdc

export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
# the SDC is in ns; ABC takes ps
export ABC_CLOCK_PERIOD_IN_PS = 10000
# The code's ones count mapped to a chain of full-adder cells took 9 ns at the slow corner;
# ABC maps the adders itself
export ADDER_MAP_FILE :=

# At 40 % and 0.60 detailed routing still had 335 violations late in its third pass; at 25 %
# and 0.45 it had 97 after the third and none after the fourth (two threads, 24 minutes).
# The 25 % run's first detailed-route pass left 2,353 violations, 1,101 of them met1 shorts and
# 319 met1 spacing, beside the small gates (nand2, nor2, a21oi, o21ai: 0.5 to 0.75 markers a gate
# after the second pass against 0.05 a flip-flop), whose li1 pins all come up to met1 next to
# each other, while the global route counted met1 26 % full. Two sites of padding each side in
# global placement (one in legalisation) keep the neighbours' pin access apart, flow/fastroute.tcl
# leaves half of met1 to it, and at 30 % and 0.50 the padded cells spread over the whole core:
# 1,473 violations after the first pass (484 met1 shorts), 365 after the second, 280 after the
# third, against 2,353, 1,009 and 917. At 35 %, 0.55 and one site of padding: 1,883, 460 and 379,
# and 30 CPU-minutes of routing.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(HF_ROOT)/flow/fastroute.tcl

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The clock tree is not balanced across the clock gates with delay-buffer chains (ORFS's own
# arguments plus -no_insertion_delay; -delay_buffer_derate 0 still inserted them). With one gate
# for the rank bank, 25 such buffers put about 3.9 ns (slow corner) between CLK and every ungated
# register, which left half a cycle for the rank gate's enable and held EN and SEL late at the
# slices; each rank gate now holds 12 registers (rtl/hf_ctrl.sv).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HF_ROOT)/flow/post_cts.tcl

# The floorplan's setup repair meets the unbuffered reset tree and cannot buffer it; placement's
# repair_design builds that tree, so the floorplan only removes ABC's buffers.
export REMOVE_ABC_BUFFERS = 1
