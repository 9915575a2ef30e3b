#!/usr/bin/env tclsh
# Run signoff whole on each configuration given: tclsh scripts/signoff.tcl signoff/NAME.toml ...

if {[llength $argv] == 0} {
    puts stderr "signoff.tcl: no configuration given"
    exit 1
}
if {[auto_execok signoff] eq ""} {
    puts stderr "signoff.tcl: the signoff command is not on PATH"
    exit 1
}

set failed 0
foreach config $argv {
    puts "signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr}]} {
        set failed 1
    }
}
exit $failed
