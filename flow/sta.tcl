# sta.tcl: times the routed sinc3 at one library corner (openroad -exit flow/sta.tcl), with the
# database, SDC and parasitics that the flow wrote last. Environment: STA_ODB, STA_SDC, STA_SPEF,
# STA_LIB (one Liberty file), STA_CORNER (a name for the report).
# A 5 % derate (early 0.95, late 1.05) on cells and nets; recovery and removal checked as well.
# Prints: setup_slack_ns, hold_slack_ns, unconstrained_endpoints, area_um2 (cells, fill excluded),
# each prefixed by the corner.
foreach v {STA_ODB STA_SDC STA_SPEF STA_LIB STA_CORNER} {
    if {![info exists ::env($v)]} { puts "error: $v is not set"; exit 1 }
}
set corner $::env(STA_CORNER)
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# register data pins that no setup requirement reaches
set unc 0
foreach pin [get_pins -hierarchical */D] {
    if {[llength [get_property $pin slack_max]] == 0} { incr unc }
}
# standard-cell area, fill excluded
set area 0.0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    if {[$m isFiller]} continue
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
puts "$corner setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "$corner hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
puts "$corner unconstrained_endpoints = $unc"
puts "$corner area_um2 = [format %.1f $area]"
