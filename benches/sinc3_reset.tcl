# sinc3_reset: builds tb/sinc3_reset.sv with rtl/sinc3.sv in Icarus (iverilog -g2012) in
# $SIGNOFF_DIR, runs it (four-state: power-up X, din X or toggling through reset) and prints
# unknown_outputs (bits of word and valid found X or Z after reset), samples and words. Exits
# non-zero when the build or the run fails or a figure is missing.
# Usage: tclsh benches/sinc3_reset.tcl (from the project's root; SIGNOFF_DIR, else build/sinc3_reset).
proc fail {msg} { puts stderr "sinc3_reset.tcl: $msg"; exit 1 }
set root [pwd]
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build sinc3_reset]}]
file mkdir $dir
foreach f {rtl/sinc3.sv tb/sinc3_reset.sv} {
    if {![file exists [file join $root $f]]} { fail "$f is missing" }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
set vvp [file join $dir sinc3_reset.vvp]
file delete -force $vvp
# the bench first: its timescale carries into the block, which states none
set build [list iverilog -g2012 -Wall -Wno-timescale -o $vvp \
    [file join $root tb sinc3_reset.sv] [file join $root rtl sinc3.sv]]
if {[catch {exec {*}$build >& [file join $dir build.log]} err]} {
    fail "iverilog failed ($err), see [file join $dir build.log]"
}
if {[catch {exec vvp -n $vvp > [file join $dir run.log] 2>@1} err]} {
    fail "vvp failed ($err), see [file join $dir run.log]"
}
set fh [open [file join $dir run.log]]; set log [read $fh]; close $fh
foreach line [split $log \n] {
    if {[string match "first unknown*" $line] || [string match "error:*" $line]} { puts $line }
}
foreach name {samples words unknown_outputs} {
    if {![regexp -line "^$name = (\\d+)\\s*$" $log -> val]} {
        fail "no figure $name in [file join $dir run.log]"
    }
    puts "$name = $val"
}
