# hf_ctrl after routing: the slices' output slack at the slow corner, and power at tt with the
# default activity and with the activity bench's VCD. Prints "name = value" lines.
foreach name {HF_RESULTS HF_REPORTS HF_SDC_FILE HF_VCD HF_VCD_SCOPE SLOW_LIB FAST_LIB TT_LIB} {
  if {![info exists ::env($name)]} { error "power.tcl: $name is not set" }
}
set results $::env(HF_RESULTS)
set reports $::env(HF_REPORTS)

define_corners slow fast tt
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner tt $::env(TT_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(HF_SDC_FILE)

# EN, SEL, CHG and DIS against clk_pin, the CLK pin's edges
set slices [get_ports {EN[*] SEL[*] CHG DIS}]
set paths [find_timing_paths -to $slices -path_delay max -scene slow -group_path_count 1 -sort_by_slack]
if {![llength $paths]} { error "power.tcl: no timed path to EN, SEL, CHG or DIS" }
set worst [get_property [lindex $paths 0] slack]
report_checks -to $slices -path_delay max -scene slow -format full_clock_expanded -group_path_count 5 \
  > $reports/6_output_timing.rpt
puts [format "output_slack_ns = %.3f" $worst]

proc total_mw {} {
  return [expr {[lindex [sta::design_power [sta::find_scene tt]] 3] * 1e3}]
}

report_power -scene tt > $reports/6_power_default.rpt
set default_mw [total_mw]

sta::redirect_string_begin
read_vcd -scope $::env(HF_VCD_SCOPE) $::env(HF_VCD)
report_activity_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {vcd\s+(\d+)} $annotation -> annotated]} { set annotated 0 }
if {![regexp {unannotated\s+(\d+)} $annotation -> unannotated]} { error "power.tcl: no annotation count" }
# a window that does not match the SDC's clock reads as a wrong period on CLK
if {[string match "*differs from SDC clock period*" $annotation]} { error "power.tcl: the VCD's clock period is not the SDC's" }
puts "annotated_pins = $annotated"
puts "unannotated_pins = $unannotated"

report_power -scene tt > $reports/6_power_activity.rpt
report_power -scene tt -instances [get_cells *] > $reports/6_power_activity_cells.rpt
puts [format "power_default_mw = %.3f" $default_mw]
puts [format "power_mw = %.3f" [total_mw]]
