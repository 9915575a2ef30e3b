#!/usr/bin/env tclsh
# Run signoff whole on each configuration given: tclsh scripts/signoff.tcl signoff/NAME.toml ...

source [file join [file dirname [info script]] require.tcl]
if {[llength $argv] == 0} {
    fail "no configuration given"
}
require_tool signoff

set failed 0
foreach config $argv {
    puts "signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr}]} {
        set failed 1
    }
}
exit $failed
