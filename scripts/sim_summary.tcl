# sim_summary.tcl LOG FS: prints the main job's three figures from what `signoff sim ... mod_dc`
# printed (LOG): the ones density over 512 clocks, the input it decodes to, (2 p - 1) x 0.5 V, and
# the power, with the input as measured at the modulator's pins beside the one applied (full scale
# is +-0.5 V differential: FS x 0.5 V). Exits non-zero if a figure is missing.
lassign $argv log fs
set fh [open $log]
set text [read $fh]
close $fh
set missing {}
foreach name {ones_density decoded_input_v input_v power_mw} {
    if {[regexp "${name}=(\[-+0-9.eE\]+)" $text -> value]} {
        set fig($name) $value
    } else {
        lappend missing $name
    }
}
if {[llength $missing]} {
    puts stderr "sim_summary: the run printed no [join $missing {, }] (see $log)"
    exit 1
}
set applied [expr {$fs * 0.5}]
puts [format "DC input:        %+.4f V differential (%+.3f FS)" $applied $fs]
puts [format "at the pins:     %+.4f V differential, mean over the 512 clocks" $fig(input_v)]
puts [format "ones density:    %.4f over 512 clocks" $fig(ones_density)]
puts [format "decoded input:   %+.4f V = (2 p - 1) x 0.5 V" $fig(decoded_input_v)]
puts [format "power:           %.4f mW from VDD at tt" $fig(power_mw)]
