# sim_run.tcl FS: the main job (make sim). Runs the whole modulator at tt with a DC input of FS (fraction
# of full scale) through signoff, `signoff sim signoff/gridsense.toml mod_dc --corner tt --samples 0
# --at fs_in=FS --out build/sim`, prints its progress while it runs (the clocks simulated, read every
# 20 seconds from the transient's progress in the run's log), keeps what signoff printed in
# build/sim.log, and ends with the figures of scripts/sim_summary.tcl (ones density, decoded and
# measured input, power). Exits non-zero when the run or the summary fails.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lassign $argv fs
if {$fs eq "" || ![string is double -strict $fs] || abs($fs) > 1} {
    puts stderr "sim_run: FS must be a number within -1 .. 1 (fraction of full scale), got '$fs'"
    exit 1
}
set tclk 488.28125e-9
set t0 [expr {8 * $tclk}]
set total 577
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
# progress: the last time point ngspice reported ("Reference value : T" in the run's log)
proc progress {} {
    global tclk t0 total
    if {$::done} return
    set logs [glob -nocomplain build/sim/spec/mod_dc/*/run.log]
    if {[llength $logs] == 1 && ![catch {open [lindex $logs 0]} fh]} {
        fconfigure $fh -translation binary
        if {[file size [lindex $logs 0]] > 4000} { seek $fh -4000 end }
        set tail [read $fh]; close $fh
        set hits [regexp -all -inline {Reference value :\s+([-+0-9.eE]+)} $tail]
        if {[llength $hits]} {
            set t [lindex $hits end]
            set n [expr {$t < $t0 ? 0 : int(($t - $t0) / $tclk)}]
            puts [format "sim: %d of %d clocks (t = %.2f us)" $n $total [expr {$t * 1e6}]]
        }
    }
    after 20000 progress
}
after 20000 progress
vwait ::done
fconfigure $pipe -blocking 1
set status [catch {close $pipe} err]
close $out
if {$status} {
    puts stderr "sim_run: signoff sim failed (build/sim.log): $err"
    exit 1
}
exec tclsh scripts/sim_summary.tcl build/sim.log $fs >@ stdout 2>@ stderr
