# mod_dc_post.tcl: reads the sampled record that benches/mod_dc.sp wrote (mod_dc.dat) and the
# deck's log (run.log) in $SIGNOFF_DIR, and prints the modulator's figures:
#   ones_density     ones over the 512 decisions that follow the first 64 clocks
#   decoded_input_v  (2 p - 1) x 0.5 V, the DC input that density decodes to
#   input_v          the input as applied at the modulator's pins, vinp - vinn averaged over the
#                    window's grid points (first-landing review L1: printed beside the decoded one)
#   x1_eq_error      rms of (x1[n+1] - x1[n] - k1 (u[n] - 0.5 V (2 v[n] - 1))) / rms of the predicted step
#   x2_eq_error      rms of (x2[n+1] - x2[n] - k2 x1[n]) / rms of k2 x1[n]
#   y_eq_error       rms of (y[n] - a (60 u + 480 x1 + 600 x2) / 1140) / rms of the prediction, with a
#                    the summer's measured attenuation at the run's corner (below; first-landing
#                    review L8: the comparator's inputs and the wire on the tops make the real gain lower)
#   summer_atten     the a that y_eq_error took
#   y_eq_error_unscaled  the same error against the ideal scale (a = 1), as the row read before L8
#   y_fit_w_u, y_fit_w_x1, y_fit_w_x2  the summer's weights fitted to y by least squares (y = g_u u +
#                    g_x1 x1 + g_x2 x2, no constant), each as g x 1140 / a: 60, 480 and 600 fF for a
#                    right summer. At a DC input u is constant, so y_fit_w_u also takes any offset of y.
#   x1_peak_v, x2_peak_v  the largest |x1| and |x2| in the window (differential)
#   cpu_s, points_per_clock, iters_per_point, iters_per_clock, rejected_share  the run's cost from
#                    ngspice's rusage in run.log (rejected_share: rejected over all points tried)
#                    (first-landing review L4: a whole run within 5 minutes of one thread)
#   decision_errors  clocks where v disagrees with the sign of the summer output while that output
#                    is beyond +-30 mV (about 5 sigma of the comparator's offset): a comparator that
#                    decides wrong, or a latch that loses its decision
# The loop equations are those of architecture section 1 (k1 = 1/4, k2 = 0.4, summer 1 : 8 : 10);
# the three errors answer the second review's case 1 (a dead second integrator or summer path).
# Sampling grid: the deck's .tran step is T/16 and the clock starts at t0 = 8 T, so clock n rises at
# grid index 128 + 16 n; u, x1, x2, y are read at 7/16 T (late in p1, where the summer and the
# comparator take them) and the decision of clock n at 15/16 T (late in p2).
# Exits non-zero, printing why, if a file, a line or a value is missing, or if no attenuation is
# known for the run's corner.
# Usage: tclsh mod_dc_post.tcl ?DIR? ?CORNER?  (signoff gives neither: $SIGNOFF_DIR, $SIGNOFF_CORNER);
#        tclsh mod_dc_post.tcl --summer-atten CORNER  prints the attenuation taken at CORNER.

set k1 0.25
set k2 0.4
set vref_d 0.5
set first 64
set count 512
set steps 16
set start_index [expr {8 * $steps}]

# The summer's attenuation a: y over the ideal (60 u + 480 x1 + 600 x2) / 1140, measured on the
# summer cell with its real loads (the comparator's inputs and gridsense_mod's 20 fF on each top) by
# benches/summer_gain.sp, figure summer_atten, from these runs of 2026-12-24 (one each):
#   signoff sim signoff/gridsense.toml summer_gain --corner C   (C = tt, ss_cold, ff_hot)
# The gain from u, x1 and x2 alone agreed to 1e-4 at each corner (atten_u, atten_x1, atten_x2).
# A mismatch sample takes its corner's value; a run at another supply or temperature (--at) too.
array set summer_atten_of {tt 0.94442 ss_cold 0.94982 ff_hot 0.93763}

proc fail {why} {
    puts "mod_dc_post: $why"
    exit 1
}

if {[lindex $argv 0] eq "--summer-atten"} {
    set corner [lindex $argv 1]
    if {![info exists summer_atten_of($corner)]} { fail "no summer attenuation for corner '$corner'" }
    puts "summer_atten = $summer_atten_of($corner)"
    exit 0
}

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] > 0} { set dir [lindex $argv 0] }
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
if {[llength $argv] > 1} { set corner [lindex $argv 1] }
if {![info exists summer_atten_of($corner)]} {
    fail "no measured summer attenuation for corner '$corner' (benches/summer_gain.sp gives it)"
}
set atten $summer_atten_of($corner)

# the supply of the run, for the logic threshold of dout
if {[catch {open [file join $dir run.log]} fh]} { fail "no run.log in $dir" }
set vdd ""
array set use {}
while {[gets $fh line] >= 0} {
    if {[regexp {^vdd_v = ([-+0-9.eE]+)\s*$} $line -> value]} { set vdd $value }
    if {[regexp {^tran_end_us = ([-+0-9.eE]+)\s*$} $line -> value]} { set tend $value }
    foreach {key pattern} {
        cpu {^Total analysis time \(seconds\) = ([-+0-9.eE]+)}
        points {^Accepted timepoints = ([0-9]+)}
        tpoints {^Transient timepoints = ([0-9]+)}
        iters {^Transient iterations = ([0-9]+)}
        rejected {^Rejected timepoints = ([0-9]+)}
    } {
        if {[regexp $pattern $line -> value]} { set use($key) $value }
    }
}
close $fh
if {$vdd eq ""} { fail "run.log has no line vdd_v" }
# the transient must have reached the window's end (8 ramp periods, 64 + 512 + 1 clocks)
set tneed [expr {(8 + $first + $count + 1) * 488.28125e-3}]
if {![info exists tend]} { fail "run.log has no line tran_end_us" }
if {$tend < $tneed - 1e-3} { fail "the transient stopped at $tend us, before the window's end at $tneed us" }
foreach key {cpu points tpoints iters rejected} {
    if {![info exists use($key)]} { fail "run.log has no rusage line for $key" }
}

if {[catch {open [file join $dir mod_dc.dat]} fh]} { fail "no mod_dc.dat in $dir" }
gets $fh header
set rows {}
while {[gets $fh line] >= 0} {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[llength $line] != 6} { fail "mod_dc.dat: unparsed line '$line'" }
    foreach value $line {
        if {![string is double -strict $value]} { fail "mod_dc.dat: unparsed value '$value'" }
    }
    lappend rows $line
}
close $fh
set need [expr {$start_index + ($first + $count + 1) * $steps}]
if {[llength $rows] < $need} { fail "mod_dc.dat has [llength $rows] rows, the window needs $need" }

# columns: time dout u x1 x2 y
proc sample {n phase col} {
    global rows start_index steps
    return [lindex $rows [expr {$start_index + $n * $steps + $phase}] $col]
}

set ones 0
set s1 0.0; set p1 0.0; set s2 0.0; set p2 0.0; set sy 0.0; set py 0.0; set syi 0.0; set pyi 0.0
# normal equations of the weights' fit: sums of products of (u, x1, x2) and of each with y
foreach a {0 1 2} { set sxy($a) 0.0; foreach b {0 1 2} { set sxx($a,$b) 0.0 } }
set x1peak 0.0; set x2peak 0.0
set usum 0.0; set ucount 0
set wrong 0
for {set n $first} {$n < $first + $count} {incr n} {
    set v [expr {[sample $n 15 1] > $vdd / 2.0 ? 1 : 0}]
    incr ones $v
    set u [sample $n 7 2]
    set x1 [sample $n 7 3]
    set x2 [sample $n 7 4]
    set y [sample $n 7 5]
    set x1next [sample [expr {$n + 1}] 7 3]
    set x2next [sample [expr {$n + 1}] 7 4]
    set d1 [expr {$k1 * ($u - $vref_d * (2 * $v - 1))}]
    set d2 [expr {$k2 * $x1}]
    set ypi [expr {(60.0 * $u + 480.0 * $x1 + 600.0 * $x2) / 1140.0}]
    set yp [expr {$atten * $ypi}]
    set xs [list $u $x1 $x2]
    foreach a {0 1 2} {
        set sxy($a) [expr {$sxy($a) + [lindex $xs $a] * $y}]
        foreach b {0 1 2} { set sxx($a,$b) [expr {$sxx($a,$b) + [lindex $xs $a] * [lindex $xs $b]}] }
    }
    set s1 [expr {$s1 + pow($x1next - $x1 - $d1, 2)}]
    set p1 [expr {$p1 + $d1 * $d1}]
    set s2 [expr {$s2 + pow($x2next - $x2 - $d2, 2)}]
    set p2 [expr {$p2 + $d2 * $d2}]
    set sy [expr {$sy + pow($y - $yp, 2)}]
    set py [expr {$py + $yp * $yp}]
    set syi [expr {$syi + pow($y - $ypi, 2)}]
    set pyi [expr {$pyi + $ypi * $ypi}]
    if {abs($y) > 0.030 && ($y > 0) != $v} { incr wrong }
    for {set ph 0} {$ph < $steps} {incr ph} {
        set usum [expr {$usum + [sample $n $ph 2]}]
        incr ucount
    }
    set x1peak [expr {max($x1peak, abs($x1))}]
    set x2peak [expr {max($x2peak, abs($x2))}]
}
foreach {name num den} [list x1 $s1 $p1 x2 $s2 $p2 y $sy $py] {
    if {$den <= 0} { fail "the predicted $name never moves: no error can be formed" }
}
set density [expr {double($ones) / $count}]
puts [format "ones_density = %.6f" $density]
puts [format "decoded_input_v = %.6f" [expr {(2.0 * $density - 1.0) * $vref_d}]]
puts [format "input_v = %.6f" [expr {$usum / $ucount}]]
puts [format "x1_eq_error = %.4f" [expr {sqrt($s1 / $p1)}]]
puts [format "x2_eq_error = %.4f" [expr {sqrt($s2 / $p2)}]]
puts [format "y_eq_error = %.4f" [expr {sqrt($sy / $py)}]]
puts [format "summer_atten = %.5f" $atten]
puts [format "y_eq_error_unscaled = %.4f" [expr {sqrt($syi / $pyi)}]]
# the weights' fit: solve the 3 x 3 normal equations by Cramer's rule
proc det3 {m} {
    lassign $m a b c d e f g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}
set m {}
foreach a {0 1 2} { foreach b {0 1 2} { lappend m $sxx($a,$b) } }
set d [det3 $m]
set scale 0.0
foreach a {0 1 2} { set scale [expr {max($scale, $sxx($a,$a))}] }
if {abs($d) <= 1e-9 * pow($scale, 3)} {
    puts "mod_dc_post: u, x1 and x2 are collinear over the window: no weights fitted"
} else {
    foreach col {0 1 2} name {u x1 x2} {
        set mc $m
        foreach row {0 1 2} { lset mc [expr {3 * $row + $col}] $sxy($row) }
        set g [expr {[det3 $mc] / $d}]
        puts [format "y_fit_w_%s = %.2f" $name [expr {$g * 1140.0 / $atten}]]
    }
}
puts [format "x1_peak_v = %.4f" $x1peak]
puts [format "x2_peak_v = %.4f" $x2peak]
puts "decision_errors = $wrong"
# the clock count of the run: 8 ramp periods, then the rows' 577 clocks
set clocks [expr {8 + $first + $count + 1}]
puts [format "cpu_s = %.1f" $use(cpu)]
puts [format "points_per_clock = %.1f" [expr {double($use(points)) / $clocks}]]
puts [format "iters_per_point = %.2f" [expr {double($use(iters)) / max(1, $use(tpoints))}]]
puts [format "iters_per_clock = %.1f" [expr {double($use(iters)) / $clocks}]]
# rejected_share: rejected over all time points tried (ngspice counts both in Transient timepoints)
puts [format "rejected_share = %.3f" [expr {double($use(rejected)) / max(1, $use(tpoints))}]]
