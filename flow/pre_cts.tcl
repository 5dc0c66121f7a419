# Gated clock nets that CTS leaves unbuffered: each level gate drives its level's ten slice
# registers (EN, SEL, pick), each slice gate its slice's twelve rank registers, and one gate each
# the code's registers, the flip's, late_count, err8, the status port and the synchronisers with
# the loop position. A tree of their own put 2.3 ns behind the gate at the slow corner, which
# held EN and SEL late at the slices; on the smaller nets it drew more than the gate saved.
set skip [get_nets -quiet -regexp {(slice_bank|rank_bank)\[\d+\]\.(slice|rank)_clk|(cap|flip|late|err|sync|status)_clk}]
if {[llength $skip] != 81} { error "pre_cts.tcl: [llength $skip] gated nets found, 81 expected" }
set_cts_config -skip_nets $skip
