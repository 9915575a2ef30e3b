#!/usr/bin/env tclsh
# Pass device per um at the corners that size it: tclsh scripts/characterise.tcl

source [file join [file dirname [info script]] require.tcl]
require_kit
require_tool ngspice
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set deck [file normalize benches/characterise_pass.sp]

# name, MOS corner, temperature, supply
set runs {
    off_fast_hot  mos_ff 125 3.6
    drive_slow_hot mos_ss 125 2.7
    drive_typical mos_tt 27 3.3
}

set channel [open $deck r]
set body [join [lrange [split [read $channel] \n] 1 end] \n]
close $channel

set out build/characterise
file mkdir $out
set results {}
foreach {name corner temp supply} $runs {
    set folder $out/$name
    file mkdir $folder
    file copy -force $kit/.spiceinit $folder/.spiceinit
    set channel [open $folder/run.sp w]
    puts $channel "Legwake pass device, $name: $corner, $temp C, $supply V"
    puts $channel ".lib $kit/models/cornerMOShv.lib $corner"
    puts $channel ".temp $temp"
    puts $channel ".param vsupply=$supply"
    puts $channel $body
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} log]
    cd $here
    set channel [open $folder/run.log w]
    puts $channel $log
    close $channel
    if {$status || [regexp -line {^Error|^Warning from checkvalid} $log]} {
        fail "ngspice failed in $folder, see run.log"
    }

    set off {}
    set drive {}
    foreach line [split $log \n] {
        if {[regexp {^off pA/um: (\S+) (\S+) (\S+)$} $line -> a b c]} {
            set off [list $a $b $c]
        } elseif {[regexp {^drive uA/um at (\S+) V: (\S+) (\S+) (\S+)$} $line -> vgs a b c]} {
            lappend drive $vgs [list $a $b $c]
        }
    }
    if {[llength $off] != 3 || [llength $drive] != 8} {
        fail "$folder/run.log lacks the off or drive lines"
    }
    foreach value [concat $off {*}[dict values $drive]] {
        if {![string is double -strict $value]} {
            fail "$folder/run.log: \"$value\" is not a number"
        }
    }
    dict set results $name [list $off $drive]
}

# report
set lines [list "Pass device per um (sg13_hv_pmos, one 10 um finger), L = 0.5, 0.7, 1 um" ""]
lassign [dict get $results off_fast_hot] off
lappend lines [format "off-current, fast_hot (ff, 125 C, 3.6 V), pA/um:  %8.1f %8.1f %8.1f" {*}$off]
foreach name {drive_slow_hot drive_typical} {
    lassign [dict get $results $name] off drive
    dict for {vgs values} $drive {
        lappend lines [format "drive at |Vgs| %.1f V, %s, uA/um:  %8.2f %8.2f %8.2f" $vgs $name {*}$values]
    }
}
set channel [open $out/pass.txt w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
