# mod_dc_post.tcl: reads the sampled record that benches/mod_dc.sp wrote (mod_dc.dat) and the
# deck's log (run.log) in $SIGNOFF_DIR, and prints the modulator's figures:
#   ones_density     ones over the 512 decisions that follow the first 64 clocks
#   decoded_input_v  (2 p - 1) x 0.5 V, the DC input that density decodes to
#   input_v          the input as applied at the modulator's pins, vinp - vinn averaged over the
#                    window's grid points (first-landing review L1: printed beside the decoded one)
#   x1_eq_error      rms of (x1[n+1] - x1[n] - k1 (u[n] - 0.5 V (2 v[n] - 1))) / rms of the predicted step
#   x2_eq_error      rms of (x2[n+1] - x2[n] - k2 x1[n]) / rms of k2 x1[n]
#   y_eq_error       rms of (y[n] - (60 u + 480 x1 + 600 x2) / 1140) / rms of the prediction
#   x1_peak_v, x2_peak_v  the largest |x1| and |x2| in the window (differential)
#   cpu_s, points_per_clock, iters_per_point, iters_per_clock  the run's cost from ngspice's rusage in run.log
#                    (first-landing review L4: a whole run within 5 minutes of one thread)
#   decision_errors  clocks where v disagrees with the sign of the summer output while that output
#                    is beyond +-30 mV (about 5 sigma of the comparator's offset): a comparator that
#                    decides wrong, or a latch that loses its decision
# The loop equations are those of architecture section 1 (k1 = 1/4, k2 = 0.4, summer 1 : 8 : 10);
# the three errors answer the second review's case 1 (a dead second integrator or summer path).
# Sampling grid: the deck's .tran step is T/16 and the clock starts at t0 = 8 T, so clock n rises at
# grid index 128 + 16 n; u, x1, x2, y are read at 7/16 T (late in p1, where the summer and the
# comparator take them) and the decision of clock n at 15/16 T (late in p2).
# Exits non-zero, printing why, if a file, a line or a value is missing.

set k1 0.25
set k2 0.4
set vref_d 0.5
set first 64
set count 512
set steps 16
set start_index [expr {8 * $steps}]

proc fail {why} {
    puts "mod_dc_post: $why"
    exit 1
}

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] > 0} { set dir [lindex $argv 0] }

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
foreach key {cpu points tpoints iters} {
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
set s1 0.0; set p1 0.0; set s2 0.0; set p2 0.0; set sy 0.0; set py 0.0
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
    set yp [expr {(60.0 * $u + 480.0 * $x1 + 600.0 * $x2) / 1140.0}]
    set s1 [expr {$s1 + pow($x1next - $x1 - $d1, 2)}]
    set p1 [expr {$p1 + $d1 * $d1}]
    set s2 [expr {$s2 + pow($x2next - $x2 - $d2, 2)}]
    set p2 [expr {$p2 + $d2 * $d2}]
    set sy [expr {$sy + pow($y - $yp, 2)}]
    set py [expr {$py + $yp * $yp}]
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
puts [format "x1_peak_v = %.4f" $x1peak]
puts [format "x2_peak_v = %.4f" $x2peak]
puts "decision_errors = $wrong"
# the clock count of the run: 8 ramp periods, then the rows' 577 clocks
set clocks [expr {8 + $first + $count + 1}]
puts [format "cpu_s = %.1f" $use(cpu)]
puts [format "points_per_clock = %.1f" [expr {double($use(points)) / $clocks}]]
puts [format "iters_per_point = %.2f" [expr {double($use(iters)) / max(1, $use(tpoints))}]]
puts [format "iters_per_clock = %.1f" [expr {double($use(iters)) / $clocks}]]
