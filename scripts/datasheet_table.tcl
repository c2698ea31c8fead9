# datasheet_table.tcl: writes the specification tables of docs/datasheet.md from a sign-off run.
#
#   tclsh scripts/datasheet_table.tcl RUN_LABEL VALUES_CSV ?VALUES_CSV ...?
#
# Reads the rows ([[spec]] blocks: name, about, figure, unit, min, max, stretch) of the locked limits
# (signoff/gridsense.limits.toml, signoff/integ1.limits.toml) and of the project's own configuration
# (signoff/gridsense.toml), and the figures that `signoff run` wrote to spec/values.csv (columns row,
# where, value, unit, netlist; one line a row and corner or sample). Rows with no figure take their
# line from signoff/pending. Replaces the text between the markers
#   <!-- spec:begin --> ... <!-- spec:end -->  (the specification's rows) and
#   <!-- own:begin --> ... <!-- own:end -->    (the project's own rows)
# in docs/datasheet.md, naming RUN_LABEL as the run that made every figure. A generated part of a
# committed file: rerun after each sign-off run that the datasheet is to quote.
# Exits non-zero, saying why, on a missing file or marker or an unparsed line.

proc fail {msg} { puts stderr "datasheet_table.tcl: $msg"; exit 1 }
if {[llength $argv] < 2} { fail "usage: tclsh scripts/datasheet_table.tcl RUN_LABEL VALUES_CSV ?VALUES_CSV ...?" }
set label [lindex $argv 0]
set csvs [lrange $argv 1 end]

proc slurp {f} {
    if {[catch {open $f} fh]} { fail "cannot read $f" }
    set t [read $fh]; close $fh; return $t
}

# the [[spec]] blocks of a TOML file: a list of dicts (plain key = value lines only)
proc specs {file} {
    set out {}
    set in 0
    set cur {}
    foreach line [split [slurp $file] \n] {
        set s [string trim $line]
        if {[string match {\[*} $s]} {
            if {$in} { lappend out $cur }
            set in [expr {$s eq {[[spec]]}}]
            set cur {}
            continue
        }
        if {!$in || $s eq "" || [string index $s 0] eq "#"} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $s -> k v]} continue
        set v [string trim $v]
        if {[regexp {^"(.*)"$} $v -> inner]} { set v $inner }
        dict set cur $k $v
    }
    if {$in} { lappend out $cur }
    return $out
}

set locked {}
foreach {cfg file} {gridsense signoff/gridsense.limits.toml integ1 signoff/integ1.limits.toml} {
    foreach d [specs $file] { lappend locked [dict set d cfg $cfg] }
}
set own [lmap d [specs signoff/gridsense.toml] {dict set d cfg gridsense}]

# figures: row -> list of {where value unit netlist}
array set fig {}
foreach csv $csvs {
    set n 0
    foreach line [split [string trim [slurp $csv]] \n] {
        incr n
        if {$n == 1} {
            if {![string match row,where,value,unit,netlist* $line]} { fail "$csv: unexpected header '$line'" }
            continue
        }
        # fields split at commas outside double quotes (the where field may hold "tt, sigma of 30 samples")
        set f {}
        set field ""
        set quoted 0
        foreach ch [split $line ""] {
            if {$ch eq "\""} { set quoted [expr {!$quoted}]; continue }
            if {$ch eq "," && !$quoted} { lappend f $field; set field ""; continue }
            append field $ch
        }
        lappend f $field
        if {$quoted || [llength $f] != 5} { fail "$csv line $n: unparsed '$line'" }
        lassign $f row where value unit netlist
        lappend fig($row) [list $where $value $unit $netlist]
    }
}

# pending lines: key -> reason
array set pend {}
foreach line [split [slurp signoff/pending] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[regexp {^(\S+)\s+(.*)$} $line -> k r]} { set pend($k) $r }
}

proc limit {d} {
    set u [expr {[dict exists $d unit] ? " [dict get $d unit]" : ""}]
    if {[dict exists $d min] && [dict exists $d max]} { return "[dict get $d min] to [dict get $d max]$u" }
    if {[dict exists $d min]} { return ">= [dict get $d min]$u" }
    if {[dict exists $d max]} { return "<= [dict get $d max]$u" }
    return "reported"
}

proc table {rows} {
    global fig pend label
    set t "| Row | Limit | Figures (corner or sample: value) | Source | Status |\n|---|---|---|---|---|\n"
    foreach d $rows {
        set name [dict get $d name]
        set about [expr {[dict exists $d about] ? [dict get $d about] : $name}]
        if {[dict exists $d stretch] && [dict get $d stretch] eq "true" && ![string match *stretch* $about]} {
            append about " (stretch)"
        }
        set key "[dict get $d cfg]:spec:$name"
        # what the figure comes from: the model, logic, the routed block, or transistors (netlist)
        set bench [lindex [split [expr {[dict exists $d figure] ? [dict get $d figure] : ""}] .] 0]
        switch -- $bench {
            model       { set src "model, block runs on the" }
            sinc3_tb    { set src "logic (Verilator)"; }
            sinc3_reset { set src "logic (Icarus)" }
            flow        { set src "routed block (OpenROAD)" }
            default     { set src "transistors," }
        }
        if {[info exists fig($name)]} {
            set parts {}; set nets {}
            foreach e $fig($name) {
                lassign $e where value unit netlist
                lappend parts "$where: $value"
                if {$netlist ni $nets} { lappend nets $netlist }
            }
            if {[llength $parts] > 6} {
                set vals [lmap e $fig($name) {lindex $e 1}]
                set parts [list "[llength $parts] runs, [tcl::mathfunc::min {*}$vals] to [tcl::mathfunc::max {*}$vals]"]
            }
            set status [expr {[info exists pend($key)] ? "pending: $pend($key)" : "met"}]
            if {[string match logic* $src] || [string match routed* $src]} {
                set where $src
            } else {
                set where "$src [join $nets {, }]"
            }
            append t "| $about | [limit $d] | [join $parts {; }] | $where | $status |\n"
        } else {
            set status [expr {[info exists pend($key)] ? "not measured: $pend($key)" : "no figure in this run"}]
            append t "| $about | [limit $d] | - | [string trimright [string map {{ block runs on the} {}} $src] ,] | $status |\n"
        }
    }
    append t "\nFigures from $label.\n"
    return $t
}

set ds docs/datasheet.md
set text [slurp $ds]
foreach {tag rows} [list spec $locked own $own] {
    set b "<!-- $tag:begin -->"; set e "<!-- $tag:end -->"
    set i [string first $b $text]; set j [string first $e $text]
    if {$i < 0 || $j < $i} { fail "$ds has no markers $b ... $e" }
    set text "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n[table $rows][string range $text $j end]"
}
set fh [open $ds w]; puts -nonewline $fh $text; close $fh
puts "datasheet_table: wrote the tables of $ds from [join $csvs {, }]"
