# extract.tcl: the first integrator's drawn cells, extracted with parasitic capacitance and their
# parallel devices merged, for simulation (signoff's `extracted` key in signoff/integ1.toml and
# signoff/gridsense.toml). IHP SG13G2, Magic. One cell a run (a fresh Magic: the cells' GDS share
# generator cell names), from the project root:
#   EXTRACT_CELL=ota1 magic -dnull -noconsole -rcfile <kit magicrc> layout/extract.tcl
# or `make -f layout/integ1.mk integ1-extract` for all three.
# Reads build/layout/CELL.gds (as layout/integ1.tcl wrote it, with layout/extblock.py's EXTBlock),
# writes build/extracted_merged/CELL.spice: one flat subcircuit, its ports in the order of the
# schematic's .subckt line (cells/CELL.spice), capacitance only (signoff notes: extract capacitance
# only), parallel devices merged per net (`merge aggressive`: equal L, widths added into m), so that
# ota1's 419 single-finger devices become about as many as the schematic's 27 instances.
# a failure ends Magic with a non-zero status (make stops there)
proc fail {msg} { puts stderr "EXTRACT FAILED: $msg"; exit 1 }
set root [pwd]
set cell $env(EXTRACT_CELL)
set out $root/build/extracted_merged
file mkdir $out/work_$cell
cd $out/work_$cell

# the schematic's port order: the .subckt line and its + continuations
set fh [open $root/cells/$cell.spice]
set text [read $fh]
close $fh
if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\\n\]*(?:\\n\\+\[^\\n\]*)*)" $text -> plist]} {
    fail "no .subckt $cell in cells/$cell.spice"
}
set ports [regsub -all {\+} $plist " "]
set ports [regsub -all {\s+} [string trim $ports] " "]

gds read $root/build/layout/$cell.gds
load $cell
select top cell
# Magic reads the inner nets' labels (layout/integ1.tcl labels every track) back as ports too: those
# become plain labels again; the schematic's ports are numbered in its order
set sch [split $ports]
set k [port first]
set inner {}
while {$k != -1} {
    set n [port $k name]
    if {[lsearch -exact $sch $n] < 0} { lappend inner $n }
    set k [port $k next]
}
foreach n $inner {
    goto $n
    port remove
}
set i 1
foreach p $sch {
    if {[catch {port $p index $i} err]} { fail "port $p of $cell: $err" }
    incr i
}
set got {}
set k [port first]
while {$k != -1} { lappend got [port $k name]; set k [port $k next] }
if {$got ne $sch} { fail "$cell: ports '$got', schematic '$ports'" }

extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $out/$cell.spice

# Junction areas: in its flat mode Magic puts a node's whole diffusion area on the node's first
# device and zero on the others, and a merged device's M multiplies it again (ota1's fn came out at
# 15243 um2 against the 384 um2 drawn); its '-J hier' mode, which gives each device its own, aborts
# in this Magic (8.3.629: double free) and writes garbled parameter names. So the areas are left
# out, and the kit's model computes them from w (as = 0): w x 0.34 um a side for each finger of M,
# exactly what the generator draws for a one-finger device (every ota1 unit); the few multi-finger
# switches of bootsw and sc1 count each shared inner strip as two ends (a few um2 more).
# Floating nodes: Magic gives each rppd's body a node of its own (ota1's XRzp/a_n100_n2300#) that
# only capacitors touch; with no DC path it made the operating point singular (ngspice fell back to a
# transient start). Capacitors to a node that no device or port touches are dropped (printed below).
set fh [open $out/$cell.spice]
set lines [split [read $fh] \n]
close $fh
set live [split $ports]
foreach l $lines {
    if {[regexp {^X} $l]} {
        foreach n [lrange [regexp -all -inline {\S+} $l] 1 end] {
            if {[string first = $n] < 0} { lappend live $n }
        }
    }
}
set live [lsort -unique $live]
set nfloat 0; set cfloat 0.0
set nmos 0; set ndummy 0; set ncap 0; set nres 0
set fo [open $out/$cell.spice w]
foreach l $lines {
    if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?$} $l -> a b v]} {
        if {[lsearch -sorted $live $a] < 0 || [lsearch -sorted $live $b] < 0} {
            incr nfloat
            set cfloat [expr {$cfloat + $v}]
            continue
        }
    }
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos} $l -> d gt s b]} {
        set l [regsub -all {\s(?:as|ad|ps|pd)=\S+} $l ""]
        if {$d eq $gt && $gt eq $s && $s eq $b} { incr ndummy } else { incr nmos }
    } elseif {[regexp {^X\S+\s+\S+\s+\S+\s+cap_cmim} $l]} {
        incr ncap
    } elseif {[regexp {^X\S+\s+\S+\s+\S+\s+\S+\s+rppd} $l]} {
        incr nres
    }
    # a leaf's inner net inside the top cell (xota/gp) gets the schematic's hierarchical name
    # (xota.gp), so a bench reaches it as v(xi1.xota.gp) on either netlist
    if {![string match {[*]*} $l]} { set l [string map {/ .} $l] }
    puts $fo $l
}
close $fo
# the schematic's instances, for the record
set nsch [regexp -all -nocase -line {^x\S+\s} $text]
puts "EXTRACT $cell: $out/$cell.spice: $nmos MOS, $ncap MIM, $nres rppd, $ndummy shorted dummy MOS; schematic $nsch instances; $nfloat capacitors ([format %.3f $cfloat] fF) to floating nodes dropped"
quit -noprompt
