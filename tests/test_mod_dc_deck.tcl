# test_mod_dc_deck.tcl: the input that benches/mod_dc.sp applies (first-landing review L1).
# The specification's full scale is +-0.5 V differential, so +0.5 FS is +0.25 V differential.
# Reads the deck's two input sources (Vip, Vin: their final PWL value, an expression in vcm and
# fs_in) and evaluates them at vcm = 0.6 V for +0.5 FS and -0.25 FS:
#   deck_input_half, deck_input_negative   the deck as it is: 0.25 V and -0.125 V
#   deck_old_scale_rejected                a copy with tests/cases/mod_dc_old_input_scale.patch (a
#                                          deliberate test bug: the first landing's factor) must not pass
#   summary_scale                          scripts/sim_summary.tcl states the same applied input
set root [file normalize [file join [file dirname [info script]] ..]]
set tmp [file join $root build tests mod_dc_deck]
file delete -force $tmp
file mkdir [file join $tmp benches]

# the differential input of a deck's text at vcm and fs_in, or an error
proc applied {text vcm fs_in} {
    foreach name {Vip Vin} {
        if {![regexp -line "^$name\\s+\\S+\\s+0\\s+PWL\\((.*)\\)\\s*$" $text -> body]} {
            error "no source $name with a PWL in the deck"
        }
        set exprs [regexp -all -inline {\{[^\}]*\}} $body]
        if {[llength $exprs] == 0} { error "$name has no {expression}" }
        set e [string trim [lindex $exprs end] "{}"]
        set e [string map [list vcm "($vcm)" fs_in "($fs_in)"] $e]
        if {![regexp {^[-+*/(). 0-9eE]+$} $e]} { error "$name: cannot evaluate '$e'" }
        set v($name) [expr $e]
    }
    return [expr {$v(Vip) - $v(Vin)}]
}
proc check {name got want} {
    if {abs($got - $want) <= 1e-9} { puts "ok $name" } else { puts "not ok $name: $got V, wanted $want V" }
}

set fh [open [file join $root benches mod_dc.sp]]; set deck [read $fh]; close $fh
if {[catch {applied $deck 0.6 0.5} got]} { puts "not ok deck_input_half: $got" } else { check deck_input_half $got 0.25 }
if {[catch {applied $deck 0.6 -0.25} got]} { puts "not ok deck_input_negative: $got" } else { check deck_input_negative $got -0.125 }

# the deliberate test bug, applied to a copy
file copy [file join $root benches mod_dc.sp] [file join $tmp benches mod_dc.sp]
if {[catch {exec patch -s -p1 -d $tmp < [file join $root tests cases mod_dc_old_input_scale.patch]} err]} {
    puts "not ok deck_old_scale_rejected: the patch did not apply: $err"
} else {
    set fh [open [file join $tmp benches mod_dc.sp]]; set bad [read $fh]; close $fh
    if {[catch {applied $bad 0.6 0.5} got]} {
        puts "not ok deck_old_scale_rejected: $got"
    } elseif {abs($got - 0.25) > 1e-9} {
        puts "ok deck_old_scale_rejected"
    } else {
        puts "not ok deck_old_scale_rejected: the patched copy still applies 0.25 V"
    }
}

# sim_summary on a made-up log of the main job
set log [file join $tmp sim.log]
set fh [open $log w]
puts $fh "mod_dc tt: ones_density=0.75, decoded_input_v=0.25, input_v=0.2497, power_mw=0.301"
close $fh
if {[catch {exec tclsh [file join $root scripts sim_summary.tcl] $log 0.5} out]} {
    puts "not ok summary_scale: $out"
} elseif {[regexp {DC input:\s+\+0\.2500 V} $out]} {
    puts "ok summary_scale"
} else {
    puts "not ok summary_scale: [string map {\n { | }} $out]"
}
