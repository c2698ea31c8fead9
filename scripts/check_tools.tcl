# check_tools.tcl: every tool the project runs must be on the machine; a missing one is an error,
# never a skip. Prints what it found and exits non-zero naming what is missing.
set missing {}
foreach tool {signoff ngspice tclsh magic make verilator iverilog vvp yosys openroad} {
    if {[auto_execok $tool] eq ""} { lappend missing $tool }
}
if {[catch {package require math::fourier}]} { lappend missing "tcllib (math::fourier)" }
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]]} {
    lappend missing "the IHP SG13G2 kit under PDK_ROOT"
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory [file join $env(FLOW_HOME) platforms ihp-sg13g2]]} {
    lappend missing "the OpenROAD flow with its ihp-sg13g2 platform under FLOW_HOME"
}
if {[llength $missing]} {
    puts stderr "check_tools: missing: [join $missing {, }]"
    exit 1
}
puts "check_tools: signoff, ngspice, tclsh, magic, make, verilator, iverilog, yosys, openroad, the flow, tcllib and the IHP SG13G2 kit are present"
