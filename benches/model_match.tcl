# model_match: the real-number model against the transistors, ones density at five DC inputs
# (specification row model_agreement; issue 7 item 3).
#   Transistors: gridsense_mod in benches/mod_dc.sp (supply ramp, 5 kOhm legs, 64 + 512 clocks), the
#     deck as it stands with only fs_in changed, at -0.5, -0.25, +0.1, +0.25 and +0.5 FS; the five
#     ngspice runs go at once (one thread each, a folder each under $SIGNOFF_DIR), and
#     benches/mod_dc_post.tcl reads each (it fails a run whose transient stopped early).
#   Model: scripts/model_run.tcl at the same inputs, 64 + 512 clocks, with the parameters that the block
#     runs give at this corner (it runs them, as the model bench does: scripts/model_params.tcl).
# Prints, for each input (tags as scripts/model_run.tcl writes them: m0p5 = -0.5 FS, 0p1 = +0.1 FS):
#   density_tr_<tag> and density_model_<tag>;
#   then density_error, the largest |density_tr - density_model| of the five, and density_error_at_fs,
#   the input where it falls.
# Exits non-zero, saying why, when a variable, file or tool is missing, a run fails or stops early, or a
# line can't be parsed. Usage: tclsh benches/model_match.tcl (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_CORNER).

proc fail {msg} { puts stderr "model_match.tcl: $msg"; exit 1 }
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set dir    $::env(SIGNOFF_DIR)
set hdr    $::env(SIGNOFF_HEADER)
set net    $::env(SIGNOFF_NETLIST)
set corner $::env(SIGNOFF_CORNER)
set root   [pwd]
set inputs {-0.5 -0.25 0.1 0.25 0.5}
foreach tool {ngspice tclsh} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
foreach f [list $hdr $net [file join $root benches mod_dc.sp] [file join $root benches mod_dc_post.tcl] \
               [file join $root scripts model_run.tcl]] {
    if {![file readable $f]} { fail "cannot read $f" }
}

# the input's tag as scripts/model_run.tcl writes it: '-' as 'm', '.' as 'p' (-0.5 -> m0p5, 0.25 -> 0p25)
proc tag {x} { string map {- m . p} $x }

# ngspice start-up file: one thread, the kit's compiled models (as the other command benches)
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set init "set num_threads=1\nset ng_nomodcheck\n"
foreach o {mosvar psp103 psp103_nqs r3_cmc} {
    append init "osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi\n"
}

# ---- the model at the five inputs first (its block runs take minutes, the transistor runs far more) ----
array set dmod {}
if {[catch {exec tclsh [file join $root scripts model_run.tcl] -blocks [file join $dir blocks] \
                -build [file join $dir model_run] -dc {*}$inputs 2>@1} out]} {
    fail "scripts/model_run.tcl failed: $out"
}
foreach x $inputs {
    if {![regexp -line "^model_density_[tag $x] = (\\S+)" $out -> d] || ![string is double -strict $d]} {
        fail "scripts/model_run.tcl printed no model_density_[tag $x]"
    }
    set dmod($x) $d
}

# ---- the five transistor runs, at once ----
set fh [open [file join $root benches mod_dc.sp]]; set deck [read $fh]; close $fh
set lines [split $deck \n]
set title [lindex $lines 0]
set body [join [lrange $lines 1 end] \n]
if {![regexp -line {^\.param fs_in=} $body]} { fail "benches/mod_dc.sp has no line .param fs_in=" }
set jobs {}
foreach x $inputs {
    set run [file join $dir tr_[tag $x]]
    file mkdir $run
    set f [open [file join $run .spiceinit] w]; puts -nonewline $f $init; close $f
    set text [regsub -line {^\.param fs_in=.*$} $body ".param fs_in=$x"]
    set text [string map [list {$ROOT} $root] $text]
    set f [open [file join $run run.sp] w]
    puts $f "$title (model_match, fs_in = $x)"
    puts $f ".include $hdr"
    puts $f ".include $net"
    puts $f $text
    close $f
    lappend jobs "(cd '$run' && ngspice -b run.sp > run.log 2>&1; echo \$? > rc)"
}
if {[catch {exec sh -c "[join $jobs { & }] & wait"} err]} { fail "the transistor runs could not be started: $err" }

array set dtr {}
foreach x $inputs {
    set run [file join $dir tr_[tag $x]]
    if {[catch {open [file join $run rc]} fh]} { fail "fs_in $x: ngspice left no exit code in $run" }
    set rc [string trim [read $fh]]; close $fh
    if {$rc ne "0"} { fail "fs_in $x: ngspice exited with $rc, see $run/run.log" }
    if {[catch {exec tclsh [file join $root benches mod_dc_post.tcl] $run $corner} out]} {
        fail "fs_in $x: mod_dc_post failed: $out"
    }
    if {![regexp -line {^ones_density = ([-+0-9.eE]+)\s*$} $out -> d] || ![string is double -strict $d]} {
        fail "fs_in $x: no ones_density in mod_dc_post's output"
    }
    set dtr($x) $d
}

set worst -1.0
foreach x $inputs {
    puts [format "density_tr_%s = %.6f" [tag $x] $dtr($x)]
    puts [format "density_model_%s = %.6f" [tag $x] $dmod($x)]
    set e [expr {abs($dtr($x) - $dmod($x))}]
    if {$e > $worst} { set worst $e; set at $x }
}
puts [format "density_error = %.6f" $worst]
puts "density_error_at_fs = $at"
