# test_mod_dc_post.tcl: benches/mod_dc_post.tcl on sampled records written here from the loop
# equations (architecture section 1), one per line of tests/cases/mod_dc_post.cases. The records
# have the layout that benches/mod_dc.sp writes: a header, then time dout u x1 x2 y on a T/16 grid,
# the clock starting at grid index 128, values taken at 7/16 T, decisions visible from 8/16 T on.
# The summer output y is written as the post script expects it at the case's corner: the summer's
# measured attenuation there (the post script prints it: --summer-atten CORNER) times the weights'
# sum, so a right summer reads no error and a summer whose weights are off reads their error.
set root [file normalize [file join [file dirname [info script]] ..]]
set post [file join $root benches mod_dc_post.tcl]
set tmp [file join $root build tests mod_dc_post]
file mkdir $tmp

proc write_record {dir loop fs_in atten} {
    set k1 0.25; set k2 0.4; set vdd 1.2
    set u [expr {$fs_in * 0.5}]
    set x1 0.0; set x2 0.0
    set clocks 600
    # the summer's weights (fF of an ideal 1140 fF summer): right, or off by 5 % (deliberate cases)
    switch $loop {
        wu5     { set w {63.0 480.0 600.0} }
        wx1_5   { set w {60.0 456.0 600.0} }
        wx2_5   { set w {60.0 480.0 630.0} }
        all5    { set w {57.0 456.0 570.0} }
        default { set w {60.0 480.0 600.0} }
    }
    lassign $w wu w1 w2
    for {set n 0} {$n < $clocks} {incr n} {
        switch $loop {
            x2dead { set x2 0.0 }
        }
        if {$loop eq "sumx2dead"} { set w2 0.0 }
        # the loop decides on the summer as it is (its sign is the ideal y's for right weights)
        set ys [expr {$atten * ($wu * $u + $w1 * $x1 + $w2 * $x2) / 1140.0}]
        set v [expr {$ys > 0 ? 1 : 0}]
        if {$loop eq "flipped" && $n % 50 == 0 && abs($ys) > 0.03} { set v [expr {1 - $v}] }
        set per($n) [list $x1 $x2 $ys $v]
        set x1next [expr {$x1 + $k1 * ($u - 0.5 * (2 * $v - 1))}]
        if {$loop ne "x2dead"} { set x2 [expr {$x2 + $k2 * $x1}] }
        set x1 $x1next
    }
    set step [expr {488.28125e-9 / 16}]
    set rows [expr {128 + 578 * 16}]
    if {$loop eq "truncated"} { set rows [expr {128 + 300 * 16}] }
    set fh [open [file join $dir mod_dc.dat] w]
    puts $fh " time v(dout) u x1 x2 y"
    for {set i 0} {$i < $rows} {incr i} {
        set n [expr {($i - 128) / 16}]
        set ph [expr {($i - 128) % 16}]
        if {$i < 128} {
            set vals {0 0 0 0}; set d 0
        } else {
            set vals $per($n)
            if {$ph >= 8} { set d [lindex $per($n) 3] } elseif {$n >= 1} { set d [lindex $per([expr {$n-1}]) 3] } else { set d 0 }
        }
        puts $fh [format " %.7e %.7e %.7e %.7e %.7e %.7e" [expr {$i * $step}] [expr {$d * $vdd}] $u \
            [lindex $vals 0] [lindex $vals 1] [lindex $vals 2]]
    }
    close $fh
    set fh [open [file join $dir run.log] w]
    puts $fh "vdd_v = $vdd"
    # where the transient ended (the deck prints it): a stopped run ends early
    puts $fh [expr {$loop eq "stopped" ? "tran_end_us = 120.5" : "tran_end_us = 285.64453125"}]
    # ngspice's rusage lines as the deck's 'rusage all' prints them (made-up counts)
    if {$loop ne "norusage"} {
        puts $fh "Transient iterations = 2340000"
        puts $fh "Transient timepoints = 117000"
        puts $fh "Accepted timepoints = 105300"
        puts $fh "Rejected timepoints = 11700"
        puts $fh "Total analysis time (seconds) = 612.5"
    }
    close $fh
}

set fh [open [file join $root tests cases mod_dc_post.cases]]
set lines [split [read $fh] \n]
close $fh
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex $line 0]; set loop [lindex $line 1]; set fs_in [lindex $line 2]
    set corner [lindex $line 3]
    set checks [lrange $line 4 end]
    set dir [file join $tmp $name]
    file mkdir $dir
    # the attenuation the post script takes at this corner; '-' gives no corner (and a = 1)
    set atten 1.0
    if {$corner ne "-"} {
        if {[catch {exec tclsh $post --summer-atten $corner} probe] || ![regexp {^summer_atten = (\S+)$} $probe -> atten]} {
            puts "not ok mod_dc_post_$name: no attenuation for corner $corner: $probe"
            continue
        }
    }
    write_record $dir $loop $fs_in $atten
    # the env's corner (signoff's) is not used here: the case's corner is the second argument
    unset -nocomplain ::env(SIGNOFF_CORNER)
    if {$corner eq "-"} {
        set status [catch {exec tclsh $post $dir 2>@1} out]
    } else {
        set status [catch {exec tclsh $post $dir $corner 2>@1} out]
    }
    if {$checks eq "error"} {
        if {$status != 0} { puts "ok mod_dc_post_$name" } else { puts "not ok mod_dc_post_$name: exited 0 on a short record" }
        continue
    }
    if {$status != 0} { puts "not ok mod_dc_post_$name: [string map {\n { }} $out]"; continue }
    array unset fig
    foreach l [split $out \n] { if {[regexp {^(\w+) = (\S+)$} $l -> k v]} { set fig($k) $v } }
    set why ""
    foreach {figure op value} $checks {
        if {![info exists fig($figure)]} { append why " $figure not printed;"; continue }
        set got $fig($figure)
        switch -- $op {
            "<" { set good [expr {$got < $value}] }
            ">" { set good [expr {$got > $value}] }
            "~" { set good [expr {abs($got - $value) <= 0.002}] }
            default { set good 0; append why " unknown operator $op;" }
        }
        if {!$good} { append why " $figure = $got, wanted $op $value;" }
    }
    if {$why eq ""} { puts "ok mod_dc_post_$name" } else { puts "not ok mod_dc_post_$name:$why" }
}
