#!/usr/bin/env tclsh
# Model bench: block runs, parameter file, the timed model in Icarus and the transistors' wake-up

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # event times of the Icarus testbench and of regulator.sp
    variable enable_s 10e-6
    variable step_s 250e-6
    variable end_s 300e-6

    # loads of the loop deck, in mA
    variable loads {0 1 5 20}
}

# Decks and runs

# Copy a deck into the run folder with the corner's header and the cells after its title line.
proc model::fill {deck folder header netlist} {
    variable root
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set path [file join $folder [file tail $deck]]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts -nonewline $channel $body
    close $channel
    return $path
}

# Run one deck in the folder and return its log.
proc model::spice {deck folder} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    if {$failed} {
        error "[file tail $deck]: ngspice stopped: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    check_log $text "[file tail $deck] (see $log)"
    return $text
}

# ngspice exits 0 after an error or a failed measure, so its log is searched for both. The
# gmin and source stepping warnings of the transient fallback are not failures.
proc model::check_log {text source} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|failed!|timestep too small|aborted} $line]} {
            error "$source: [string trim $line]"
        }
    }
}

# Figures printed as "name = number" lines. Each name must appear once with a finite number.
proc model::figures {text names source} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (.*)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$source: $name is printed twice"
            }
            dict set found $name [string trim $value]
        }
    }
    set figures {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$source: no figure $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$source: $name is not a number: \"$value\""
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Waveforms

proc model::record {path} {
    lassign [measure::split_vectors $path [measure::read_table $path {2}] 2] times vectors
    list $times [lindex $vectors 0]
}

# Fall of a signal from its value at start to its lowest point between start and end.
proc model::undershoot {times values start end} {
    measure::forward $times
    if {$start < [lindex $times 0] || $end > [lindex $times end] || $end <= $start} {
        error "the span $start to $end s is not inside the record"
    }
    set before [measure::interpolate $times $values $start]
    set lowest $before
    foreach time $times value $values {
        if {$time >= $start && $time <= $end && $value < $lowest} {
            set lowest $value
        }
    }
    expr {$before - $lowest}
}

# Wake-up time, inrush and undershoot of one pair of records, measured alike for the model and
# the transistors. The wake-up record stops at the load step, so its last 5% is the final value.
proc model::response {vout_path current_path} {
    variable enable_s
    variable step_s
    variable end_s
    lassign [record $vout_path] times vout
    lassign [record $current_path] current_times current
    lassign [measure::before $times $vout $step_s] wake_times wake_vout
    lassign [measure::before $current_times $current $step_s] wake_current_times wake_current

    set settle [measure::settle $wake_times $wake_vout $enable_s]
    set inrush [measure::window $wake_current_times $wake_current 1e-6 $enable_s]
    dict create \
        wake_us [dict get $settle settle_us] \
        inrush_ma [expr {[dict get $inrush mean] * 1e3}] \
        undershoot_mv [expr {[undershoot $times $vout $step_s $end_s] * 1e3}]
}

# Parameter file

# One "name value" line for each parameter, in SI units, in the order given.
proc model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.6e" $name $value]
    }
    close $channel
}

# Bench

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc model::main {} {
    variable root
    variable loads
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    foreach path [list $folder $header $netlist] {
        if {![file exists $path]} {
            error "$path does not exist"
        }
    }
    set decks [file join $root benches model]

    # block runs
    set text [spice [fill [file join $decks held.sp] $folder $header $netlist] $folder]
    set held [figures $text \
        {bleed_ohm bias_start_s ss_tau_s limit_0v_ma limit_1v_ma pair_on_v} held.sp]

    set names {}
    foreach load $loads {
        lappend names vout_${load}ma_v vref_${load}ma_v
    }
    set text [spice [fill [file join $decks loop.sp] $folder $header $netlist] $folder]
    set loop [figures $text $names loop.sp]
    set bandwidth {}
    foreach load $loads {
        set margin [measure::tian [file join $folder tian_v_${load}ma.dat] \
            [file join $folder tian_i_${load}ma.dat]]
        dict set bandwidth $load [dict get $margin ugf_hz]
    }

    set text [spice [fill [file join $decks pg.sp] $folder $header $netlist] $folder]
    set pg [figures $text {pg_gate_v pg_fall_v pg_rise_v pg_fall_delay_s pg_rise_delay_s} pg.sp]

    # parameter file
    set vref [dict get $loop vref_1ma_v]
    set parameters [dict create \
        vref_v $vref \
        offset_v [expr {[dict get $loop vout_1ma_v] - $vref}] \
        bias_start_s [dict get $held bias_start_s] \
        ss_tau_s [dict get $held ss_tau_s] \
        pair_on_v [dict get $held pair_on_v] \
        limit_0v_a [expr {[dict get $held limit_0v_ma] * 1e-3}] \
        limit_1v_a [expr {[dict get $held limit_1v_ma] * 1e-3 + 1.0 / [dict get $held bleed_ohm]}] \
        bleed_ohm [dict get $held bleed_ohm]]
    foreach load $loads {
        dict set parameters ugf_${load}ma_hz [dict get $bandwidth $load]
    }
    foreach name {pg_rise_v pg_fall_v pg_gate_v pg_rise_delay_s pg_fall_delay_s} {
        dict set parameters $name [dict get $pg $name]
    }
    dict set parameters cout_f 1e-6
    dict set parameters esr_ohm 0.01
    set parameter_file [file join $folder legwake_params.txt]
    write_parameters $parameter_file $parameters

    # the model in Icarus
    set program [file join $folder legwake_model.vvp]
    if {[catch {exec iverilog -g2012 -o $program [file join $root model legwake_model.sv] \
            [file join $decks legwake_model_tb.sv] 2>@1} message] || $message ne ""} {
        error "iverilog: $message"
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n $program +legwake_params=$parameter_file +vdd_v=$vdd \
        >& [file join $folder legwake_model.log]} message]
    cd $here
    if {$failed} {
        error "vvp stopped: $message (see legwake_model.log)"
    }
    set channel [open [file join $folder legwake_model.log] r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*(warning|error|fatal).*$} $text line]} {
        error "vvp: $line (see legwake_model.log)"
    }
    set model [response [file join $folder model_vout.dat] [file join $folder model_supply.dat]]

    # the transistors
    spice [fill [file join $decks regulator.sp] $folder $header $netlist] $folder
    set transistors [response [file join $folder regulator_vout.dat] \
        [file join $folder regulator_supply.dat]]

    # figures
    set wake [dict get $model wake_us]
    set reference [dict get $transistors wake_us]
    set lines {}
    lappend lines [list wake_error_pct [expr {abs($wake - $reference) / $reference * 100.0}]]
    lappend lines [list wake_us $wake] [list wake_transistor_us $reference]
    lappend lines [list inrush_ma [dict get $model inrush_ma]] \
        [list inrush_transistor_ma [dict get $transistors inrush_ma]]
    lappend lines [list undershoot_mv [dict get $model undershoot_mv]] \
        [list undershoot_transistor_mv [dict get $transistors undershoot_mv]]
    lappend lines [list vref_v $vref] \
        [list offset_mv [expr {[dict get $parameters offset_v] * 1e3}]] \
        [list bias_start_us [expr {[dict get $parameters bias_start_s] * 1e6}]] \
        [list ss_tau_us [expr {[dict get $parameters ss_tau_s] * 1e6}]] \
        [list pair_on_v [dict get $parameters pair_on_v]] \
        [list limit_0v_ma [expr {[dict get $parameters limit_0v_a] * 1e3}]] \
        [list limit_1v_ma [expr {[dict get $parameters limit_1v_a] * 1e3}]] \
        [list bleed_kohm [expr {[dict get $parameters bleed_ohm] * 1e-3}]]
    foreach load $loads {
        lappend lines [list ugf_${load}ma_khz [expr {[dict get $bandwidth $load] * 1e-3}]]
    }
    lappend lines [list pg_rise_v [dict get $pg pg_rise_v]] \
        [list pg_fall_v [dict get $pg pg_fall_v]] \
        [list pg_gate_v [dict get $pg pg_gate_v]] \
        [list pg_rise_delay_us [expr {[dict get $pg pg_rise_delay_s] * 1e6}]] \
        [list pg_fall_delay_us [expr {[dict get $pg pg_fall_delay_s] * 1e6}]]
    join [lmap line $lines {format "%s = %.6g" {*}$line}] \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} result]} {
        puts stderr "model: $result"
        exit 1
    }
    puts $result
}
