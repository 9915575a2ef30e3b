#!/usr/bin/env tclsh
# Netlist every xschem leaf cell under cells/ to build/xschem/CELL.spice.

source [file join [file dirname [info script]] require.tcl]
require_kit
require_tool xschem
set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem needs a user folder even with an empty HOME
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file normalize build/home]
}
file mkdir $env(HOME)/.xschem

set out build/xschem
file mkdir $out
set cells [lsort [glob -nocomplain cells/*.sch]]
if {[llength $cells] == 0} {
    fail "no schematic under cells/"
}
if {[llength $argv] > 0} {
    set cells [lmap name $argv {string cat cells/ $name .sch}]
}

foreach schematic $cells {
    set name [file rootname [file tail $schematic]]
    set target $out/$name.spice
    file delete -force $target
    set command [list xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $out -N $name.spice $schematic]
    if {[catch {exec {*}$command 2>@1} log]} {
        fail "xschem stopped on $schematic:\n$log"
    }
    if {![file exists $target]} {
        fail "xschem wrote no netlist for $schematic:\n$log"
    }
    set handle [open $target]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $name " $text] || ![regexp -line {^\.ends} $text]} {
        fail "$target holds no subcircuit $name"
    }
    if {[regexp -nocase {error|not found} $log]} {
        fail "xschem reported a problem on $schematic:\n$log"
    }
    puts "netlist: $target"
}
