#!/usr/bin/env tclsh
# Datasheet figures of the benches that no row uses, at the three corners:
# tclsh scripts/datasheet.tcl ?BENCH ...?

source [file join [file dirname [info script]] require.tcl]
require_tool signoff
set benches [expr {[llength $argv] ? $argv : {idle shutdown line_step stress ea_block bias_block}}]
set corners {typical slow_cold fast_hot}
set out build/datasheet
file mkdir $out

foreach bench $benches {
    set figures {}
    set names {}
    foreach corner $corners {
        if {[catch {exec signoff sim signoff/legwake.toml $bench --corner $corner --samples 0 2>@1} message]} {
            fail "$bench at $corner: $message"
        }
        set log build/signoff/legwake.sim.$bench/spec/$bench/$corner/run.log
        if {![file isfile $log]} {
            fail "$log is missing"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        # figures printed by meas or echo as "name = number"
        foreach line [split $text \n] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+(at|from|targ)=.*)?$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    fail "$log: $name = $value is not a number"
                }
                if {$name ni $names} {
                    lappend names $name
                }
                dict set figures $name $corner $value
            }
        }
    }
    if {[llength $names] == 0} {
        fail "$bench printed no figures"
    }
    set lines [list [format "%-28s %14s %14s %14s" figure {*}$corners]]
    foreach name $names {
        set row [list $name]
        foreach corner $corners {
            lappend row [expr {[dict exists $figures $name $corner]
                ? [format %.4g [dict get $figures $name $corner]] : "-"}]
        }
        lappend lines [format "%-28s %14s %14s %14s" {*}$row]
    }
    set channel [open $out/$bench.txt w]
    puts $channel [join $lines \n]
    close $channel
    puts "== $bench (build/datasheet/$bench.txt)"
    puts [join $lines \n]
}
