#!/usr/bin/env tclsh
# Datasheet figures and the output error budget at the three corners: tclsh scripts/datasheet.tcl ?BENCH ...?

source [file join [file dirname [info script]] require.tcl]

namespace eval datasheet {
    variable config signoff/legwake.toml
    variable corners {typical slow_cold fast_hot}
    variable benches {idle shutdown line_step stress ea_block bias_block pg_block budget
        load_step_trace short_trace ground_current}
    variable samples 30
    variable limit_mv 36.0
}

# Figures of a run log

# Every "name = number" line that meas or echo printed. A failed measure leaves an error line and
# an echo with no value, and both are errors here rather than a missing row in the table.
proc datasheet::figures {text source} {
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*Error\M} $line] || [regexp {failed!\s*$} $line]} {
            error "$source:$number: $line"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name rest]} {
            if {![regexp {^(\S+)(\s+(at|from|targ)=.*)?\s*$} $rest -> value]
                    || ![string is double -strict $value] || [catch {expr {double($value)}} value]
                    || abs($value) == Inf} {
                error "$source:$number: $name has no number: \"[string trim $rest]\""
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "$source: no figures"
    }
    return $figures
}

proc datasheet::read_log {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    figures $text $path
}

# Error budget

# Sample standard deviation (n - 1)
proc datasheet::sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs two values or more, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: \"$value\""
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# The terms of one corner in mV, from the figures of the run without mismatch and the list of
# VOUT at 1 mA (in V) of the mismatch run. The line term is the larger of the two loads'. The sum
# adds magnitudes, because every term can fall on the low or the high side.
proc datasheet::budget {nominal outputs} {
    foreach name {offset_mv load_regulation_mv line_1ma_mv line_20ma_mv} {
        if {![dict exists $nominal $name]} {
            error "the run without mismatch printed no $name"
        }
    }
    set line [dict get $nominal line_1ma_mv]
    if {abs([dict get $nominal line_20ma_mv]) > abs($line)} {
        set line [dict get $nominal line_20ma_mv]
    }
    set terms [dict create \
        offset_mv [dict get $nominal offset_mv] \
        random_mv [expr {3.0 * 1e3 * [sigma $outputs]}] \
        load_mv [dict get $nominal load_regulation_mv] \
        line_mv $line]
    set sum 0.0
    dict for {name value} $terms {
        set sum [expr {$sum + abs($value)}]
    }
    dict set terms sum_mv $sum
    return $terms
}

# Runs

# Run BENCH at each corner, each into a folder of its own under ROOT, with any further signoff
# sim options, and return the corners' run folders. The corners run one at a time because
# line_step and stress set VDD themselves, and signoff refuses a deck without {vdd} at corners
# of different supplies.
proc datasheet::simulate {bench root args} {
    variable config
    variable corners
    set runs {}
    foreach corner $corners {
        set out [file join $root $corner]
        set command [list signoff sim $config $bench --corner $corner -j 2 --out $out {*}$args]
        puts [join $command]
        if {[catch {exec {*}$command 2>@1} message]} {
            error "$bench at $corner: $message"
        }
        dict set runs $corner [file join $out spec $bench]
    }
    return $runs
}

# Figures of each corner, as a dict of corner and figure
proc datasheet::corner_figures {runs} {
    set figures {}
    dict for {corner folder} $runs {
        dict set figures $corner [read_log [file join $folder $corner run.log]]
    }
    return $figures
}

# One line a figure, one column a corner
proc datasheet::table {figures} {
    variable corners
    set names {}
    foreach corner $corners {
        foreach name [dict keys [dict get $figures $corner]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set lines [list [format "%-28s %14s %14s %14s" figure {*}$corners]]
    foreach name $names {
        set row [list $name]
        foreach corner $corners {
            lappend row [expr {[dict exists $figures $corner $name]
                ? [format %.4g [dict get $figures $corner $name]] : "-"}]
        }
        lappend lines [format "%-28s %14s %14s %14s" {*}$row]
    }
    join $lines \n
}

proc datasheet::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    puts "== $path"
    puts $text
}

# The budget needs two runs: one without mismatch for the systematic terms, and the mismatch
# run for the random one, each into its own folder because signoff sim empties its folder.
proc datasheet::budget_table {out} {
    variable corners
    variable samples
    variable limit_mv
    set nominal_runs [simulate budget build/signoff/legwake.sim.budget --samples 0]
    set mismatch_runs [simulate budget build/signoff/legwake.sim.budget.mismatch --samples $samples]
    set nominal [corner_figures $nominal_runs]
    write $out/budget_figures.txt [table $nominal]

    set terms {}
    foreach corner $corners {
        set folder [dict get $mismatch_runs $corner]
        if {[llength [glob -nocomplain -types d [file join $folder ${corner}_sample_*]]] != $samples} {
            error "$folder holds other than $samples samples of $corner"
        }
        set outputs {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set log [file join $folder ${corner}_sample_$sample run.log]
            set figures [read_log $log]
            if {![dict exists $figures vout_1ma_v]} {
                error "$log: no vout_1ma_v"
            }
            lappend outputs [dict get $figures vout_1ma_v]
        }
        dict set terms $corner [budget [dict get $nominal $corner] $outputs]
    }

    set rows {
        offset_mv {systematic offset}
        random_mv {random offset, 3 sigma}
        load_mv {load regulation}
        line_mv {line regulation}
        sum_mv {sum of magnitudes}
    }
    set lines [list [format "%-28s %12s %12s %12s" {term (mV)} {*}$corners]]
    foreach {name label} $rows {
        set row [list $label]
        foreach corner $corners {
            set format [expr {$name in {random_mv sum_mv} ? "%.1f" : "%+.1f"}]
            lappend row [format $format [dict get $terms $corner $name]]
        }
        lappend lines [format "%-28s %12s %12s %12s" {*}$row]
    }
    lappend lines [format "%-28s %12s %12s %12s" limit {*}[lrepeat 3 [format %.1f $limit_mv]]]
    lappend lines ""
    foreach corner $corners {
        lappend lines "$corner without mismatch: [dict get $nominal_runs $corner]"
        lappend lines "$corner, $samples mismatch samples: [dict get $mismatch_runs $corner]"
    }
    lappend lines "made [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    write $out/budget.txt [join $lines \n]
}

proc datasheet::main {arguments} {
    variable benches
    set out build/datasheet
    file mkdir $out
    foreach bench [expr {[llength $arguments] ? $arguments : $benches}] {
        if {$bench eq "budget"} {
            budget_table $out
            continue
        }
        set runs [simulate $bench build/signoff/legwake.sim.$bench --samples 0]
        write $out/$bench.txt [table [corner_figures $runs]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    require_kit
    require_tool signoff
    if {[catch {datasheet::main $argv} message]} {
        fail $message
    }
}
