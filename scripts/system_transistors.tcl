#!/usr/bin/env tclsh
# Whole circuit with the sequencer at transistor level, outside CI:
# tclsh scripts/system_transistors.tcl ?CORNER ...?

source [file join [file dirname [info script]] require.tcl]
require_kit
require_tool signoff
set config signoff/system_transistors/system_transistors.toml
set corners {typical slow_cold fast_hot}
if {[llength $argv] > 0} {
    set corners $argv
}

set out build/system_transistors
file mkdir $out
set log $out/run.txt
set command [list signoff sim $config system_transistors --corner [join $corners ,] -j 2 --out $out/signoff]
puts [join $command]
set failed [catch {exec {*}$command > $log 2>@1}]
set handle [open $log]
puts [read $handle]
close $handle
exit $failed
