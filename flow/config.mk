export DESIGN_NAME     = hf_ctrl
export DESIGN_NICKNAME = hf_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(HF_ROOT)/rtl/hf_pins_pkg.sv \
                       $(HF_ROOT)/rtl/hf_ctrl_clock_gate.sv \
                       $(HF_ROOT)/rtl/hf_ctrl.sv
export SDC_FILE      = $(HF_ROOT)/flow/constraint.sdc
export HF_SDC_FILE   = $(HF_ROOT)/flow/constraint.sdc

export SYNTH_HDL_FRONTEND = slang
# Each level's picked decision goes from Q through a 4:1 select into its register in the 1.2 ns
# between the decisions and the falling edge: mux4_2 took 1.33 ns of it at the slow corner
# (-0.28 ns after global routing); ABC builds the select from smaller cells
export DONT_USE_CELLS += sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4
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
# EN and SEL met the slices' budget by 0.03 ns after global routing; repair aims at 0.2 ns
export SETUP_SLACK_MARGIN = 0.2

# The clock tree is not balanced across the clock gates with delay-buffer chains (ORFS's own
# arguments plus -no_insertion_delay; -delay_buffer_derate 0 still inserted them). With one gate
# for the rank bank, 25 such buffers put about 3.9 ns (slow corner) between CLK and every ungated
# register, which left half a cycle for the rank gate's enable and held EN and SEL late at the
# slices. clkbuf_16 alone built 58 buffers on CLK that drew 1.9 mW of the logic's 4.3 mW (tt,
# the activity bench); the tree takes clkbuf_4 and clkbuf_8. On clkbuf_2 and clkbuf_4 the rank
# bank's tree put 2.5 ns behind its gate at the slow corner, and st_count took the count's next
# value (hold -1.86 ns).
# Dummy loads balance the tree's branches: one bufinv_16 of them drew 26 uW.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8} \
                  -root_buf sky130_fd_sc_hd__clkbuf_8
export PRE_CTS_TCL = $(HF_ROOT)/flow/pre_cts.tcl

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HF_ROOT)/flow/post_cts.tcl

# The floorplan's setup repair meets the unbuffered reset tree and cannot buffer it; placement's
# repair_design builds that tree, so the floorplan only removes ABC's buffers.
export REMOVE_ABC_BUFFERS = 1
