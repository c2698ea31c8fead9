# crossings.tcl PREFIX BENCH...: the corner crossings of issue 6, item 10, for each block's shortest
# bench, one run at a time on one thread, each run in PREFIX_BENCH_CASE (PREFIX in /tmp).
#   A  ss_cold as it is (ss, 1.08 V, -40 C, wcs passives)          signoff sim
#   B  ff devices at 1.08 V, 125 C, bcs passives; vcm, vrefp and      signoff sim --at
#      vrefn follow VDD (vcm = VDD/2, vcm +- 0.25 V): --at vdd alone keeps ff_hot's 0.66 V
#   F  ff_hot as it is (1.32 V, 125 C, bcs): the deck that D starts from
#   C  A's deck with res_bcs and cap_bcs (ss devices, 1.08 V, -40 C)   ngspice -b, signoff's init
#   D  F's deck with res_wcs and cap_wcs (ff devices, 1.32 V, 125 C)   ngspice -b, signoff's init
# Only the kit's RES and CAP .lib lines change in C and D; devices, diodes, HBTs, supply, temperature,
# parameters, cells and the bench are the signoff-written deck's. Figures are read from each log.
# Run from the project's root: tclsh scripts/crossings.tcl /tmp/h8 ota1_dc ota2_dc ...
# (runs /tmp/h8_ota1_dc_A ... /tmp/h8_ota1_dc_D, with signoff's printout in /tmp/h8_ota1_dc_A.log)
set cfg signoff/gridsense.toml
lassign $argv out
set benches [lrange $argv 1 end]

proc stamp {msg} {
    puts "[clock format [clock seconds] -format %T -gmt 1] $msg"
    flush stdout
}

# signoff sim, its printout kept beside the run.
proc sim {bench case dir args} {
    global cfg
    stamp "$bench $case: signoff sim $args"
    catch {exec signoff sim $cfg $bench {*}$args -j 1 --out $dir >& $dir.log}
}

# The one run folder of a signoff sim at the nominal point (the name without '_temp_' or '_vdd_').
proc nominal {dir bench} {
    foreach d [glob -nocomplain -directory $dir/spec/$bench -type d *] {
        if {![regexp {_(temp|vdd|vcm)_} [file tail $d]]} {return $d}
    }
    foreach d [glob -nocomplain -directory $dir/spec/$bench -type d *] {return $d}
    error "no run folder under $dir/spec/$bench"
}

# A copy of a signoff-written run with its RES and CAP corners swapped, under plain ngspice -b.
proc crossed {bench case src from to dir} {
    stamp "$bench $case: [file tail $src] with res_$to cap_$to"
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory $src *] {file copy $f $dir}
    file copy [file dirname [file dirname [file dirname $src]]]/spice/.spiceinit $dir
    set fh [open $dir/run.sp]
    set deck [read $fh]
    close $fh
    set deck [string map [list \
        "cornerRES.lib res_$from" "cornerRES.lib res_$to" \
        "cornerCAP.lib cap_$from" "cornerCAP.lib cap_$to" \
        "res $from, cap $from" "res $to, cap $to"] $deck]
    set fh [open $dir/run.sp w]
    puts -nonewline $fh $deck
    close $fh
    set t0 [clock seconds]
    set rc [catch {exec sh -c "cd $dir && ngspice -b run.sp > run.log 2>&1"}]
    stamp "$bench $case: ngspice rc $rc, [expr {[clock seconds] - $t0}] s"
}

foreach bench $benches {
    sim $bench A ${out}_${bench}_A --corner ss_cold
    # B sets only the parameters the deck uses in braces (signoff refuses one it never reads)
    set fh [open benches/$bench.sp]
    set text [read $fh]
    close $fh
    set follow {}
    foreach {p v} {vcm 0.54 vrefp 0.79 vrefn 0.29} {
        if {[regexp "\\x7b\[^\\x7d\]*\\m$p\\M" $text]} {lappend follow --at $p=$v}
    }
    sim $bench B ${out}_${bench}_B --corner ff_hot --at vdd=1.08 --at temp=125 {*}$follow
    sim $bench F ${out}_${bench}_F --corner ff_hot --at vdd=1.32
    crossed $bench C [nominal ${out}_${bench}_A $bench] wcs bcs ${out}_${bench}_C
    crossed $bench D [nominal ${out}_${bench}_F $bench] bcs wcs ${out}_${bench}_D
}
stamp done
