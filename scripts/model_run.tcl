# model_run.tcl: the real-number model at given DC inputs, for comparing it with the transistors
# (architecture section 5, the model_match bench; specification use case 5).
#
#   tclsh scripts/model_run.tcl (-params FILE | -blocks DIR) -dc U ?U ...? ?options?
#
# Parameters, one of:
#   -params FILE   a params.txt that the model bench wrote (SIGNOFF_DIR/blocks/params.txt of a
#                  `signoff sim signoff/gridsense.toml model --corner C` run: name = value   # source)
#   -blocks DIR    run the block benches now, into DIR, at the corner that signoff gives a command
#                  bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_TEMP, SIGNOFF_DIR set;
#                  its `cell` must list ota1 ota2 sc1 sc2 bootsw summer comp clkgen bias), as the model
#                  bench does (scripts/model_params.tcl); DIR/params.txt is written. About 4 minutes
#                  at tt, two ngspice processes at once.
# Inputs:
#   -dc U ?U ...?  the DC inputs in full-scale units (+-1 is +-0.5 V differential), e.g.
#                  -dc -0.5 -0.25 0.1 0.25 0.5; every number after -dc is taken (a list in one
#                  argument, with spaces or commas, also serves); each must lie within -1 .. 1
# Options:
#   -lead N        clocks after reset before the count (default 64)
#   -n N           clocks counted (default 512)
#   -seed N        the noise generator's seed (default 1), the same for every input
#   -off TERM      leave a term of the model out: noise, offset, leak, settle or clip (repeatable);
#                  by default the model runs whole, as the model bench runs it
#   -build DIR     where the model is built and its records written (default: model_run under
#                  $SIGNOFF_DIR when that is set, else build/model_run under the project's root)
#   -help          this text
# The model starts from reset (x1 = x2 = 0) with the input applied, runs lead + n clocks and counts
# the ones of the last n decisions.
#
# Prints `name = value` lines:
#   model_density_TAG = D   # model, ...    for each input, in the order given; TAG is the input as
#                                           written with '-' as 'm' and '.' as 'p' (-0.5 -> m0p5,
#                                           0.25 -> 0p25, 1e-3 -> 1em3)
#   model_input_TAG = U                     the input itself
#   param_NAME = V   # source               the parameters the model ran with
# Bad options, a missing or unreadable parameter file, a parameter that is not a number, a failed
# block run, build or model run: a message on stderr starting 'model_run.tcl:' and exit code 1.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc fail {msg} { puts stderr "model_run.tcl: $msg"; exit 1 }
proc usage {} {
    global here
    set f [open [file join $here model_run.tcl]]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#"} break
        puts [string range $line 2 end]
    }
}

set params_file ""
set blocks_dir ""
set inputs {}
set lead 64
set n 512
set seed 1
set off {}
set build ""
set terms {noise offset leak settle clip}

proc take_value {argv i opt} {
    if {$i >= [llength $argv]} { fail "$opt needs a value" }
    return [lindex $argv $i]
}
proc count_arg {v opt min} {
    if {![string is integer -strict $v] || $v < $min} { fail "$opt must be an integer of at least $min, read '$v'" }
    return $v
}

if {![llength $argv]} { usage; fail "no options given" }
set i 0
while {$i < [llength $argv]} {
    set a [lindex $argv $i]
    incr i
    switch -exact -- $a {
        -params { set params_file [take_value $argv $i $a]; incr i }
        -blocks { set blocks_dir  [take_value $argv $i $a]; incr i }
        -dc {
            set got 0
            while {$i < [llength $argv]} {
                set words [split [string map {, " "} [lindex $argv $i]]]
                set nums {}
                set ok 1
                foreach w $words {
                    if {$w eq ""} continue
                    if {![string is double -strict $w]} { set ok 0; break }
                    lappend nums $w
                }
                if {!$ok || ![llength $nums]} break
                lappend inputs {*}$nums
                incr got
                incr i
            }
            if {!$got} { fail "-dc needs at least one number (full-scale units)" }
        }
        -lead  { set lead [count_arg [take_value $argv $i $a] $a 0]; incr i }
        -n     { set n    [count_arg [take_value $argv $i $a] $a 1]; incr i }
        -seed  { set seed [count_arg [take_value $argv $i $a] $a 0]; incr i }
        -off {
            set t [take_value $argv $i $a]; incr i
            if {$t ni $terms} { fail "-off takes one of: [join $terms {, }]; read '$t'" }
            lappend off $t
        }
        -build { set build [take_value $argv $i $a]; incr i }
        -help - -h { usage; exit 0 }
        default {
            if {[string is double -strict $a]} {
                fail "'$a': give the DC inputs after -dc"
            }
            fail "unknown option '$a' (tclsh scripts/model_run.tcl -help)"
        }
    }
}
if {($params_file eq "") == ($blocks_dir eq "")} { fail "give one of -params FILE or -blocks DIR" }
if {![llength $inputs]} { fail "give the DC inputs with -dc" }
foreach u $inputs {
    if {$u < -1.0 || $u > 1.0} { fail "DC input $u is outside -1 .. 1 (full-scale units)" }
}
set tags {}
foreach u $inputs {
    set tag [string map {- m . p + {}} $u]
    if {$tag in $tags} { fail "DC input $u is given twice" }
    lappend tags $tag
}

source [file join $here model_params.tcl]
source [file join $here model_sim.tcl]

# parameters
if {$params_file ne ""} {
    if {[catch {model_sim::read_params $params_file} p]} { fail $p }
} else {
    if {[catch {model_params::get $blocks_dir} r]} { fail $r }
    set p [lindex $r 1]
}

# build
if {$build eq ""} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set build [file join $::env(SIGNOFF_DIR) model_run]
    } else {
        set build [file join $root build model_run]
    }
}
if {[catch {model_sim::build $build} exe]} { fail $exe }

set extra {}
foreach t $off { lappend extra "+no_$t" }
set offtext [expr {[llength $off] ? ", without [join $off {, }]" : ""}]

foreach u $inputs tag $tags {
    set out [file join $build dc_$tag.txt]
    if {[catch {model_sim::run $exe $p $out +dc=$u +n=$n +lead=$lead +seed=$seed {*}$extra} r]} { fail $r }
    puts [format "model_density_%s = %.6f   # model, DC input %s FS, ones over clocks %d to %d%s" \
              $tag [dict get $r ones_density] $u [expr {$lead + 1}] [expr {$lead + $n}] $offtext]
    puts "model_input_$tag = $u"
}
dict for {k v} $p {
    puts [format "param_%s = %s   # %s" $k [lindex $v 0] [lindex $v 1]]
}
exit 0
