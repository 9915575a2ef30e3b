#!/usr/bin/env tclsh
# Pictures of the drawn cells for the design notes: tclsh scripts/layout_plots.tcl

source [file join [file dirname [info script]] require.tcl]
require_kit
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
require_tool $python
set properties $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

set cells [lmap script [lsort [glob -nocomplain layout/*.tcl]] {file rootname [file tail $script]}]
if {[llength $cells] == 0} {
    fail "no layout script under layout/"
}
file mkdir doc/plots
foreach cell $cells {
    set gds build/layout/$cell.gds
    if {![file exists $gds]} {
        fail "$gds is missing; run make layout first"
    }
    if {[catch {exec $python scripts/layout_plot.py $gds $properties doc/plots/layout_$cell.png 2>@1} message]} {
        fail "layout_plot stopped on $cell:\n$message"
    }
    puts $message
}
