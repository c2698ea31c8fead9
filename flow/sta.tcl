# sta.tcl: times the routed sinc3 at one library corner (openroad -exit flow/sta.tcl), with the
# database, SDC and parasitics that the flow wrote last. Environment: STA_ODB, STA_SDC, STA_SPEF,
# STA_LIB (one Liberty file), STA_CORNER (a name for the report).
# A 5 % derate (early 0.95, late 1.05) on cells and nets; recovery and removal checked as well.
# Stops with an error (non-zero exit) when check_setup finds anything (an unclocked register, an
# unconstrained endpoint, a port without a delay, a loop), when a wired driver has no parasitics,
# or when a slack is not a finite number (no path timed).
# Prints, each prefixed by the corner: setup_slack_ns, hold_slack_ns, unannotated_drivers,
# cell_area_um2 (standard cells, fill excluded), die_width_um, die_height_um.
proc fail {msg} { puts "error: $msg"; exit 1 }
foreach v {STA_ODB STA_SDC STA_SPEF STA_LIB STA_CORNER} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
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

# constraints: check_setup prints nothing when every register is clocked and every port and
# endpoint constrained
with_output_to_variable setup_report { check_setup -verbose }
if {[string trim $setup_report] ne ""} { puts $setup_report; fail "check_setup at $corner is not clean" }

# parasitics: a driver without them counts unless its output is wired to nothing (CTS's dummy
# loads, clkload*, leave their outputs open)
with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
puts $ann
if {![regexp {Found (\d+) unannotated drivers} $ann -> n_un] ||
    ![regexp {Found (\d+) partially unannotated drivers} $ann -> n_part]} {
    fail "report_parasitic_annotation printed no counts"
}
set unannotated $n_part
set listed 0
foreach line [split $ann \n] {
    if {![regexp {^\s+(\S+/\S+)\s*$} $line -> pin_name]} continue
    incr listed
    set net [get_nets -quiet -of_objects [get_pins $pin_name]]
    if {$net ne "" && $net ne "NULL"} { incr unannotated }
}
if {$listed < $n_un} { fail "report_parasitic_annotation listed $listed of $n_un unannotated drivers" }

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name v} [list setup $setup hold $hold] {
    if {![string is double -strict $v] || [string match -nocase *inf* $v] || [string match -nocase *nan* $v]} {
        fail "the worst $name slack at $corner is '$v': no path was timed"
    }
}

# standard-cell area, fill excluded, and the block's outline
set area 0.0
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m isFiller]} continue
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "$corner setup_slack_ns = [format %.3f $setup]"
puts "$corner hold_slack_ns = [format %.3f $hold]"
puts "$corner unannotated_drivers = $unannotated"
puts "$corner cell_area_um2 = [format %.1f $area]"
puts "$corner die_width_um = [format %.2f [expr {double([$die dx]) / $dbu}]]"
puts "$corner die_height_um = [format %.2f [expr {double([$die dy]) / $dbu}]]"
