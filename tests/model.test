# Tests of scripts/model.tcl and of the parameter file and equations of model/legwake_model.sv

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model.tcl]

# Scratch folder outside the repository
set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary legwake_model_[pid]]
file delete -force $scratch
file mkdir $scratch

# Helpers

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Records on the bench's timeline, one sample every 0.1 us up to 300 us. VOUT rises from the
# 10 us enable on an RC of tau to 1.2 V and dips by 7 mV at the 250 us load step, holding 4 mV
# down after 260 us. The current is 70 mA from 11 to 30 us and 1 mA after, with a 150 mA block
# after the step that the inrush must not see.
proc bench_records {name tau {end 300e-6}} {
    set vout_lines {}
    set current_lines {}
    for {set index 0} {$index * 0.1e-6 <= $end + 1e-12} {incr index} {
        set time [expr {$index * 0.1e-6}]
        set vout 0.0
        if {$time > 10e-6} {
            set vout [expr {1.2 * (1.0 - exp(-($time - 10e-6) / $tau))}]
        }
        if {$time > 250e-6 && $time <= 252e-6} {
            set vout [expr {$vout - 7e-3 * ($time - 250e-6) / 2e-6}]
        } elseif {$time > 252e-6 && $time <= 260e-6} {
            set vout [expr {$vout - 7e-3 + 3e-3 * ($time - 252e-6) / 8e-6}]
        } elseif {$time > 260e-6} {
            set vout [expr {$vout - 4e-3}]
        }
        set current 0.0
        if {$time >= 11e-6 && $time <= 30e-6} {
            set current 70e-3
        } elseif {$time > 30e-6} {
            set current 1e-3
        }
        if {$time >= 260e-6 && $time <= 270e-6} {
            set current 150e-3
        }
        lappend vout_lines [format "%.9e %.9e" $time $vout]
        lappend current_lines [format "%.9e %.9e" $time $current]
    }
    list [write_text [file join $::scratch ${name}_vout.dat] [join $vout_lines \n]\n] \
        [write_text [file join $::scratch ${name}_current.dat] [join $current_lines \n]\n]
}

# Settling time of those records: the final value is the mean of 1.2 V (1 - exp(-t/tau)) over the
# last 5% of the 250 us before the step, and the band is 2% of it.
proc bench_wake_us {tau} {
    set start [expr {237.5e-6 - 10e-6}]
    set end [expr {250e-6 - 10e-6}]
    set tail [expr {$tau / ($end - $start) * (exp(-$start / $tau) - exp(-$end / $tau))}]
    set final [expr {1.2 * (1.0 - $tail)}]
    expr {-$tau * log((1.2 - 0.98 * $final) / 1.2) * 1e6}
}

# Typical parameters of the model, in the file's units
set typical [dict create \
    vref_v 1.1994 offset_v -2.71e-3 bias_start_s 0.992e-6 ss_tau_s 17.28e-6 pair_on_v 0.53 \
    limit_0v_a 66.93e-3 limit_1v_a 65.79e-3 bleed_ohm 260.3e3 \
    ugf_0ma_hz 1.053e3 ugf_1ma_hz 138.7e3 ugf_5ma_hz 392.8e3 ugf_20ma_hz 821.4e3 \
    pg_rise_v 1.1073 pg_fall_v 1.0185 pg_gate_v 1.1093 pg_rise_delay_s 0.731e-6 \
    pg_fall_delay_s 0.293e-6 cout_f 1e-6 esr_ohm 0.01]

# Parameter file text from a dict, with names left out and whole lines added
proc parameter_text {parameters {drop {}} {extra {}}} {
    set lines {}
    dict for {name value} $parameters {
        if {$name ni $drop} {
            lappend lines "$name $value"
        }
    }
    join [concat $lines $extra] \n
}

# Error voltage between two loads of the loop law, gm linear in load between the table points
proc loop_drop {parameters low high} {
    set loads {0 1e-3 5e-3 20e-3}
    set gms [lmap name {ugf_0ma_hz ugf_1ma_hz ugf_5ma_hz ugf_20ma_hz} {
        expr {2.0 * acos(-1) * 1e-6 * [dict get $parameters $name]}
    }]
    set drop 0.0
    for {set index 0} {$index < 3} {incr index} {
        set a [lindex $loads $index]
        set b [lindex $loads $index+1]
        set from [expr {max($a, $low)}]
        set to [expr {min($b, $high)}]
        if {$to <= $from} {
            continue
        }
        set slope [expr {([lindex $gms $index+1] - [lindex $gms $index]) / ($b - $a)}]
        set gm_from [expr {[lindex $gms $index] + $slope * ($from - $a)}]
        set gm_to [expr {[lindex $gms $index] + $slope * ($to - $a)}]
        set drop [expr {$drop + log($gm_to / $gm_from) / $slope}]
    }
    return $drop
}

# Compile the model with a testbench into the scratch folder
proc compile {bench name} {
    set program [file join $::scratch $name.vvp]
    set output [exec iverilog -g2012 -o $program [file join $::root model legwake_model.sv] \
        $bench 2>@1]
    if {$output ne ""} {
        error "iverilog: $output"
    }
    return $program
}

# Run a compiled model in a folder of its own; returns exit status and output
proc simulate {program folder args} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $program {*}$args 2>@1} output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    list $status $output
}

set bench_program [compile [file join $root benches model legwake_model_tb.sv] bench]
set restart_program [compile [file join $cases legwake_model_restart_tb.sv] restart]

# Runs the bench's testbench with a parameter file, returning status and output
proc bench_run {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set path [write_text [file join $folder parameters.txt] $text]
    simulate $::bench_program $folder +legwake_params=$path +vdd_v=3.3
}

# Figures printed by the bench

test figures-read {echo lines are read, ngspice's measure lines are not} -body {
    set log "bleed_a             =  -4.6e-06 at=  7.0e-06\nbleed_ohm = 260343\n"
    model::figures "${log}ss_tau_s = 1.728e-05\n" {bleed_ohm ss_tau_s} deck
} -result {bleed_ohm 260343.0 ss_tau_s 1.728e-5}

test figures-missing {a figure that was never printed fails} -body {
    model::figures "bleed_ohm = 260343\n" {bleed_ohm ss_tau_s} deck
} -returnCodes error -match glob -result {deck: no figure ss_tau_s}

test figures-empty {the echo of a failed measure fails} -body {
    model::figures "ss_tau_s = \n" {ss_tau_s} deck
} -returnCodes error -match glob -result {*not a number*}

test figures-garbled {a value that is not one finite number fails} -body {
    set results {}
    foreach value {nan inf 1.5abc {1 2}} {
        lappend results [catch {model::figures "ss_tau_s = $value\n" {ss_tau_s} deck}]
    }
    return $results
} -result {1 1 1 1}

test figures-twice {a figure printed twice fails} -body {
    model::figures "ss_tau_s = 1\nss_tau_s = 2\n" {ss_tau_s} deck
} -returnCodes error -match glob -result {*printed twice*}

# ngspice logs

test log-measure {a failed measure fails the run} -body {
    model::check_log "t2 = 5E-07\n meas tran t2 when v(a)=3 rise=1 failed!\n" deck
} -returnCodes error -match glob -result {deck: meas tran t2*failed!}

test log-error {an error line fails the run} -body {
    model::check_log "Error: measure  t1  when(WHEN) : out of interval\n" deck
} -returnCodes error -match glob -result {deck: Error: measure*}

test log-timestep {a stopped transient fails the run} -body {
    model::check_log "doAnalyses: TRAN:  Timestep too small; time = 2.1e-05\n" deck
} -returnCodes error -match glob -result {*Timestep too small*}

test log-fallback {the operating point's fallback to a transient is not a failure} -body {
    set log "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    model::check_log "${log}Note: Transient op started\n" deck
} -result {}

# Decks

test fill-deck {the title stays first, the header and cells follow, ROOT is the project} -body {
    set folder [file join $scratch fill]
    file mkdir $folder
    set deck [write_text [file join $scratch deck.sp] \
        "Title line\n\n.include \$ROOT/top/legwake.spice\nr1 a 0 1k\n"]
    set channel [open [model::fill $deck $folder /h/header.spice /n/cells.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    list [lrange $lines 0 2] [string equal [lindex $lines 4] ".include $root/top/legwake.spice"]
} -result {{{Title line} {.include /h/header.spice} {.include /n/cells.spice}} 1}

# Waveforms

test undershoot-dip {a 7 mV dip after the step reads 7 mV} -body {
    set times {}
    set values {}
    foreach {time value} {0 1.2 250e-6 1.2 251e-6 1.193 255e-6 1.195 300e-6 1.196} {
        lappend times $time
        lappend values $value
    }
    format %.4f [expr {[model::undershoot $times $values 250e-6 300e-6] * 1e3}]
} -result 7.0000

test undershoot-rise {a step that only rises reads no undershoot} -body {
    model::undershoot {0 250e-6 251e-6 300e-6} {1.2 1.2 1.21 1.205} 250e-6 300e-6
} -result 0.0

test undershoot-outside {a span beyond the record fails} -body {
    model::undershoot {0 250e-6 280e-6} {1.2 1.2 1.19} 250e-6 300e-6
} -returnCodes error -match glob -result {*not inside the record}

test response-known {wake-up, inrush and undershoot of records with known answers} -body {
    lassign [bench_records known 17e-6] vout current
    set figures [model::response $vout $current]
    list [near [dict get $figures wake_us] [bench_wake_us 17e-6] 0.02] \
        [near [dict get $figures inrush_ma] 70.0 0.01] \
        [near [dict get $figures undershoot_mv] 7.0 0.01]
} -result {1 1 1}

test response-tau {a soft start twice as slow reads twice the wake-up time} -body {
    lassign [bench_records slow 34e-6] vout current
    near [dict get [model::response $vout $current] wake_us] [bench_wake_us 34e-6] 0.02
} -result 1

test response-short {records that stop before the load step fail} -body {
    lassign [bench_records short 17e-6 200e-6] vout current
    model::response $vout $current
} -returnCodes error -match glob -result {the record ends at 0.0002 s, before *}

test response-garbled {a garbled record fails} -body {
    lassign [bench_records garbled 17e-6] unused current
    set vout [write_text [file join $scratch garbled_vout.dat] "0 0\n1e-6 x\n"]
    model::response $vout $current
} -returnCodes error -match glob -result {*not a number*}

# Parameter file

test parameters-written {every parameter is written as one name and one number} -body {
    set path [file join $scratch written.txt]
    model::write_parameters $path {vref_v 1.1994 ss_tau_s 17.28e-6}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
} -result "vref_v 1.199400e+00\nss_tau_s 1.728000e-05\n"

# The model in Icarus

test model-typical {the bench's testbench runs with a complete parameter file} -body {
    lassign [bench_run typical [parameter_text $typical]] status output
    return $status
} -result 0

test model-wake {wake-up follows the soft start's RC from the enable edge and the loop's lag} -body {
    set folder [file join $scratch typical]
    set figures [model::response [file join $folder model_vout.dat] \
        [file join $folder model_supply.dat]]
    set vref [dict get $typical vref_v]
    set final [expr {$vref + [dict get $typical offset_v]}]
    set rc [expr {[dict get $typical ss_tau_s] * 1e6 * log($vref / (0.02 * $final))}]
    set lag [expr {[dict get $figures wake_us] - $rc}]
    expr {$lag > 0.0 && $lag < 1.5 ? "within" : "$lag us past the RC's $rc us"}
} -result within

test model-inrush {a cold start catches up at the limit} -body {
    set folder [file join $scratch typical]
    set figures [model::response [file join $folder model_vout.dat] \
        [file join $folder model_supply.dat]]
    near [dict get $figures inrush_ma] [expr {[dict get $typical limit_0v_a] * 1e3}] 0.3
} -result 1

test model-catchup {VOUT rises at the limit less the load over the 1 uF} -body {
    set folder [file join $scratch typical]
    lassign [model::record [file join $folder model_vout.dat]] times values
    set rise [expr {[measure::interpolate $times $values 30e-6] \
        - [measure::interpolate $times $values 25e-6]}]
    set level [measure::interpolate $times $values 27.5e-6]
    set limit [expr {[dict get $typical limit_0v_a] + ([dict get $typical limit_1v_a] \
        - [dict get $typical limit_0v_a]) * $level}]
    set expected [expr {5e-6 * ($limit - 1e-3 - $level / [dict get $typical bleed_ohm]) / 1e-6}]
    near $rise $expected [expr {0.002 * $expected}]
} -result 1

test model-regulation {VOUT sits at the reference plus the offset at 1 mA} -body {
    lassign [model::record [file join $scratch typical model_vout.dat]] times values
    set level [measure::interpolate $times $values 249e-6]
    set expected [expr {[dict get $typical vref_v] + [dict get $typical offset_v]}]
    near $level $expected 0.2e-3
} -result 1

test model-step {the 1 to 20 mA step drops VOUT by the loop law's error voltage} -body {
    set folder [file join $scratch typical]
    set figures [model::response [file join $folder model_vout.dat] \
        [file join $folder model_supply.dat]]
    set expected [expr {[loop_drop $typical 1e-3 20e-3] * 1e3}]
    near [dict get $figures undershoot_mv] $expected 0.15
} -result 1

test model-restart {a restart ramps from the charged output, and PG waits for vref_ss} -body {
    set parameters [dict replace $typical pg_gate_v 1.15]
    set folder [file join $scratch restart]
    file mkdir $folder
    set path [write_text [file join $folder parameters.txt] [parameter_text $parameters]]
    lassign [simulate $restart_program $folder +legwake_params=$path] status output
    if {$status != 0} {
        error $output
    }
    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set vref [dict get $parameters vref_v]
    set tau [dict get $parameters ss_tau_s]
    set gate_us [expr {10.0 + $tau * 1e6 * log($vref / ($vref - 1.15)) \
        + [dict get $parameters pg_rise_delay_s] * 1e6}]
    list [near [dict get $printed pg_up_us] $gate_us 0.1] \
        [expr {[dict get $printed restart_peak_ma] < 5.0}] \
        [expr {[dict get $printed restart_low_v] > [dict get $printed vout_off_v] - 3e-3}] \
        [dict get $printed pg_before_enable] [dict get $printed pg_in_shutdown] \
        [dict get $printed pg_end]
} -result {1 1 1 0 0 1}

test model-defaults {without a parameter file the module's own figures are used} -body {
    lassign [simulate $restart_program [file join $scratch defaults]] status output
    return $status
} -result 0

test model-unreadable {a parameter file that can't be read stops the run} -body {
    lassign [simulate $bench_program [file join $scratch unreadable] \
        +legwake_params=[file join $scratch no_such_file.txt] +vdd_v=3.3] status output
    list [expr {$status != 0}] [string match {*cannot read*} $output]
} -result {1 1}

test model-missing {a parameter left out stops the run} -body {
    lassign [bench_run missing [parameter_text $typical esr_ohm]] status output
    list [expr {$status != 0}] [string match {*has no esr_ohm*} $output]
} -result {1 1}

test model-empty {an empty parameter file stops the run} -body {
    lassign [bench_run empty ""] status output
    list [expr {$status != 0}] [string match {*has no vref_v*} $output]
} -result {1 1}

test model-garbled {a value that is not one number stops the run} -body {
    set results {}
    foreach value {1.2x nan 1e400 {1.2 3}} {
        set text [parameter_text $typical vref_v [list "vref_v $value"]]
        lassign [bench_run garbled $text] status output
        lappend results [expr {$status != 0 && [string match {*not a "name number" line*} $output]}]
    }
    return $results
} -result {1 1 1 1}

test model-unknown {a parameter the model does not know stops the run} -body {
    lassign [bench_run unknown [parameter_text $typical {} [list "ss_tau_us 17.28"]]] status output
    list [expr {$status != 0}] [string match {*unknown parameter ss_tau_us*} $output]
} -result {1 1}

test model-twice {a parameter given twice stops the run} -body {
    lassign [bench_run twice [parameter_text $typical {} [list "ss_tau_s 20e-6"]]] status output
    list [expr {$status != 0}] [string match {*ss_tau_s is given twice*} $output]
} -result {1 1}

test model-range {a time constant of zero stops the run} -body {
    lassign [bench_run range [parameter_text $typical ss_tau_s [list "ss_tau_s 0"]]] status output
    list [expr {$status != 0}] [string match {*out of its range*} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
