# model_sim.tcl: builds and runs the real-number model (model/gridsense_model.sv under its testbench
# model/gridsense_model_tb.sv) in Verilator, for benches/model.tcl and scripts/model_run.tcl.
#
#   model_sim::build DIR            Verilator --binary into DIR/obj (one make job, no -march flags);
#                                   returns the executable's path
#   model_sim::run EXE PARAMS OUT ARGS
#                                   runs EXE with the parameters PARAMS (a dict NAME -> {value source},
#                                   as model_params::derive or model_sim::read_params gives) as plusargs,
#                                   the record written to OUT, and ARGS (more plusargs: +dc=, +amp=,
#                                   +bin=, +n=, +lead=, +seed=, +no_noise ...); returns a dict of the
#                                   testbench's `name = value` lines
#   model_sim::read_params FILE     reads a params.txt that model_params::get wrote (name = value   # source)
#
# The testbench runs 2^16 clocks in well under a second once built; the build takes about 10 s. The same
# sources under Icarus (iverilog -g2012) gave an identical record for the -6 dBFS sine (checked while
# the model was written), but Icarus takes about 2 s for 2^16 clocks, so the benches use Verilator.
# Every proc stops its caller with an error when a tool fails or a figure is missing or not a number.

namespace eval model_sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the parameters the testbench requires, in the order model_params::derive gives them
    variable names {a1_db a2_db x1_lim_v x2_lim_v tau_ns sr_v_per_us t_tr_ns vn_uvrms
                    summer_atten w1 w2 vos_mv}
}

proc model_sim::build {dir} {
    variable root
    if {[auto_execok verilator] eq ""} { error "model_sim: verilator is not on PATH" }
    file mkdir $dir
    set sv [list [file join $root model gridsense_model.sv] [file join $root model gridsense_model_tb.sv]]
    foreach f $sv { if {![file readable $f]} { error "model_sim: no source $f" } }
    set log [file join $dir verilator.log]
    if {[catch {exec verilator --binary -j 1 -Wall --top-module gridsense_model_tb \
                    -Mdir [file join $dir obj] {*}$sv >& $log} e]} {
        error "model_sim: verilator failed ($e), see $log"
    }
    set exe [file join $dir obj Vgridsense_model_tb]
    if {![file executable $exe]} { error "model_sim: verilator made no $exe, see $log" }
    return $exe
}

proc model_sim::check_params {p} {
    variable names
    foreach n $names {
        if {![dict exists $p $n]} { error "model_sim: parameter $n is missing" }
        set v [lindex [dict get $p $n] 0]
        if {![string is double -strict $v]} { error "model_sim: parameter $n = '$v' is not a number" }
    }
}

proc model_sim::run {exe p out args} {
    variable names
    check_params $p
    set pa {}
    foreach n $names { lappend pa "+$n=[lindex [dict get $p $n] 0]" }
    if {[catch {exec $exe {*}$pa +out=$out {*}$args 2>@1} text]} {
        error "model_sim: the model run failed: $text"
    }
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> n v]} {
            if {![string is double -strict $v]} { error "model_sim: the model printed $n = '$v'" }
            dict set res $n $v
        }
    }
    foreach n {ones_density x1_peak x2_peak x1_peak_v x2_peak_v x1_clipped_clocks x2_clipped_clocks} {
        if {![dict exists $res $n]} { error "model_sim: the model printed no $n:\n$text" }
    }
    if {![file readable $out]} { error "model_sim: the model wrote no record $out" }
    return $res
}

proc model_sim::read_params {file} {
    variable names
    if {![file readable $file]} { error "model_sim: no parameter file $file" }
    set f [open $file]; set text [read $f]; close $f
    set p {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set s [string trim $line]
        if {$s eq "" || [string index $s 0] eq "#"} continue
        if {![regexp {^(\w+) = (\S+)(?:\s+#\s*(.*))?$} $s -> n v src]} {
            error "model_sim: $file line $lineno is not 'name = value   # source': '$s'"
        }
        dict set p $n [list $v $src]
    }
    check_params $p
    return $p
}
