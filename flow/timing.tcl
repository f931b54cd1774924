set corner $::env(CORNER)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set files {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}

read_liberty $liberty/[dict get $files $corner]
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(PROJECT)/flow/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -violators

puts "setup_slack_${corner}_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [sta::worst_slack -min]]"
# fill, tap and decap cells have no logic
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]} {
        incr cells
    }
}
puts "cells = $cells"
