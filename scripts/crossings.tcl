#!/usr/bin/env tclsh
# Run the crossings configuration's benches at each of its corners: tclsh scripts/crossings.tcl

source [file join [file dirname [info script]] require.tcl]
require_kit
require_tool signoff
set config signoff/crossings/crossings.toml
set benches {wake short limit_loop bias_block ea_block buffer_block switch_block pg_block}
set corners {ss_cold_high ff_hot_low ff_cold_high ss_hot_low ss_passives_bcs ff_passives_wcs}

set out build/crossings
file mkdir $out
set failed 0
foreach corner $corners {
    set log $out/$corner.txt
    puts "signoff sim $config $benches --corner $corner"
    if {[catch {exec signoff sim $config {*}$benches --corner $corner --out $out/$corner > $log 2>@1}]} {
        set failed 1
    }
    set handle [open $log]
    puts [read $handle]
    close $handle
}
exit $failed
