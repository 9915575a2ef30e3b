#!/usr/bin/env tclsh
# Draw each cell from its Magic script layout/CELL.tcl into build/layout/CELL.gds.

source [file join [file dirname [info script]] require.tcl]
require_kit
require_tool magic
set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

set scripts [lsort [glob -nocomplain layout/*.tcl]]
if {[llength $argv] > 0} {
    set scripts [lmap name $argv {string cat layout/ $name .tcl}]
}
if {[llength $scripts] == 0} {
    fail "no layout script under layout/"
}

set out build/layout
file mkdir $out
foreach script $scripts {
    set cell [file rootname [file tail $script]]
    set target $out/$cell.gds
    file delete -force $target
    set command [list magic -dnull -noconsole -rcfile $rcfile $script]
    if {[catch {exec {*}$command 2>@1} log]} {
        fail "magic stopped on $script:\n$log"
    }
    set handle [open $out/$cell.log w]
    puts $handle $log
    close $handle
    if {![file exists $target]} {
        fail "magic wrote no $target, see $out/$cell.log"
    }

    # Magic leaves nSD and EXTBlock off its poly resistors
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python scripts/resistor_layers.py $target 2>@1} message]} {
        fail "no resistor layers added to $target:\n$message"
    }
    puts $message
    puts "layout: $target"
}
