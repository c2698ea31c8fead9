# sim_run.tcl FS: the main job (make sim). Runs the whole modulator at tt with a DC input of FS (fraction
# of full scale) through signoff, `signoff sim signoff/sim.toml mod_dc --corner tt --samples 0
# --at fs_in=FS --at progress=1 --out build/sim` (signoff/sim.toml: the whole circuit's configuration
# with its time-outs multiplied, so the whole run, about 40 minutes, is not cut), prints its progress
# (minutes, clocks simulated) once a minute while it runs, keeps what signoff printed in build/sim.log,
# and ends with the figures of scripts/sim_summary.tcl (ones density, decoded and measured input,
# power). Exits non-zero when the run or the summary fails.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lassign $argv fs
if {$fs eq "" || ![string is double -strict $fs] || abs($fs) > 1} {
    puts stderr "sim_run: FS must be a number within -1 .. 1 (fraction of full scale), got '$fs'"
    exit 1
}
file delete -force build/sim
file mkdir build
set out [open build/sim.log w]
set pipe [open "|signoff sim signoff/sim.toml mod_dc --corner tt --samples 0 --at fs_in=$fs --at progress=1 --out build/sim 2>@1" r]
fconfigure $pipe -blocking 0
set ::done 0
proc reader {} {
    global pipe out
    while {[gets $pipe line] >= 0} { puts $out $line; puts $line }
    if {[eof $pipe]} { set ::done 1 }
}
fileevent $pipe readable reader
# progress, once a minute: the minutes elapsed and the clocks simulated, which the deck appends to
# progress.txt in its run folder every 32 clocks (benches/mod_dc.sp). ngspice's own time-point
# progress is silenced by signoff's start-up file (norefvalue).
set ::tstart [clock seconds]
proc progress {} {
    if {$::done} return
    set clocks "no clock count yet"
    foreach f [glob -nocomplain build/sim/spec/mod_dc/*/progress.txt] {
        set fh [open $f r]
        set lines [split [string trim [read $fh]] \n]
        close $fh
        if {[llength $lines]} { set clocks [lindex $lines end] }
    }
    puts [format "sim: running, %.0f min, %s" [expr {([clock seconds] - $::tstart) / 60.0}] $clocks]
    after 60000 progress
}
after 60000 progress
vwait ::done
fconfigure $pipe -blocking 1
set status [catch {close $pipe} err]
close $out
if {$status} {
    puts stderr "sim_run: signoff sim failed (build/sim.log): $err"
    exit 1
}
exec tclsh scripts/sim_summary.tcl build/sim.log $fs >@ stdout 2>@ stderr
