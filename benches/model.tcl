# model: the real-number model's SNDR and idle tone at one corner (architecture sections 1 and 5;
# specification use case 5). A command bench: signoff runs it once a corner from the project's root
# with $SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER and $SIGNOFF_TEMP set.
#
# 1. The block runs at this corner (scripts/model_params.tcl): the committed decks ota1_dc, ota2_dc,
#    integ1_step, clkgen_timing and summer_gain with the corner's header and netlist, and the noise
#    bench's script; the model's parameters derived from their figures, each with its source, into
#    $SIGNOFF_DIR/blocks/params.txt (scripts/model_run.tcl -params reads that file).
# 2. The model (model/gridsense_model.sv under model/gridsense_model_tb.sv) built in Verilator and run,
#    seed 1, 1024 clocks before each record:
#      sine  amplitude 0.5 FS (-6 dBFS), bin 67 of 2^16 at 2.048 MHz (2.094 kHz, prime, coherent),
#            2^16 clocks: scripts/sndr.tcl -bin 67 -> sndr_db
#      idle  DC 0.004 FS, 2^16 clocks: scripts/sndr.tcl -idle -> idle_tone_dbfs (its tone_dbfs)
#      dc09  DC 0.9 FS, 2^16 clocks: the largest |x1| and |x2| (design review R9)
# Prints `name = value   # model ...` lines:
#   sndr_db, signal_dbfs, noise_dbfs, tone_dbfs (the sine's record), idle_tone_dbfs, idle_tone_bin,
#   x1_peak_sine_v, x2_peak_sine_v, x1_peak_dc09_v, x2_peak_dc09_v (largest |x1|, |x2| over the record,
#   V differential), x1_peak_sine, ... (the same in reference units, Vref = 0.5 V differential),
#   x1_clipped_sine ... (clocks at the clipping level), ones_density_idle, ones_density_dc09,
#   and the model's parameters (param_NAME) with the block figures they came from.
# Exits non-zero, printing why, when a block run, the build, the model or sndr.tcl fails or a figure
# is missing.

set root [pwd]
if {![file exists [file join $root scripts model_params.tcl]]} {
    puts stderr "model.tcl: run from the project's root (no scripts/model_params.tcl in $root)"
    exit 1
}
source [file join $root scripts model_params.tcl]
source [file join $root scripts model_sim.tcl]

proc fail {msg} { puts stderr "model.tcl: $msg"; exit 1 }

# the record and the analysis (architecture section 5)
set n     65536
set lead  1024
set bin   67
set amp   0.5
set seed  1
set fs    2.048e6
set band  8000

# scripts/sndr.tcl on a record; returns its figures
proc sndr {file opts} {
    global root n fs band
    if {[catch {exec tclsh [file join $root scripts sndr.tcl] -n $n -fs $fs -band $band {*}$opts $file 2>@1} out]} {
        fail "scripts/sndr.tcl failed on $file: $out"
    }
    set res {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> k v]} { dict set res $k $v }
    }
    return $res
}
proc need {d k what} {
    if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} {
        fail "$what: no number for $k"
    }
    return [dict get $d $k]
}

if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set dir $::env(SIGNOFF_DIR)
file mkdir $dir

# 1. block runs and parameters
if {[catch {model_params::get [file join $dir blocks]} r]} { fail $r }
lassign $r figs params

# 2. the model
if {[catch {model_sim::build [file join $dir model]} exe]} { fail $exe }
set runs [list sine [list +amp=$amp +bin=$bin] idle {+dc=0.004} dc09 {+dc=0.9}]
set res {}
foreach {name args} $runs {
    set out [file join $dir $name.txt]
    if {[catch {model_sim::run $exe $params $out {*}$args +n=$n +lead=$lead +seed=$seed} r]} { fail $r }
    dict set res $name $r
}
set s [sndr [file join $dir sine.txt] [list -bin $bin]]
set i [sndr [file join $dir idle.txt] [list -idle]]

set cmt "# model"
puts [format "sndr_db = %.3f   %s, -6 dBFS sine on bin %d of %d" [need $s sndr_db sndr.tcl] $cmt $bin $n]
puts [format "signal_dbfs = %.3f   %s, the sine" [need $s signal_dbfs sndr.tcl] $cmt]
puts [format "noise_dbfs = %.3f   %s, the sine's noise and distortion, bins 4 to 256" [need $s noise_dbfs sndr.tcl] $cmt]
puts [format "tone_dbfs = %.3f   %s, the largest tone beside the sine" [need $s tone_dbfs sndr.tcl] $cmt]
puts [format "idle_tone_dbfs = %.3f   %s, largest in-band tone at 0.004 FS DC" [need $i tone_dbfs sndr.tcl] $cmt]
puts [format "idle_tone_bin = %d   %s, its bin" [need $i tone_bin sndr.tcl] $cmt]
puts [format "idle_noise_dbfs = %.3f   %s, in-band noise and tones at 0.004 FS DC" [need $i noise_dbfs sndr.tcl] $cmt]
foreach {name what} {sine "-6 dBFS sine" dc09 "0.9 FS DC"} {
    set r [dict get $res $name]
    foreach x {x1 x2} {
        puts [format "%s_peak_%s_v = %.5f   %s, largest |%s| over the %s record, V differential" \
                  $x $name [need $r ${x}_peak_v model] $cmt $x $what]
    }
    foreach x {x1 x2} {
        puts [format "%s_peak_%s = %.5f   %s, the same in reference units (0.5 V)" $x $name [need $r ${x}_peak model] $cmt]
    }
    foreach x {x1 x2} {
        puts [format "%s_clipped_%s = %d   %s, clocks at the clipping level" $x $name [need $r ${x}_clipped_clocks model] $cmt]
    }
}
foreach name {sine idle dc09} {
    puts [format "ones_density_%s = %.6f   %s" $name [need [dict get $res $name] ones_density model] $cmt]
}
dict for {k v} $params {
    puts [format "param_%s = %s   %s parameter, from %s" $k [lindex $v 0] $cmt [lindex $v 1]]
}
exit 0
