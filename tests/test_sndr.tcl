# test_sndr.tcl: scripts/sndr.tcl on records written here, one per line of tests/cases/sndr.cases
# (the cases and what each must show are described there). Prints 'ok NAME' or 'not ok NAME: why'
# for each case and exits 1 if any failed.
#   tclsh tests/test_sndr.tcl ?GROUP ...?   only the cases of those groups (known comb idle bits error)
set root [file normalize [file join [file dirname [info script]] ..]]
set sndr [file join $root scripts sndr.tcl]
set tmp [file join $root build tests sndr]
file mkdir $tmp
set groups $argv

set N 65536
set lead 100
set pi 3.14159265358979323846
# the window's coefficients (4-term Blackman-Harris: a0, a1/2, a2/2, a3/2, the weights of a coherent
# tone's centre bin and its neighbours) and each bin's share of the tone's power
set wc {0.35875 0.24414500 0.07064 0.00584}
set Q [expr {[lindex $wc 0]**2 + 2*([lindex $wc 1]**2 + [lindex $wc 2]**2 + [lindex $wc 3]**2)}]
proc share {d} {
    global wc Q
    return [expr {[lindex $wc [expr {abs($d)}]]**2 / $Q}]
}

# sin(2 pi m / N) by table: every tone here is coherent, phase index (k i) mod N
set sintab {}
for {set m 0} {$m < $N} {incr m} { lappend sintab [expr {sin(2.0*$pi*$m/$N)}] }
proc tone_add {xname amp k phase} {
    upvar $xname x
    global N lead sintab
    set ph [expr {int(round($phase*$N)) % $N}]
    set tot [expr {$N + $lead}]
    for {set i 0} {$i < $tot} {incr i} {
        lset x $i [expr {[lindex $x $i] + $amp*[lindex $sintab [expr {($k*$i + $ph) % $N}]]}]
    }
}
proc zeros {} {
    global N lead
    return [lrepeat [expr {$N + $lead}] 0.0]
}
proc write_real {file x} {
    set f [open $file w]
    foreach v $x { puts $f [format %.17g $v] }
    close $f
}
# runs the script; returns {status dict-of-figures stderr}
proc run_sndr {args} {
    global sndr
    set status [catch {exec tclsh $sndr {*}$args} out opts]
    set r {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set r $k $v }
    }
    return [list $status $r $out]
}
proc fig {r k} {
    if {![dict exists $r $k]} { error "no $k printed" }
    return [dict get $r $k]
}

set failed 0
proc ok {name} { puts "ok $name" }
proc notok {name why} { global failed; incr failed; puts "not ok $name: $why" }

# uniform samples in [0, 1) from splitmix64 (Tcl's own rand is a multiplicative congruential
# generator: its streams for seeds 1 and 2 are multiples of each other, and Box-Muller on its
# consecutive pairs is known to be poor)
set rng 0
proc urand {} {
    global rng
    set m 0xFFFFFFFFFFFFFFFF
    set rng [expr {($rng + 0x9E3779B97F4A7C15) & $m}]
    set z $rng
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $m}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $m}]
    set z [expr {$z ^ ($z >> 31)}]
    return [expr {($z >> 11) / 9007199254740992.0}]
}

# one record of the known cases: a sine of amplitude a on bin 67, white Gaussian noise of standard
# deviation sigma (Box-Muller on splitmix64, seeded), and a DC offset; returns sndr_db
proc known_record {name a sigma seed dc} {
    global N lead pi tmp rng
    set rng $seed
    set x [zeros]
    tone_add x $a 67 0.0
    for {set i 0} {$i < $N + $lead} {incr i 2} {
        set u1 [expr {1.0 - [urand]}]
        set u2 [urand]
        set r [expr {$sigma*sqrt(-2.0*log($u1))}]
        lset x $i [expr {[lindex $x $i] + $dc + $r*cos(2.0*$pi*$u2)}]
        lset x [expr {$i+1}] [expr {[lindex $x [expr {$i+1}]] + $dc + $r*sin(2.0*$pi*$u2)}]
    }
    set file [file join $tmp $name.txt]
    write_real $file $x
    lassign [run_sndr -real -bin 67 $file] st r out
    if {$st} { error "script failed: $out" }
    return [fig $r sndr_db]
}

# A windowed 2^16-point record estimates the in-band noise with a spread of about 0.4 dB (sigma, over
# seeds; the window leaves about 120 independent bins of the 246), so one record cannot be held to
# 0.5 dB: the mean of the seeded records must lie within 0.5 dB of the known SNDR, and each record
# within 1.5 dB. With dc, each record must read what the same record without it reads, within 0.01 dB
# (the DC sits on bins 0 to 3 alone).
proc case_known {name p} {
    global N
    set a [dict get $p a]
    set want [dict get $p sndr]
    set nb [expr {(256 - 4 + 1) - 7}]
    set sigma [expr {sqrt(($a*$a/2.0) / (10.0**($want/10.0)) * ($N/2.0) / $nb)}]
    set dc [expr {[dict exists $p dc] ? [dict get $p dc] : 0.0}]
    set why {}
    set sum 0.0
    set each {}
    set seeds [dict get $p seeds]
    for {set s 1} {$s <= $seeds} {incr s} {
        set got [known_record $name $a $sigma $s $dc]
        set sum [expr {$sum + $got}]
        lappend each [format %.2f $got]
        if {abs($got - $want) > 1.5} { lappend why "seed $s: sndr_db $got" }
        if {$dc != 0} {
            set ref [known_record ${name}_nodc $a $sigma $s 0.0]
            if {abs($got - $ref) > 0.01} { lappend why "seed $s: sndr_db $got with the DC offset, $ref without" }
        }
    }
    set mean [expr {$sum/$seeds}]
    if {abs($mean - $want) > 0.5} { lappend why "mean sndr_db [format %.3f $mean] over $seeds seeds" }
    if {[llength $why]} {
        notok $name "expected $want dB: [join $why {; }]"
    } else {
        ok $name
        puts "     $name: sndr_db $each, mean [format %.3f $mean], expected $want"
    }
}

proc case_comb {name p} {
    global N tmp
    set off [dict get $p offset]
    set sig [expr {[dict get $p signal] eq "sine"}]
    set K 67
    set x [zeros]
    if {$sig} { tone_add x 0.5 $K 0.0 }
    # tones on bins 4 + offset, every seventh, up to 259 (three bins past the band's last bin 256)
    set expect 0.0
    set j 0
    for {set c [expr {4 + $off}]} {$c <= 259} {incr c 7} {
        set amp [expr {1e-3*(1 + ($j*7) % 5)}]
        tone_add x $amp $c [expr {fmod(0.137*$j, 1.0)}]
        for {set d -3} {$d <= 3} {incr d} {
            set b [expr {$c + $d}]
            if {$b >= 4 && $b <= 256 && (!$sig || abs($b - $K) > 3)} {
                set expect [expr {$expect + $amp*$amp/2.0*[share $d]}]
            }
        }
        incr j
    }
    set file [file join $tmp $name.txt]
    write_real $file $x
    if {$sig} {
        lassign [run_sndr -real -bin $K $file] st r out
    } else {
        lassign [run_sndr -real -idle $file] st r out
    }
    if {$st} { notok $name "script failed: $out"; return }
    # noise_dbfs is printed to 4 decimals: compare within 1e-4 dB. A bin counted twice or left out
    # moves it by at least 0.005 dB in the record where a tone is centred on that bin (half a tone's
    # power sits on its centre bin)
    set got [fig $r noise_dbfs]
    set want [expr {10.0*log10($expect/0.5)}]
    if {abs($got - $want) <= 1e-4} {
        ok $name
    } else {
        notok $name "noise_dbfs $got, expected [format %.4f $want] (the tones' bins in the noise set)"
    }
}

proc case_idle {name p} {
    global tmp
    set dc [dict get $p dc]
    set x [zeros]
    set x [lmap v $x {expr {$v + $dc}}]
    set tb ""
    if {[dict exists $p tone_bin]} {
        set tb [dict get $p tone_bin]
        set amp [expr {sqrt(2.0*0.5*10.0**([dict get $p tone_dbfs]/10.0))}]
        tone_add x $amp $tb 0.25
    }
    set file [file join $tmp $name.txt]
    write_real $file $x
    lassign [run_sndr -real -idle $file] st r out
    if {$st} { notok $name "script failed: $out"; return }
    set dcw [expr {10.0*log10($dc*$dc/0.5)}]
    set why {}
    if {abs([fig $r dc_dbfs] - $dcw) > 0.01} { lappend why "dc_dbfs [fig $r dc_dbfs], expected [format %.2f $dcw]" }
    if {[dict exists $r sndr_db]} { lappend why "sndr_db printed with -idle" }
    if {$tb eq ""} {
        if {[fig $r tone_dbfs] > -200} { lappend why "tone_dbfs [fig $r tone_dbfs] from a DC input alone (its bins are 0 to 3)" }
    } else {
        if {abs([fig $r tone_dbfs] - [dict get $p tone_dbfs]) > 0.01} { lappend why "tone_dbfs [fig $r tone_dbfs], expected [dict get $p tone_dbfs]" }
        if {[fig $r tone_bin] != $tb} { lappend why "tone_bin [fig $r tone_bin], expected $tb" }
    }
    if {[llength $why]} { notok $name [join $why "; "] } else { ok $name }
}

proc case_bits {name p} {
    global N lead pi tmp
    set a [dict get $p a]
    set x1 0.0; set x2 0.0
    set f [open [file join $tmp $name.txt] w]
    for {set i 0} {$i < $N + $lead} {incr i} {
        set u [expr {$a*sin(2.0*$pi*67*$i/$N)}]
        set v [expr {($u + 8.0*$x1 + 10.0*$x2) >= 0 ? 1.0 : -1.0}]
        puts $f [expr {$v > 0 ? 1 : 0}]
        set x2 [expr {$x2 + 0.4*$x1}]
        set x1 [expr {$x1 + 0.25*($u - $v)}]
    }
    close $f
    lassign [run_sndr -bin 67 [file join $tmp $name.txt]] st r out
    if {$st} { notok $name "script failed: $out"; return }
    set why {}
    set s [fig $r signal_dbfs]
    if {abs($s - 20.0*log10($a)) > 0.05} { lappend why "signal_dbfs $s, expected [format %.2f [expr {20.0*log10($a)}]] (0/1 mapped to -1/+1)" }
    set q [fig $r sndr_db]
    if {$q < 80 || $q > 90} { lappend why "sndr_db $q, the ideal loop gives about 85 dB" }
    if {[llength $why]} { notok $name [join $why "; "] } else { ok $name }
}

proc case_error {name p} {
    global N tmp
    set what [dict get $p what]
    set file [file join $tmp $name.txt]
    file delete $file
    set opts {}
    switch $what {
        missing { }
        short   { set f [open $file w]; for {set i 0} {$i < $N - 1} {incr i} { puts $f [expr {$i % 2}] }; close $f }
        bit2    { set f [open $file w]; for {set i 0} {$i < $N} {incr i} { puts $f [expr {$i == 1000 ? 2 : $i % 2}] }; close $f }
        text    { set f [open $file w]; for {set i 0} {$i < $N} {incr i} { puts $f [expr {$i == 5 ? "nan?" : 0.1}] }; close $f; set opts -real }
        empty   { close [open $file w] }
        binedge { set f [open $file w]; for {set i 0} {$i < $N} {incr i} { puts $f [expr {$i % 2}] }; close $f; set opts {-bin 255} }
    }
    lassign [run_sndr {*}$opts $file] st r out
    if {$st == 0} {
        notok $name "the script exited 0 on a $what input"
    } elseif {![string match "*sndr.tcl:*" $out] || [dict exists $r sndr_db]} {
        notok $name "no message, or a figure printed, on a $what input: $out"
    } else {
        ok $name
    }
}

set fh [open [file join $root tests cases sndr.cases]]
set lines [split [read $fh] \n]
close $fh
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set params [lassign $line group name kind]
    if {[llength $groups] && $group ni $groups} continue
    if {[catch {case_$kind $name $params} err]} { notok $name "test error: $err" }
}
exit [expr {$failed > 0}]
