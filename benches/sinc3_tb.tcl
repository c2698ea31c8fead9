# sinc3_tb: builds tb/sinc3_tb.sv with rtl/sinc3.sv in Verilator (--binary, two build jobs, no
# -march) in $SIGNOFF_DIR, runs it with a fixed seed for Verilator's random initial values, and
# prints its figures: dc_gain_error_lsb, null_residue_lsb, failures, checks (and dc_words,
# null_words). Exits non-zero when the build or the run fails or a figure is missing.
# Usage: tclsh benches/sinc3_tb.tcl (from the project's root; SIGNOFF_DIR, else build/sinc3_tb).
proc fail {msg} { puts stderr "sinc3_tb.tcl: $msg"; exit 1 }
set root [pwd]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build sinc3_tb]}]
file mkdir $dir
foreach f {rtl/sinc3.sv tb/sinc3_tb.sv} {
    if {![file exists [file join $root $f]]} { fail "$f is missing" }
}
if {[auto_execok verilator] eq ""} { fail "verilator is not on PATH" }
set obj [file join $dir obj]
file delete -force $obj
# Verilator's random initial values (--x-initial unique) with a fixed seed: the power-up case
# starts the block from random register contents, so a register that reset misses shows.
set build [list verilator --binary -j 2 --timescale 1ns/1ps --x-assign unique --x-initial unique \
    --top-module sinc3_tb -Mdir $obj [file join $root rtl sinc3.sv] [file join $root tb sinc3_tb.sv]]
if {[catch {exec {*}$build >& [file join $dir build.log]} err]} {
    fail "verilator build failed ($err), see [file join $dir build.log]"
}
set run [list [file join $obj Vsinc3_tb] +verilator+seed+1 +verilator+rand+reset+2]
if {[catch {exec {*}$run > [file join $dir run.log] 2>@1} err]} {
    fail "the bench's run failed ($err), see [file join $dir run.log]"
}
set fh [open [file join $dir run.log]]; set log [read $fh]; close $fh
foreach line [split $log \n] {
    if {[string match "FAIL *" $line] || [string match "reference:*" $line] || [string match "no settled*" $line]} {
        puts $line
    }
}
foreach name {dc_words null_words checks failures dc_gain_error_lsb null_residue_lsb} {
    if {![regexp -line "^$name = (-?\\d+)\\s*$" $log -> val]} {
        fail "no figure $name in [file join $dir run.log]"
    }
    puts "$name = $val"
}
