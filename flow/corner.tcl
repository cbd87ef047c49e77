# LOAD
set reports $::env(CORNER_REPORTS)
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)

# PARASITICS
define_process_corner -ext_model_index 0 $::env(CORNER_NAME)
extract_parasitics -ext_model_file $::env(CORNER_RC_RULES)
write_spef $reports/6_final.spef

# CONSTRAINTS
# The SPEF is read after the SDC, because a load set later is timed wrongly until it is read again.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $reports/6_final.spef

# TIMING
check_setup -verbose > $reports/check_setup.rpt
report_worst_slack -max -digits 4 > $reports/setup.rpt
report_worst_slack -min -digits 4 > $reports/hold.rpt
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $reports/setup_path.rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 3 > $reports/hold_path.rpt

# POWER AND SIZE
# Every input toggles once in ten cycles, far more often than the pulse controls change, and the
# registers follow by propagation.
if {$::env(CORNER_NAME) eq "typical"} {
    set_power_activity -input -activity 0.1
    report_power -digits 6 > $reports/power.rpt

    set block [ord::get_db_block]
    set cells 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
    }
    set core [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    set area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
    set out [open $reports/size.rpt w]
    puts $out "cells = $cells"
    puts $out [format "core_area_um2 = %.1f" $area]
    close $out
}
