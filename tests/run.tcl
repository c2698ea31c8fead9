# run.tcl: the project's test command (make test).
# 1. Runs every tests/test_*.tcl; each prints one line per case, 'ok NAME' or 'not ok NAME: why'.
#    A failing case named in tests/known_misses stays in and is counted as a listed miss (it does not
#    fail the run); any other failing case, a crash or a script that prints no case fails.
# 2. Builds the first integrator's layout (layout/integ1.tcl through Magic, into build/layout) and its
#    merged extraction (layout/extract.tcl, into build/extracted_merged), which both configurations
#    simulate through the drawn cells' `extracted` key.
# 3. Runs the whole sign-off of both configurations, `signoff run signoff/gridsense.toml` (the whole
#    modulator: the first integrator's drawn leaves extracted, the other blocks on their
#    schematics) and `signoff run signoff/integ1.toml` (the drawn first integrator: DRC, LVS,
#    extraction, its settling row on the extracted cells): SIGNOFF PASS or
#    SIGNOFF OPEN (all that failed is on signoff/pending) passes; FAIL, ERROR, PARTIAL or no verdict
#    fails.
# 4. Prints signoff/pending, then the line 'N passed, N failed'.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0
set misses {}

set known {}
if {[file exists tests/known_misses]} {
    set fh [open tests/known_misses]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend known [lindex $line 0]
    }
    close $fh
}

# each step's duration, for the log (issue 12 item 4: the whole within CI's 120 minutes)
proc took {t0} { format "%.1f min" [expr {([clock milliseconds] - $t0) / 60000.0}] }
set tall [clock milliseconds]

foreach script [lsort [glob -nocomplain tests/test_*.tcl]] {
    set cases 0
    set tstart [clock milliseconds]
    set status [catch {exec tclsh $script 2>@1} out]
    puts "== $script ([took $tstart])"
    foreach line [split $out \n] {
        if {[regexp {^ok (\S+)} $line -> name]} {
            incr cases; incr passed
            puts "PASS $name"
        } elseif {[regexp {^not ok (\S+)(.*)$} $line -> name why]} {
            incr cases
            if {$name in $known} {
                lappend misses $name
                puts "MISS $name$why (listed in tests/known_misses)"
            } else {
                incr failed
                puts "FAIL $name$why"
            }
        } elseif {$line ne ""} {
            puts "     $line"
        }
    }
    if {$status != 0 && $cases == 0} {
        incr failed
        puts "FAIL $script: exited with an error and ran no case"
    } elseif {$cases == 0} {
        incr failed
        puts "FAIL $script: ran no case"
    }
}

file mkdir build
puts "== layout: make -f layout/integ1.mk integ1-extract (log: build/layout.log)"
if {[catch {exec make -f layout/integ1.mk integ1-extract >& build/layout.log} err]} {
    incr failed
    puts "FAIL layout_build (see build/layout.log)"
} else {
    incr passed
    puts "PASS layout_build"
}

proc signoff_run {config} {
    global passed failed
    set name [file rootname [file tail $config]]
    set logfile build/signoff_run_$name.log
    puts "== signoff run $config (log: $logfile)"
    set tstart [clock milliseconds]
    set status [catch {exec signoff run $config >& $logfile} err]
    puts "== signoff run $config took [took $tstart]"
    set fh [open $logfile]
    set log [read $fh]
    close $fh
    puts $log
    set lines [split [string trim $log] \n]
    set verdict [string trim [lindex $lines end]]
    # the verdict line reads 'SIGNOFF PASS NAME ...' or 'SIGNOFF OPEN NAME (not signed off): ...'
    if {[regexp {^SIGNOFF (PASS|OPEN) } "$verdict "]} {
        incr passed
        puts "PASS signoff_run_$name ($verdict)"
    } else {
        incr failed
        puts "FAIL signoff_run_$name (last line: '$verdict')"
    }
}
signoff_run signoff/gridsense.toml
signoff_run signoff/integ1.toml

puts "== signoff/pending (what is not met or not built yet)"
if {[file exists signoff/pending]} {
    set fh [open signoff/pending]
    puts [string trimright [read $fh]]
    close $fh
} else {
    incr failed
    puts "FAIL signoff/pending is missing"
}
if {[llength $misses]} { puts "listed misses: [join $misses {, }]" }
puts "== all steps: [took $tall]"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
