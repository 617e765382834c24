source $::env(SCRIPTS_DIR)/util.tcl

set out $::env(SOALO_REPORTS)
set results $::env(RESULTS_DIR)
set corner $::env(SOALO_CORNER)

# one corner a session
if {$corner eq "typical"} {
    read_liberty $::env(SOALO_TYPICAL_LIB)
} else {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty $lib
    }
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Port budgets are measured on the built tree. The constraints set loads, so the parasitics are read
# again after them.
set ::clock_tree_built 1
read_sdc $::env(SOALO_SDC)
read_spef $results/6_final.spef

if {$corner ne "typical"} {
    set file $out/timing_$corner.rpt
    report_worst_slack -max -digits 4 > $file
    report_worst_slack -min -digits 4 >> $file
    report_checks -path_delay max -format full_clock_expanded -digits 3 >> $file
    report_checks -path_delay min -format full_clock_expanded -digits 3 >> $file
    set file $out/electrical_$corner.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators > $file
    set stream [open $file a]
    puts $stream "max slew violation count [sta::max_slew_violation_count]"
    puts $stream "max cap violation count [sta::max_capacitance_violation_count]"
    puts $stream "max fanout violation count [sta::max_fanout_violation_count]"
    close $stream
    exit
}

# power in lock
read_vcd -scope activity_tb/dut $::env(SOALO_VCD)
report_power -digits 6 > $out/power.rpt
report_activity_annotation -report_unannotated > $out/activity.rpt

# standard cells, without fill, taps and other cells that only the layout holds
set physical [find_physical_only_masters]
set cells 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getName] in $physical} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set stream [open $out/cells.rpt w]
puts $stream "cells $cells"
puts $stream "area_um2 [format %.1f [expr {$area / double([[ord::get_db_block] getDbUnitsPerMicron]) ** 2}]]"
close $stream
