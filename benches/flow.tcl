# flow: the sinc3 (rtl/sinc3.sv) through the kit's stock OpenROAD flow ($FLOW_HOME, ihp-sg13g2) with
# flow/config.mk and flow/sinc3.sdc, on two cores, in $SIGNOFF_DIR/orfs (never in $FLOW_HOME or the
# source tree). Then times the final database with one library corner loaded at a time (slow:
# 1.08 V, 125 C; fast: 1.32 V, -40 C), 5 % derate, with the flow's extracted parasitics (flow/sta.tcl).
# Prints: drc_violations (the detailed router's final count), setup_slack_ns and hold_slack_ns (the
# worst of the two corners), area_um2 (the standard cells' area, fill excluded: the architecture's
# bench table names it so), die_width_um and
# die_height_um (the block's outline), flow_minutes, and the slacks of each corner.
# Exits non-zero when a tool is missing, the flow or a timing run fails, a report or figure is
# missing or unparsed, a wired driver has no parasitics, or a constraint check is not clean.
# Usage: tclsh benches/flow.tcl (from the project's root; SIGNOFF_DIR, else build/flow).
proc fail {msg} { puts stderr "flow.tcl: $msg"; exit 1 }
proc slurp {f} {
    if {![file exists $f]} { fail "$f is missing" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
set root [pwd]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
set work [file join $dir orfs]
file delete -force $work
file mkdir $work
set t0 [clock seconds]
set cmd [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] SINC3_ROOT=$root WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec sh -c "cd '$work' && [join $cmd { }]" > [file join $dir flow.log] 2>@1} err]} {
    fail "the flow failed ($err), see [file join $dir flow.log]"
}
set minutes [expr {([clock seconds] - $t0) / 60.0}]

set sub ihp-sg13g2/sinc3/base
set results [file join $work results $sub]
set logs [file join $work logs $sub]
foreach f {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $f]]} { fail "the flow wrote no $f" }
}

# the detailed router's final violation count, from its metrics and its log (both must agree)
set rj [slurp [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $rj -> drc]} {
    fail "no detailedroute__route__drc_errors in [file join $logs 5_2_route.json]"
}
set counts [regexp -all -inline {Number of violations = (\d+)} [slurp [file join $logs 5_2_route.log]]]
if {[llength $counts] == 0} { fail "no violation count in [file join $logs 5_2_route.log]" }
if {[lindex $counts end] != $drc} {
    fail "the router's log ends at [lindex $counts end] violations, its metrics say $drc"
}

# timing: one corner loaded at a time
set plat [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
set libs [dict create slow [file join $plat sg13g2_stdcell_slow_1p08V_125C.lib] \
                      fast [file join $plat sg13g2_stdcell_fast_1p32V_m40C.lib]]
set setup {}
set hold {}
dict for {corner lib} $libs {
    set env(STA_ODB) [file join $results 6_final.odb]
    set env(STA_SDC) [file join $results 6_final.sdc]
    set env(STA_SPEF) [file join $results 6_final.spef]
    set env(STA_LIB) $lib
    set env(STA_CORNER) $corner
    set log [file join $dir sta_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow sta.tcl] > $log 2>@1} err]} {
        fail "timing at $corner failed ($err), see $log"
    }
    set t [slurp $log]
    foreach name {setup_slack_ns hold_slack_ns unannotated_drivers cell_area_um2 die_width_um die_height_um} {
        if {![regexp -line "^$corner $name = (-?\\d+(?:\\.\\d+)?)\\s*$" $t -> v]} {
            fail "no $name at $corner in $log"
        }
        set fig($corner,$name) $v
    }
    if {$fig($corner,unannotated_drivers) != 0} {
        fail "$fig($corner,unannotated_drivers) wired drivers without parasitics at $corner, see $log"
    }
    lappend setup $fig($corner,setup_slack_ns)
    lappend hold $fig($corner,hold_slack_ns)
    puts "setup_slack_${corner}_ns = $fig($corner,setup_slack_ns)"
    puts "hold_slack_${corner}_ns = $fig($corner,hold_slack_ns)"
}
puts "drc_violations = $drc"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "area_um2 = $fig(slow,cell_area_um2)"
puts "die_width_um = $fig(slow,die_width_um)"
puts "die_height_um = $fig(slow,die_height_um)"
puts "flow_minutes = [format %.1f $minutes]"
