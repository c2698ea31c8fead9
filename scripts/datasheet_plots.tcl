# datasheet_plots.tcl: the datasheet's plots, docs/plots/*.png, each from a named run or data file
#
#   tclsh scripts/datasheet_plots.tcl ?-reuse? ?loop? ?settling?        (make plots: both)
#   tclsh scripts/datasheet_plots.tcl density ?FILE?
#   tclsh scripts/datasheet_plots.tcl spectrum FILE N FS ?OUT?
#
# Run from the project's root. The PNGs are committed with this script, their generator; after a
# design change, run `make plots` and commit the PNGs again.
#
# loop      docs/plots/ota1_loop.png: ota1's loop gain T (magnitude in dB, phase in degrees against
#           frequency), p2 (transfer) and p1 (hold), from
#             signoff sim signoff/gridsense.toml ota1_loop --corner tt --out build/plots/ota1_loop
#           which leaves ota1_loop_t.dat (the deck's wrdata: frequency, |T| and phase of p2 and p1)
#           in the run's folder; the crossovers and phase margins are the bench's printed figures.
# settling  docs/plots/integ1_settling.png: the first integrator's output step Vod in the transfer
#           phase and its error against the final value, at tt and ss_cold, from
#             signoff sim signoff/gridsense.toml integ1_step --corner C --out build/plots/integ1_step_C
#           (the deck's wrdata: integ1_step_vod.dat, time and Vod); the time origin is p2's rise
#           (the bench's tp2), the final value is the bench's vfinal (at the transfer's end, 1 us
#           after p2's rise), settle_ns is marked, and the plot shows the first 400 ns.
#           -reuse plots the runs already in build/plots (no simulation).
# density   docs/plots/density.png: the ones density against the DC input, transistors and model,
#           and the ideal line 0.5 + fs_in/2, from docs/plots/density.txt (or FILE): one point a
#           line, "source corner fs_in density" (source: transistors or model; fs_in: the DC input as
#           a fraction of full scale, -1 .. +1). Lines starting with # are comments; those starting
#           "# run:" name the runs and are printed on the plot (up to two). A file with a line
#           starting "# placeholder" is plotted with "PLACEHOLDER" in the title.
# spectrum  docs/plots/spectrum.png (or OUT): the model's output spectrum, dBFS against frequency
#           (bin k at k FS / N), log axis, the 8 kHz band edge marked, from FILE written by
#           scripts/sndr.tcl -spectrum FILE: "bin dbfs" a line, lines starting with # skipped (the
#           first two are printed on the plot: they should name the run, N and FS). Bin 0 (DC) has
#           no place on a log axis and is left out.
# A missing run, file or figure, a failed simulation or a line that is not two or four fields as
# above is an error: a message on stderr and exit code 1.

set here [file dirname [file normalize [info script]]]
source [file join $here plot.tcl]

proc fail {msg} { puts stderr "datasheet_plots.tcl: $msg"; exit 1 }

set config signoff/gridsense.toml
set outdir docs/plots

# a file's whole text, or an error
proc slurp {file} {
    if {![file exists $file]} { fail "no such file: $file" }
    set fh [open $file]
    set t [read $fh]
    close $fh
    return $t
}

# the date of a file (its last change), for the plot's note
proc filedate {file} { clock format [file mtime $file] -format %Y-%m-%d }

# one bench at one corner through signoff; its run folder
proc simulate {bench corner out reuse} {
    global config
    set dir [file join $out spec $bench $corner]
    if {!$reuse} {
        file mkdir $out
        set cmd [list signoff sim $config $bench --corner $corner --out $out]
        puts "running: $cmd"
        set rc [catch {exec {*}$cmd 2>@1} text]
        set fh [open $out.log w]
        puts $fh $text
        close $fh
        puts $text
        if {$rc} { fail "$cmd failed (its output: $out.log)" }
    }
    if {![file exists [file join $dir run.log]]} { fail "no run of $bench at $corner in $dir (run without -reuse)" }
    return $dir
}

# a figure printed by the run ("name = value" in run.log; meas prints the same form)
proc figure {dir name} {
    set log [file join $dir run.log]
    foreach line [split [slurp $log] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> v] && [string is double -strict $v]} { return $v }
    }
    fail "no figure '$name' in $log"
}

# a wrdata file written with wr_singlescale and wr_vecnames: a header line naming the columns (it
# must read as names), then rows of numbers
proc readcols {file names} {
    set ncols [llength $names]
    set rows {}
    set n 0
    foreach line [split [slurp $file] \n] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {$n == 1} {
            if {$f ne $names} { fail "$file: its header is '$f', expected '$names'" }
            continue
        }
        if {[llength $f] == 0} continue
        if {[llength $f] != $ncols} { fail "$file line $n: [llength $f] columns, expected $ncols" }
        foreach v $f { if {![string is double -strict $v]} { fail "$file line $n: not a number: '$v'" } }
        lappend rows $f
    }
    if {[llength $rows] < 2} { fail "$file holds fewer than two rows" }
    return $rows
}

# ---- a. ota1's loop gain ----
proc plot_loop {reuse} {
    global config outdir
    set dir [simulate ota1_loop tt build/plots/ota1_loop $reuse]
    set rows [readcols [file join $dir ota1_loop_t.dat] {frequency m2 ph2 m1 ph1}]
    set g2 {}; set p2 {}; set g1 {}; set p1 {}
    foreach r $rows {
        lassign $r f m2 ph2 m1 ph1
        if {$m2 <= 0 || $m1 <= 0} { fail "ota1_loop_t.dat: |T| = 0 at $f Hz" }
        lappend g2 $f [expr {20*log10($m2)}]
        lappend g1 $f [expr {20*log10($m1)}]
        lappend p2 $f $ph2
        lappend p1 $f $ph1
    }
    set fu2 [expr {[figure $dir ugb_mhz]*1e6}]
    set pm2 [figure $dir pm_p2_deg]
    set pm1 [figure $dir pm_p1_deg]
    set fu1 [figure $dir ugb_p1_mhz]
    set lg [figure $dir loop_gain_db]
    set date [filedate [file join $dir run.log]]
    set file [file join $outdir ota1_loop.png]
    plot::png $file -width 640 -height 480 \
        -title "ota1 loop gain T with the first integrator's capacitors (ota1_loop, tt, $date)" \
        -note "signoff sim $config ota1_loop --corner tt\n[format {T(1 kHz) %.1f dB (p2); crossover %.2f MHz, phase margin %.1f deg (p2); %.2f MHz, %.1f deg (p1)} $lg [expr {$fu2/1e6}] $pm2 $fu1 $pm1]" \
        -xlabel "frequency (Hz)" -xlog 1 \
        -vlines [list [list $fu2 green [format "p2 crossover %.1f MHz" [expr {$fu2/1e6}]]]] \
        -ylabel "magnitude of T (dB)" -legend ne -hlines {{0 black}} \
        -curves [list [list "p2 (transfer)" blue $g2] [list "p1 (hold)" red $g1]] \
        -below [list -ylabel "phase of T (deg)" -legend sw -hlines {{-180 black "-180 deg"}} \
            -curves [list [list "p2 (transfer)" blue $p2] [list "p1 (hold)" red $p1]]]
    puts "wrote $file"
}

# ---- b. the first integrator's settling ----
proc plot_settling {reuse} {
    global config outdir
    set step {}; set err {}; set vl {}; set notes {}; set thrs {}
    foreach corner {tt ss_cold} colour {blue red} {
        set dir [simulate integ1_step $corner build/plots/integ1_step_$corner $reuse]
        set rows [readcols [file join $dir integ1_step_vod.dat] {time vod}]
        set tp2 [figure $dir tp2]
        set vfinal [figure $dir vfinal]
        set vstart [figure $dir vstart]
        set ts [figure $dir settle_ns]
        set thr [expr {5e-4*abs($vfinal - $vstart)*1e3}]
        lappend thrs $thr
        set s {}; set e {}
        foreach r $rows {
            lassign $r t v
            set tn [expr {($t - $tp2)*1e9}]
            if {$tn < -20 || $tn > 400} continue
            lappend s $tn [expr {$v*1e3}]
            lappend e $tn [expr {($v - $vfinal)*1e3}]
        }
        if {[llength $s] < 4} { fail "integ1_step at $corner: no samples in the transfer phase" }
        lappend step [list $corner $colour $s]
        lappend err [list $corner $colour $e]
        lappend vl [list $ts $colour [format "%s %.1f ns" $corner $ts]]
        lappend notes [format "%s settle_ns %.1f (%s)" $corner $ts [filedate [file join $dir run.log]]]
    }
    set thr [tcl::mathfunc::max {*}$thrs]
    # the error panel: about eight times the band, to a tenth of a mV
    set lim [expr {max(0.1, ceil(80*$thr)/10.0)}]
    set file [file join $outdir integ1_settling.png]
    plot::png $file -width 640 -height 480 \
        -title "First integrator: largest step in the transfer phase (integ1_step, tt and ss_cold)" \
        -note "signoff sim $config integ1_step --corner tt | ss_cold\n[join $notes {; }]; band 0.05 % of the step" \
        -xlabel "time from p2's rise (ns); the transfer lasts 1000 ns" -xrange {-20 400} -vlines $vl \
        -ylabel "Vod (mV)" -legend se -curves $step \
        -below [list -ylabel "Vod - final (mV)" -legend ne -yrange [list -$lim $lim] \
            -hlines [list [list $thr black "+-0.05 %"] [list [expr {-$thr}] black]] -curves $err]
    puts "wrote $file"
}

# ---- c. the ones density against the DC input ----
proc plot_density {file} {
    global outdir
    set groups [dict create]
    set runs {}
    set placeholder 0
    set n 0
    foreach line [split [slurp $file] \n] {
        incr n
        set s [string trim $line]
        if {$s eq ""} continue
        if {[string index $s 0] eq "#"} {
            if {[regexp {^#\s*run:\s*(.*)$} $s -> r]} { lappend runs $r }
            if {[regexp -nocase {^#\s*placeholder} $s]} { set placeholder 1 }
            continue
        }
        set f [regexp -all -inline {\S+} $s]
        if {[llength $f] != 4} { fail "$file line $n: expected 'source corner fs_in density', got '$s'" }
        lassign $f src corner fs d
        if {$src ni {transistors model}} { fail "$file line $n: source '$src' is not transistors or model" }
        if {![string is double -strict $fs] || ![string is double -strict $d]} { fail "$file line $n: not a number in '$s'" }
        if {$fs < -1 || $fs > 1 || $d < 0 || $d > 1} { fail "$file line $n: fs_in must be -1 .. 1 and density 0 .. 1: '$s'" }
        dict lappend groups "$src $corner" [list $fs $d]
    }
    if {[dict size $groups] == 0} { fail "$file holds no points" }
    set colours {blue red green orange purple darkgrey}
    set curves {}; set errs {}; set i 0; set all {}
    dict for {k pts} $groups {
        set c [lindex $colours [expr {$i % [llength $colours]}]]
        incr i
        set style [expr {[lindex $k 0] eq "model" ? "both" : "points"}]
        set xy {}; set ey {}
        foreach p [lsort -real -index 0 $pts] {
            lassign $p fs d
            lappend xy $fs $d
            lappend ey $fs [expr {($d - (0.5 + $fs/2))*1e3}]
            lappend all $fs
        }
        lappend curves [list $k $c $xy $style]
        lappend errs [list $k $c $ey $style]
    }
    set lo [tcl::mathfunc::min {*}$all]
    set hi [tcl::mathfunc::max {*}$all]
    set ideal [list $lo [expr {0.5 + $lo/2}] $hi [expr {0.5 + $hi/2}]]
    set curves [linsert $curves 0 [list "ideal 0.5 + fs_in/2" black $ideal]]
    set title "Ones density against the DC input, transistors and model"
    if {$placeholder} { set title "PLACEHOLDER, not measured: ones density against the DC input" }
    set note [join [lrange $runs 0 1] \n]
    if {$note eq ""} { set note "from $file ([filedate $file]); it names no run" }
    set out [file join $outdir density.png]
    plot::png $out -width 640 -height 480 -title $title -note $note \
        -xlabel "DC input fs_in (fraction of full scale)" \
        -ylabel "ones density" -legend nw -curves $curves \
        -below [list -ylabel "density - ideal (1e-3)" -legend none -hlines {{0 black}} -curves $errs]
    puts "wrote $out"
}

# ---- d. the model's output spectrum ----
proc plot_spectrum {file n fs out} {
    if {![string is integer -strict $n] || $n < 2} { fail "N must be a whole number of samples: '$n'" }
    if {![string is double -strict $fs] || $fs <= 0} { fail "FS must be a positive frequency: '$fs'" }
    set xy {}
    set comments {}
    set k 0
    foreach line [split [slurp $file] \n] {
        incr k
        set s [string trim $line]
        if {$s eq ""} continue
        if {[string index $s 0] eq "#"} { lappend comments [string trim [string range $s 1 end]]; continue }
        set f [regexp -all -inline {\S+} $s]
        if {[llength $f] != 2} { fail "$file line $k: expected 'bin dbfs', got '$s'" }
        lassign $f bin db
        if {![string is integer -strict $bin] || $bin < 0 || $bin >= $n} { fail "$file line $k: bin '$bin' is not 0 .. N-1" }
        if {![string is double -strict $db]} { fail "$file line $k: not a number: '$db'" }
        if {$bin == 0} continue
        lappend xy [expr {$bin*double($fs)/$n}] $db
    }
    if {[llength $xy] < 4} { fail "$file holds fewer than two bins above DC" }
    set note [join [lrange $comments 0 1] \n]
    if {$note eq ""} { set note "from $file ([filedate $file]); it names no run" }
    plot::png $out -width 640 -height 400 -xrange [list [expr {double($fs)/$n}] [expr {$fs/2.0}]] \
        -title [format "Model output spectrum, N = %d, fs = %g MHz" $n [expr {$fs/1e6}]] \
        -note $note -xlabel "frequency (Hz)" -xlog 1 \
        -vlines {{8000 red "8 kHz band edge"}} \
        -ylabel "power (dBFS)" -legend none -curves [list [list "" blue $xy]]
    puts "wrote $out"
}

# ---- command line ----
set reuse 0
set args $argv
if {[lindex $args 0] eq "-reuse"} { set reuse 1; set args [lrange $args 1 end] }
file mkdir $outdir
set usage "usage: tclsh scripts/datasheet_plots.tcl ?-reuse? ?loop? ?settling? | density ?FILE? | spectrum FILE N FS ?OUT?"
if {[catch {
    switch -- [lindex $args 0] {
        "" { plot_loop $reuse; plot_settling $reuse }
        loop - settling {
            foreach a $args { if {$a ni {loop settling}} { fail $usage } }
            foreach a $args { plot_$a $reuse }
        }
        density {
            if {[llength $args] > 2} { fail $usage }
            set f [expr {[llength $args] == 2 ? [lindex $args 1] : [file join $outdir density.txt]}]
            plot_density $f
        }
        spectrum {
            if {[llength $args] < 4 || [llength $args] > 5} { fail $usage }
            lassign $args - f n fs out
            if {$out eq ""} { set out [file join $outdir spectrum.png] }
            plot_spectrum $f $n $fs $out
        }
        default { fail $usage }
    }
} msg]} {
    fail $msg
}
exit 0
