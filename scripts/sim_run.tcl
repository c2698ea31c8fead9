# sim_run.tcl FS: the main job (make sim). Runs the whole modulator at tt with a DC input of FS (fraction
# of full scale) through signoff, `signoff sim signoff/gridsense.toml mod_dc --corner tt --samples 0
# --at fs_in=FS --out build/sim`, prints its progress while it runs, keeps what signoff printed in
# build/sim.log, and ends with the figures of scripts/sim_summary.tcl (ones density, decoded and
# measured input, power). Exits non-zero when the run or the summary fails.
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
set pipe [open "|signoff sim signoff/gridsense.toml mod_dc --corner tt --samples 0 --at fs_in=$fs --out build/sim 2>@1" r]
fconfigure $pipe -blocking 0
set ::done 0
proc reader {} {
    global pipe out
    while {[gets $pipe line] >= 0} { puts $out $line; puts $line }
    if {[eof $pipe]} { set ::done 1 }
}
fileevent $pipe readable reader
# progress: the minutes elapsed, once a minute. The clocks simulated can't be read: signoff's ngspice
# start-up file sets norefvalue, which silences ngspice's time-point progress, and a deck's `unset`
# does not bring it back (tried with ngspice 45, 2026-12-24)
set ::tstart [clock seconds]
proc progress {} {
    if {$::done} return
    puts [format "sim: running, %.0f min (a whole run takes about 40 min; signoff cuts it at its bench's limit)" \
              [expr {([clock seconds] - $::tstart) / 60.0}]]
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
