# model_params.tcl: the real-number model's parameters from the block runs at one corner.
#
# Sourced by benches/model.tcl and scripts/model_run.tcl. It runs the committed block
# benches, not copies of them: each deck in benches/ is written into a folder of its own with the
# corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST included after its title line ($ROOT set to the
# project's root), run in ngspice, and its `name = value` lines read; the noise bench's own script
# (benches/noise.tcl) is run with SIGNOFF_DIR pointing at a folder of its own. The runs:
#   ota1_dc       dc_gain_db, swing_v         ota1's DC gain and output range, in-circuit loads
#   ota2_dc       dc_gain_db, swing_v         the same for ota2
#   integ1_step   step_v, t10_ns, linear_ns, slew_v_per_us   the first integrator's largest step
#   clkgen_timing p2_high_ns                  the transfer phase's length
#   summer_gain   summer_atten, w1_ratio, w2_ratio           the summer with its comparator load
#   noise         input_noise_uvrms           in-band input-referred noise (.noise estimate plus kT/C)
# integ1_step (the longest) runs beside the others: at most two ngspice processes at once, one
# thread each.
#
# Parameters derived from them (model_params::derive), each named with its source:
#   a1_db        = ota1_dc.dc_gain_db
#   a2_db        = ota2_dc.dc_gain_db
#   x1_lim_v     = ota1_dc.swing_v            (where the incremental gain has fallen to 40 dB)
#   x2_lim_v     = ota2_dc.swing_v
#   tau_ns       = integ1_step.linear_ns / ln(200)   linear_ns spans the 10 % point to the 0.05 % point,
#                                             ln(0.1 / 0.0005) time constants
#   sr_v_per_us  the slew rate with which slew-then-exponential settling (tau_ns) of the bench's step
#                (integ1_step.step_v) reaches its 10 % point at integ1_step.t10_ns: the model then
#                reproduces the bench's t10_ns and settle_ns (the wrong-way jump at the start of the
#                transfer is folded into this effective rate). integ1_step.slew_v_per_us is the peak
#                rate of the output, that of the jump itself (90.3 V/us at tt against the fitted 4.52,
#                `signoff sim signoff/gridsense.toml model --corner tt`), so it is not used; where the
#                bench's step shows no slewing (t10 within ln(10) tau) the model takes it, as the step
#                then settles linearly anyway.
#   t_tr_ns      = clkgen_timing.p2_high_ns
#   vn_uvrms     = noise.input_noise_uvrms    at the corner's own temperature
#   summer_atten, w1, w2 = summer_gain.summer_atten, summer_gain.w1_ratio, summer_gain.w2_ratio
#   vos_mv       = 20, the comparator's 3-sigma offset budget (architecture section 3), not a run
# Every proc stops the caller with an error when a run fails or a figure is missing or not a number.

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the comparator's 3-sigma offset budget at its input, mV (architecture section 3)
    variable vos_budget_mv 20.0
    # ngspice start-up file beside each deck: one thread, the kit's compiled device models, and signoff's
    # print settings (no reference value, 10 digits), as in signoff's own start-up file
    variable spiceinit {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10}
    variable osdi {mosvar psp103 psp103_nqs r3_cmc}
}

# The environment signoff gives a command bench, checked.
proc model_params::env {} {
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists ::env($v)]} { error "model_params: $v is not set" }
    }
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($v)]} { error "model_params: $v ($::env($v)) is not readable" }
    }
}

proc model_params::write_spiceinit {dir} {
    variable spiceinit
    variable osdi
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set f [open [file join $dir .spiceinit] w]
    puts $f $spiceinit
    foreach o $osdi { puts $f "osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi" }
    close $f
}

# Writes the committed deck benches/BENCH.sp into DIR/BENCH/run.sp with the corner's header and
# netlist after its title line; returns the folder.
proc model_params::deck {bench dir} {
    variable root
    set src [file join $root benches $bench.sp]
    if {![file readable $src]} { error "model_params: no deck $src" }
    set f [open $src]; set text [read $f]; close $f
    set lines [split $text \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set rdir [file join $dir $bench]
    file mkdir $rdir
    write_spiceinit $rdir
    set f [open [file join $rdir run.sp] w]
    puts $f [lindex $lines 0]
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    puts $f $body
    close $f
    return $rdir
}

# The command line that runs a deck folder's run.sp into its run.log.
proc model_params::ngspice_cmd {rdir} {
    return [list sh -c "cd '$rdir' && ngspice -b run.sp > run.log 2>&1"]
}

# Reads NAMES from a log's `name = value` lines (the last value of each); every one must be a number.
proc model_params::figures {log names what} {
    set f [open $log]; set text [read $f]; close $f
    if {[regexp -line {^Error[: ].*$} $text err]} { error "model_params: $what: ngspice said '$err' (see $log)" }
    set res {}
    foreach n $names {
        set vals [regexp -all -inline -line "^$n = (\\S+)\\s*$" $text]
        if {![llength $vals]} { error "model_params: $what: no '$n = ...' line in $log" }
        set val [lindex $vals end]
        if {![string is double -strict $val]} { error "model_params: $what: $n = '$val' is not a number ($log)" }
        dict set res $n $val
    }
    return $res
}

# Runs the block benches at the corner into DIR; returns a dict BENCH.FIGURE -> value.
proc model_params::run_blocks {dir} {
    variable root
    env
    file mkdir $dir
    set want {
        ota1_dc       {dc_gain_db swing_v}
        ota2_dc       {dc_gain_db swing_v}
        clkgen_timing {p2_high_ns}
        summer_gain   {summer_atten w1_ratio w2_ratio}
    }
    # integ1_step in the background, the others one after another beside it
    set sdir [deck integ1_step $dir]
    set bg [open "|[ngspice_cmd $sdir] 2>@1" r]
    set figs {}
    set err ""
    foreach {bench names} $want {
        set rdir [deck $bench $dir]
        if {[catch {exec {*}[ngspice_cmd $rdir]} e]} {
            set err "model_params: ngspice failed on $bench ($e), see $rdir/run.log"
            break
        }
        if {[catch {figures [file join $rdir run.log] $names $bench} r]} { set err $r; break }
        dict for {n v} $r { dict set figs $bench.$n $v }
    }
    if {$err eq ""} {
        # the noise bench's own script, in a folder of its own
        set ndir [file join $dir noise]
        file mkdir $ndir
        set save $::env(SIGNOFF_DIR)
        set ::env(SIGNOFF_DIR) $ndir
        # noise.tcl starts in the project's root, as signoff starts it
        set st [catch {exec sh -c "cd '$root' && tclsh benches/noise.tcl" 2>@1} out]
        set ::env(SIGNOFF_DIR) $save
        set f [open [file join $ndir noise.out] w]; puts $f $out; close $f
        if {$st} {
            set err "model_params: benches/noise.tcl failed: $out"
        } elseif {[catch {figures [file join $ndir noise.out] {input_noise_uvrms} noise} r]} {
            set err $r
        } else {
            dict set figs noise.input_noise_uvrms [dict get $r input_noise_uvrms]
        }
    }
    # wait for integ1_step whatever happened, so that no run is left behind
    if {[catch {close $bg} e] && $err eq ""} {
        set err "model_params: ngspice failed on integ1_step ($e), see $sdir/run.log"
    }
    if {$err ne ""} { error $err }
    set r [figures [file join $sdir run.log] {step_v t10_ns linear_ns settle_ns slew_v_per_us} integ1_step]
    dict for {n v} $r { dict set figs integ1_step.$n $v }
    return $figs
}

# The slew rate (V/us) with which slew-then-exponential settling (time constant tau_ns) of a step
# step_v reaches 10 % of the step at t10_ns. With r = SR tau / |step|, the time to the 10 % point is
#   r >= 1:        tau ln 10                         (linear from the start: no slewing seen)
#   0.1 < r < 1:   tau (1/r - 1 + ln(10 r))          (slewing, then exponential)
#   r <= 0.1:      0.9 |step| / SR                   (still slewing at the 10 % point)
# Returns {} where t10_ns is within tau ln 10 (the bench shows no slewing).
proc model_params::slew_from_t10 {step_v t10_ns tau_ns} {
    set s [expr {abs($step_v)}]
    set q [expr {$t10_ns / $tau_ns}]
    if {$s <= 0 || $tau_ns <= 0 || $t10_ns <= 0} { error "model_params: step $step_v V, t10 $t10_ns ns, tau $tau_ns ns: cannot fit a slew rate" }
    if {$q <= log(10.0)} { return {} }
    if {$q >= 9.0} { return [expr {0.9 * $s / ($t10_ns * 1e-3)}] }
    # f(r) = 1/r - 1 + ln(10 r) falls from 9 at r = 0.1 to ln 10 at r = 1: bisection
    set lo 0.1; set hi 1.0
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($lo + $hi) / 2.0}]
        if {1.0 / $m - 1.0 + log(10.0 * $m) > $q} { set lo $m } else { set hi $m }
    }
    set r [expr {($lo + $hi) / 2.0}]
    return [expr {$r * $s / ($tau_ns * 1e-3)}]
}

# The model's parameters from the block figures: a dict NAME -> {value source}.
proc model_params::derive {figs} {
    variable vos_budget_mv
    foreach k {ota1_dc.dc_gain_db ota2_dc.dc_gain_db ota1_dc.swing_v ota2_dc.swing_v
               integ1_step.step_v integ1_step.t10_ns integ1_step.linear_ns integ1_step.slew_v_per_us
               clkgen_timing.p2_high_ns noise.input_noise_uvrms
               summer_gain.summer_atten summer_gain.w1_ratio summer_gain.w2_ratio} {
        if {![dict exists $figs $k]} { error "model_params: figure $k is missing" }
    }
    set tau [expr {[dict get $figs integ1_step.linear_ns] / log(0.1 / 0.0005)}]
    set sr [slew_from_t10 [dict get $figs integ1_step.step_v] [dict get $figs integ1_step.t10_ns] $tau]
    if {$sr eq ""} {
        set sr [dict get $figs integ1_step.slew_v_per_us]
        set srsrc "integ1_step.slew_v_per_us (the step settles linearly)"
    } else {
        set srsrc "fit: slew then tau_ns reaches integ1_step.t10_ns on integ1_step.step_v"
    }
    set p {}
    dict set p a1_db        [list [dict get $figs ota1_dc.dc_gain_db] ota1_dc.dc_gain_db]
    dict set p a2_db        [list [dict get $figs ota2_dc.dc_gain_db] ota2_dc.dc_gain_db]
    dict set p x1_lim_v     [list [dict get $figs ota1_dc.swing_v] ota1_dc.swing_v]
    dict set p x2_lim_v     [list [dict get $figs ota2_dc.swing_v] ota2_dc.swing_v]
    dict set p tau_ns       [list [format %.6g $tau] "integ1_step.linear_ns / ln(200)"]
    dict set p sr_v_per_us  [list [format %.6g $sr] $srsrc]
    dict set p t_tr_ns      [list [dict get $figs clkgen_timing.p2_high_ns] clkgen_timing.p2_high_ns]
    dict set p vn_uvrms     [list [dict get $figs noise.input_noise_uvrms] "noise.input_noise_uvrms at $::env(SIGNOFF_TEMP) C"]
    dict set p summer_atten [list [dict get $figs summer_gain.summer_atten] summer_gain.summer_atten]
    dict set p w1           [list [dict get $figs summer_gain.w1_ratio] summer_gain.w1_ratio]
    dict set p w2           [list [dict get $figs summer_gain.w2_ratio] summer_gain.w2_ratio]
    dict set p vos_mv       [list $vos_budget_mv "the comparator's 3-sigma offset budget (architecture section 3)"]
    return $p
}

# Runs the blocks into DIR, derives the parameters, writes DIR/params.txt (name = value, then the
# source) and DIR/blocks.txt (every block figure read); returns {figs params}.
proc model_params::get {dir} {
    set figs [run_blocks $dir]
    set p [derive $figs]
    set f [open [file join $dir blocks.txt] w]
    dict for {k v} $figs { puts $f "$k = $v" }
    close $f
    set f [open [file join $dir params.txt] w]
    puts $f "# the real-number model's parameters at corner $::env(SIGNOFF_CORNER) ($::env(SIGNOFF_TEMP) C), from the block runs in this folder"
    dict for {k v} $p { puts $f [format "%s = %s   # %s" $k [lindex $v 0] [lindex $v 1]] }
    close $f
    return [list $figs $p]
}
