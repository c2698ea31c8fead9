# sndr.tcl: SNDR and in-band tones of a modulator record (product code; architecture section 5)
#
#   tclsh scripts/sndr.tcl ?-real? ?-n N? ?-fs HZ? ?-band HZ? ?-bin K | -idle? ?-spectrum OUT? FILE
#
# FILE holds one sample a line (blank lines and lines starting with # are skipped). By default each
# sample is a decision, 0 or 1, mapped to -1 and +1; with -real each is a real number in full-scale
# units (+-1 is full scale). The last N samples are analysed (N a power of two, default 65536 = 2^16);
# a missing file, fewer than N samples or a sample that is not a number (not 0 or 1 without -real) is
# an error: a message on stderr and exit code 1.
#
# The spectrum (design review R8):
#   w[i] = a0 - a1 cos(2 pi i/N) + a2 cos(4 pi i/N) - a3 cos(6 pi i/N), the 4-term Blackman-Harris
#          window (a0..a3 = 0.35875, 0.48829, 0.14128, 0.01168), periodic, so a coherent tone on bin K
#          lands on bins K-3 .. K+3 alone and DC on bins 0 .. 3 alone;
#   X[k] = sum w[i] x[i] exp(-j 2 pi i k/N)  (tcllib math::fourier, radix-2);
#   P[k] = 2 |X[k]|^2 / (N sum w^2), one-sided power: a sine of amplitude A sums to A^2/2 over its
#          bins, white noise of variance s^2 to s^2 over 0 .. fs/2;
#   0 dBFS is a full-scale sine (A = 1), power 1/2.
# Bins: the band runs from bin 4 (above the window's DC leakage, bins 0 .. 3) to bin kb =
# floor(band N / fs) (256 at 2.048 MHz, 8 kHz, 2^16). The signal is bin K (-bin K, else the largest
# bin of the band) with K-3 .. K+3; noise and distortion are every other bin from 4 to kb.
#   sndr_db   = 10 log10(signal / (noise and distortion))
#   tone_dbfs = the largest in-band tone outside the signal: the largest sum of P over seven
#               neighbouring bins (a coherent tone's bins) of the noise set, in dBFS
# With -idle there is no signal: every bin from 4 to kb is noise and tones, and no sndr_db is printed.
# Prints name = value lines: n, first_bin, band_bin, signal_bin, signal_dbfs, noise_dbfs, sndr_db,
# tone_dbfs, tone_bin (the centre of the largest tone), dc_dbfs (bins 0 .. 3, for information).
# With -spectrum OUT it also writes P[k] of every bin k from 0 to N/2 - 1 to OUT, "k dBFS" a line, after a
# comment line that names N and fs (for the datasheet's spectrum plot).

package require math::fourier

proc sndr_fail {msg} { puts stderr "sndr.tcl: $msg"; exit 1 }

# power to dBFS (0 dBFS: a full-scale sine, power 1/2); an empty band reads -999
proc dbfs {v} { expr {$v > 0 ? 10.0*log10($v/0.5) : -999.0} }

proc sndr_usage {} {
    sndr_fail "usage: tclsh scripts/sndr.tcl ?-real? ?-n N? ?-fs HZ? ?-band HZ? ?-bin K | -idle? ?-spectrum OUT? FILE"
}

# read the record: a list of samples in -1 .. +1 units
proc sndr_read {file real} {
    if {![file exists $file]} { sndr_fail "no such file: $file" }
    if {[catch {open $file} fh]} { sndr_fail "cannot read $file: $fh" }
    set text [read $fh]
    close $fh
    set x {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set s [string trim $line]
        if {$s eq "" || [string index $s 0] eq "#"} continue
        if {$real} {
            if {![string is double -strict $s]} { sndr_fail "$file line $lineno: not a number: '$s'" }
            lappend x [expr {double($s)}]
        } else {
            if {$s eq "0"} {
                lappend x -1.0
            } elseif {$s eq "1"} {
                lappend x 1.0
            } else {
                sndr_fail "$file line $lineno: a decision must be 0 or 1, read '$s'"
            }
        }
    }
    return $x
}

# the analysis: returns a dict of the figures
proc sndr_analyse {x n fs band bin idle} {
    set pi 3.14159265358979323846
    if {[llength $x] < $n} { sndr_fail "the record holds [llength $x] samples, fewer than N = $n" }
    set x [lrange $x end-[expr {$n-1}] end]
    set a0 0.35875; set a1 0.48829; set a2 0.14128; set a3 0.01168
    set sw2 0.0
    set wx {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {2.0*$pi*$i/$n}]
        set w [expr {$a0 - $a1*cos($t) + $a2*cos(2.0*$t) - $a3*cos(3.0*$t)}]
        set sw2 [expr {$sw2 + $w*$w}]
        lappend wx [expr {$w*[lindex $x $i]}]
    }
    set X [math::fourier::dft $wx]
    set half [expr {$n/2}]
    set p {}
    for {set k 0} {$k < $half} {incr k} {
        lassign [lindex $X $k] re im
        lappend p [expr {2.0*($re*$re + $im*$im)/($n*$sw2)}]
    }
    set ::sndr_p $p
    set k0 4
    set kb [expr {int(floor(double($band)*$n/$fs))}]
    if {$kb > $half - 4} { sndr_fail "the band ($band Hz) reaches past fs/2 less the window's bins" }
    if {$kb < $k0 + 7} { sndr_fail "the band holds bins $k0 to $kb only: too few for N = $n" }

    # the signal bin
    if {$idle} {
        set sig -1
    } elseif {$bin ne ""} {
        set sig $bin
    } else {
        set sig $k0
        for {set k $k0} {$k <= $kb} {incr k} {
            if {[lindex $p $k] > [lindex $p $sig]} { set sig $k }
        }
    }
    if {!$idle && ($sig - 3 < $k0 || $sig + 3 > $kb)} {
        sndr_fail "signal bin $sig: its bins $sig-3 .. $sig+3 must lie within bins $k0 to $kb"
    }

    # the noise set: every bin from k0 to kb outside the signal's seven
    set signal 0.0
    set noise 0.0
    set isnoise {}
    for {set k 0} {$k < $half} {incr k} {
        set in [expr {$k >= $k0 && $k <= $kb && ($idle || abs($k - $sig) > 3)}]
        lappend isnoise $in
        if {$in} {
            set noise [expr {$noise + [lindex $p $k]}]
        } elseif {!$idle && abs($k - $sig) <= 3} {
            set signal [expr {$signal + [lindex $p $k]}]
        }
    }
    # the largest tone: seven neighbouring bins of the noise set
    set tone 0.0
    set tonebin -1
    for {set c $k0} {$c <= $kb} {incr c} {
        if {![lindex $isnoise $c]} continue
        set s 0.0
        for {set k [expr {$c-3}]} {$k <= $c+3} {incr k} {
            if {[lindex $isnoise $k]} { set s [expr {$s + [lindex $p $k]}] }
        }
        if {$s > $tone} { set tone $s; set tonebin $c }
    }
    set dc [expr {[lindex $p 0]/2.0 + [lindex $p 1] + [lindex $p 2] + [lindex $p 3]}]

    set r [dict create n $n first_bin $k0 band_bin $kb signal_bin $sig]
    if {!$idle} {
        dict set r signal_dbfs [dbfs $signal]
    }
    dict set r noise_dbfs [dbfs $noise]
    if {!$idle} {
        if {$noise <= 0} { sndr_fail "no noise in the band: SNDR is unbounded" }
        dict set r sndr_db [expr {10.0*log10($signal/$noise)}]
    }
    dict set r tone_dbfs [dbfs $tone]
    dict set r tone_bin $tonebin
    dict set r dc_dbfs [dbfs $dc]
    return $r
}

# ---- command line ----
set real 0
set idle 0
set n 65536
set fs 2048000.0
set band 8000.0
set bin ""
set file ""
set spectrum ""
set args $argv
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        -real { set real 1 }
        -idle { set idle 1 }
        -n    { set args [lassign $args n] }
        -fs   { set args [lassign $args fs] }
        -band { set args [lassign $args band] }
        -bin  { set args [lassign $args bin] }
        -spectrum { set args [lassign $args spectrum] }
        default {
            if {[string index $a 0] eq "-" || $file ne ""} { sndr_usage }
            set file $a
        }
    }
}
if {$file eq ""} { sndr_usage }
if {![string is integer -strict $n] || $n < 64 || ($n & ($n-1)) != 0} { sndr_fail "-n must be a power of two, at least 64: '$n'" }
if {![string is double -strict $fs] || $fs <= 0} { sndr_fail "-fs must be a positive frequency: '$fs'" }
if {![string is double -strict $band] || $band <= 0} { sndr_fail "-band must be a positive frequency: '$band'" }
if {$bin ne "" && (![string is integer -strict $bin] || $idle)} { sndr_fail "-bin takes a whole bin number and excludes -idle" }

if {[string index $spectrum 0] eq "-"} { sndr_usage }
set r [sndr_analyse [sndr_read $file $real] $n $fs $band $bin $idle]
if {$spectrum ne ""} {
    if {[catch {open $spectrum w} fh]} { sndr_fail "cannot write $spectrum: $fh" }
    puts $fh "# bin dBFS: one-sided power of each bin, N = $n, fs = $fs Hz (scripts/sndr.tcl of $file)"
    set k 0
    foreach v $::sndr_p {
        puts $fh [format "%d %.3f" $k [dbfs $v]]
        incr k
    }
    close $fh
}
dict for {k v} $r {
    if {[string is integer -strict $v]} { puts "$k = $v" } else { puts [format "%s = %.4f" $k $v] }
}
exit 0
