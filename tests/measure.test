# Tests of scripts/measure.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts measure.tcl]
source $script
source [file join $cases generate.tcl]

# Scratch folder outside the repository
set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary legwake_measure_[pid]]
file delete -force $scratch
file mkdir $scratch

# Helpers

# Run the command line, returning exit status, stdout and stderr
proc cli {args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach path [list $out $err] {
        set channel [open $path r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

# Figures printed by a successful run, as a dict
proc figures {args} {
    lassign [cli {*}$args] status out err
    if {$status != 0} {
        error "exit $status: $err"
    }
    set result {}
    foreach line [split $out \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# A failing run must exit non-zero, print no figure and explain itself on stderr
proc refused {args} {
    lassign [cli {*}$args] status out err
    if {$status == 0 || $out ne "" || $err eq ""} {
        return "status $status, stdout \"$out\", stderr \"$err\""
    }
    return $err
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Phase margin and crossing of an analytic loop gain by bisection on log frequency. The loops
# here have |T| falling steadily, so the single crossing is the first.
proc analytic_margin {gain low high} {
    set log_low [expr {log10($low)}]
    set log_high [expr {log10($high)}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($log_low + $log_high)}]
        lassign [{*}$gain [expr {10.0 ** $middle}]] re im
        if {hypot($re, $im) > 1.0} {
            set log_low $middle
        } else {
            set log_high $middle
        }
    }
    set ugf [expr {10.0 ** $log_low}]
    lassign [{*}$gain $ugf] re im
    list [expr {180.0 + atan2($im, $re) * 180.0 / acos(-1)}] $ugf
}

# Tolerance for the loop tests: 1 degree and 2 percent
proc matches {pm ugf expected} {
    lassign $expected pm_expected ugf_expected
    expr {abs($pm - $pm_expected) <= 1.0 && abs($ugf / $ugf_expected - 1.0) <= 0.02}
}

# A wrong loop gain is caught when it is refused or lands outside the tolerance
proc caught {frequencies gains expected} {
    if {[catch {measure::margin $frequencies $gains} result]} {
        return 1
    }
    expr {![matches [dict get $result pm_deg] [dict get $result ugf_hz] $expected]}
}

proc scaled {gains factor} {
    lmap gain $gains {list [expr {$factor * [lindex $gain 0]}] [expr {$factor * [lindex $gain 1]}]}
}

# Flip the sign of the probe current in a run
proc reversed_probe {run} {
    lset run 2 [lmap value [lindex $run 2] {list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]}]
    return $run
}

# Wrong variants of one probe measurement that were not caught
proc uncaught {voltage_path current_path expected variants} {
    lassign [measure::tian_runs $voltage_path $current_path] frequencies voltage_run current_run
    set gains [measure::tian_gain $voltage_run $current_run]
    set missed {}
    foreach {name variant} [list \
            double [scaled $gains 2.0] \
            half [scaled $gains 0.5] \
            negated [scaled $gains -1.0] \
            reversed_probe [measure::tian_gain $voltage_run [reversed_probe $current_run]] \
            swapped_runs [measure::tian_gain $current_run $voltage_run]] {
        if {$name in $variants && ![caught $frequencies $variant $expected]} {
            lappend missed $name
        }
    }
    return $missed
}

# Two-pole loop of tests/cases/tian_loop.sp
set deck [file join $cases tian_loop.sp]
set channel [open $deck r]
regexp -line {^\.param (.*)$} [read $channel] -> parameters
close $channel
foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $parameters] {
    set loop($name) $value
}

proc loop_gain {frequency} {
    global loop
    set w [expr {2.0 * acos(-1) * $frequency}]
    set first [cases::cdiv [list [expr {$loop(gm1) * $loop(r1)}] 0.0] \
        [list 1.0 [expr {$w * $loop(r1) * $loop(c1)}]]]
    set second [cases::cdiv [list $loop(gm2) 0.0] \
        [list [expr {1.0 / $loop(ro) + 1.0 / $loop(rs)}] [expr {$w * ($loop(co) + $loop(cs))}]]]
    cases::cmul $first $second
}

# Tian loop gain with ngspice

set spice [file join $scratch spice]
file mkdir $spice
set here [pwd]
cd $spice
set spice_status [catch {exec ngspice -b $deck > [file join $spice ngspice.log] 2>@1} spice_message]
cd $here
testConstraint spice_ran [expr {$spice_status == 0}]

test tian-spice-1 {ngspice runs the two-pole loop} -body {
    list $spice_status [file exists [file join $spice tian_v.dat]] \
        [file exists [file join $spice tian_i.dat]]
} -result {0 1 1}

test tian-spice-2 {the analytic loop sits in the range the catches need} -body {
    lassign [analytic_margin loop_gain 10.0 1e8] pm ugf
    expr {$pm > 50.0 && $pm < 65.0 && $ugf > 1e4 && $ugf < 1e6}
} -result 1

test tian-spice-3 {phase margin and crossing match the transfer function} -constraints spice_ran -body {
    set result [figures tian -dir $spice]
    lassign [analytic_margin loop_gain 10.0 1e8] pm ugf
    lassign [loop_gain 10.0] re im
    list [near [dict get $result pm_deg] $pm 1.0] \
        [near [dict get $result ugf_hz] $ugf [expr {0.02 * $ugf}]] \
        [near [dict get $result gain_db] [expr {20.0 * log10(hypot($re, $im))}] 0.1] \
        [lsort [dict keys $result]]
} -result {1 1 1 {gain_db pm_deg ugf_hz}}

test tian-spice-4 {double or half gain, a flipped sign and swapped runs are caught} -constraints spice_ran -body {
    uncaught [file join $spice tian_v.dat] [file join $spice tian_i.dat] \
        [analytic_margin loop_gain 10.0 1e8] {double half negated reversed_probe swapped_runs}
} -result {}

test tian-spice-5 {swapped files are refused} -constraints spice_ran -body {
    refused tian -dir $spice -voltage tian_i.dat -current tian_v.dat
} -match glob -result {*v(SENSE) - v(VOUT) is not 1*}

test tian-spice-6 {SIGNOFF_DIR is used when no -dir is given} -constraints spice_ran -setup {
    set env(SIGNOFF_DIR) $spice
} -body {
    dict get [figures tian -prefix loop_] loop_pm_deg
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match regexp -result {^[0-9.]+$}

# Tian loop gain from the generated data

test tian-data-1 {the regulator-like loop matches its transfer function} -body {
    set result [figures tian -dir $cases -voltage ldo_v.dat -current ldo_i.dat]
    lassign [analytic_margin cases::ldo_gain 10.0 1e8] pm ugf
    list [near [dict get $result pm_deg] $pm 1.0] \
        [near [dict get $result ugf_hz] $ugf [expr {0.02 * $ugf}]] [expr {$pm > 40.0}]
} -result {1 1 1}

# The 600 Ohm sense load draws little next to 1 uF, so the probe current hardly matters in
# this loop and a reversed probe current is left to the ngspice loop above.
test tian-data-2 {double or half gain, a flipped sign and swapped runs are caught} -body {
    uncaught [file join $cases ldo_v.dat] [file join $cases ldo_i.dat] \
        [analytic_margin cases::ldo_gain 10.0 1e8] {double half negated swapped_runs}
} -result {}

# Loop gains given point by point in dB and degrees, straight in log frequency between points,
# so each fall through 0 dB and its phase are known exactly
proc polar_gains {dbs phases} {
    lmap db $dbs phase $phases {
        set magnitude [expr {10.0 ** ($db / 20.0)}]
        set angle [expr {$phase * acos(-1) / 180.0}]
        list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
    }
}
set decades {1.0 10.0 100.0 1e3 1e4 1e5 1e6}
set dip_dbs {10 -10 -10 10 10 -10 -20}

test tian-worst-1 {the later, poorer fall is taken over the first} -body {
    set gains [polar_gains $dip_dbs {-10 -40 -40 -60 -100 -140 -170}]
    set result [measure::worst_margin $decades $gains]
    list [near [dict get $result pm_deg] 60.0 1e-6] \
        [near [dict get $result ugf_hz] [expr {10.0 ** 4.5}] 1e-3] \
        [near [dict get [measure::margin $decades $gains] pm_deg] 155.0 1e-6] \
        [dict get $result no_crossing]
} -result {1 1 1 0}

test tian-worst-2 {the first fall is taken when it is the poorer} -body {
    set gains [polar_gains $dip_dbs {-80 -160 -40 -60 -80 -100 -170}]
    set result [measure::worst_margin $decades $gains]
    list [near [dict get $result pm_deg] 60.0 1e-6] \
        [near [dict get $result ugf_hz] [expr {10.0 ** 0.5}] 1e-6]
} -result {1 1}

test tian-worst-3 {a loop under 0 dB everywhere reads 180 degrees and says so} -body {
    set gains [polar_gains {-10 -20 -5 -3 -8 -30 -40} {-10 -40 -40 -60 -100 -140 -170}]
    set result [measure::worst_margin $decades $gains]
    list [dict get $result pm_deg] [dict get $result no_crossing] \
        [near [dict get $result peak_gain_db] -3.0 1e-9]
} -result {180.0 1 1}

test tian-worst-4 {a gain still above 0 dB at the top, or negative at the bottom, is refused} -body {
    list [catch {measure::worst_margin $decades \
            [polar_gains {-10 -20 -5 3 8 5 2} {-10 -40 -40 -60 -100 -140 -170}]}] \
        [catch {measure::worst_margin $decades \
            [polar_gains $dip_dbs {-170 -175 -40 -60 -100 -140 -170}]}] \
        [catch {measure::worst_margin {1.0} {{1.0 0.0}}}]
} -result {1 1 1}

test tian-worst-5 {the command line takes -crossing first or worst only} -body {
    list [dict get [figures tian -dir $cases -voltage ldo_v.dat -current ldo_i.dat -crossing worst] \
            no_crossing] \
        [string match *first* [refused tian -dir $cases -voltage ldo_v.dat -current ldo_i.dat \
            -crossing last]]
} -result {0 1}

test tian-data-3 {the committed files are what the generator writes} -setup {
    set fresh [file join $scratch fresh]
    file mkdir $fresh
    cases::generate $fresh
} -body {
    set differ {}
    foreach path [glob -directory $fresh *.dat] {
        set name [file tail $path]
        set new [measure::read_table $path {2 4 6 9}]
        set old [measure::read_table [file join $cases $name] {2 4 6 9}]
        if {[llength $new] != [llength $old]} {
            lappend differ $name
            continue
        }
        foreach new_row $new old_row $old {
            foreach a $new_row b $old_row {
                if {abs($a - $b) > 1e-7 * max(abs($a), 1e-12)} {
                    lappend differ $name
                    break
                }
            }
            if {[lindex $differ end] eq $name} {
                break
            }
        }
    }
    return $differ
} -result {}

test tian-data-4 {a loop that never reaches 0 dB is refused} -setup {
    foreach name {ldo_v.dat ldo_i.dat} {
        set channel [open [file join $cases $name] r]
        set lines [lrange [split [read $channel] \n] 0 59]
        close $channel
        set channel [open [file join $scratch $name] w]
        puts $channel [join $lines \n]
        close $channel
    }
} -body {
    refused tian -dir $scratch -voltage ldo_v.dat -current ldo_i.dat
} -match glob -result {*never falls through 0 dB*}

test tian-margin-1 {a loop starting below 0 dB is refused} -body {
    measure::margin {10 100 1000} {{0.5 0.0} {0.4 -0.1} {0.1 -0.2}}
} -returnCodes error -match glob -result {*starts below 0 dB*}

test tian-margin-2 {an unstable loop reads a negative margin, not a wrapped one} -body {
    # Three equal poles and a DC gain of 20 cross 0 dB at x = sqrt(20^(2/3) - 1)
    set frequencies {}
    set gains {}
    for {set step 0} {$step <= 300} {incr step} {
        set frequency [expr {10.0 ** (-2.0 + $step / 100.0)}]
        set pole {1.0 0.0}
        foreach _ {1 2 3} {
            set pole [cases::cmul $pole [list 1.0 $frequency]]
        }
        lappend frequencies $frequency
        lappend gains [cases::cdiv {20.0 0.0} $pole]
    }
    set x [expr {sqrt(20.0 ** (2.0 / 3.0) - 1.0)}]
    set expected [expr {180.0 - 3.0 * atan($x) * 180.0 / acos(-1)}]
    set result [measure::margin $frequencies $gains]
    list [near [dict get $result pm_deg] $expected 0.5] [expr {$expected < -20.0}]
} -result {1 1}

# Settling

set tau $cases::step::tau
set ideal_us [expr {$tau * log(50.0) * 1e6}]

test settle-1 {first-order rise settles to 2% in tau*ln(50)} -body {
    set result [figures settle -dir $cases -file settle_rise.dat -t0 10e-6]
    list [near [dict get $result settle_us] $ideal_us 0.01] \
        [near [dict get $result overshoot_pct] 0.0 0.001]
} -result {1 1}

test settle-2 {falling step to a lower level} -body {
    set result [figures settle -dir $cases -file settle_fall.dat -t0 10e-6]
    list [near [dict get $result settle_us] $ideal_us 0.01] \
        [near [dict get $result overshoot_pct] 0.0 0.001]
} -result {1 1}

test settle-3 {a fall to 0 V settles relative to the step} -body {
    dict get [figures settle -dir $cases -file settle_drop.dat -t0 10e-6 -relative step] settle_us
} -match regexp -result {^39\.1[0-9]*$}

test settle-4 {a fall to 0 V cannot settle relative to its final value} -body {
    refused settle -dir $cases -file settle_drop.dat -t0 10e-6
} -match glob -result {*never settles*}

test settle-5 {underdamped rise: overshoot and last exit from the band} -body {
    namespace upvar cases::step zeta zeta high high t0 t0
    set result [figures settle -dir $cases -file settle_ring.dat -t0 $t0]
    set overshoot [expr {100.0 * exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta * $zeta))}]

    # Last exit from the band, by walking back from the end of the record in 1 ns steps
    set time 60e-6
    while {abs([cases::second_order $time] - $high) <= 0.02 * $high} {
        set time [expr {$time - 1e-9}]
    }
    list [near [dict get $result overshoot_pct] $overshoot 0.05] \
        [near [dict get $result settle_us] [expr {($time - $t0) * 1e6}] 0.05]
} -result {1 1}

test settle-6 {undershoot of a falling step counts as overshoot} -body {
    namespace upvar cases::step high high t0 t0
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 0.02e-6}]
        lappend times $time
        lappend values [expr {1.2 - 0.5 * [cases::second_order $time] / $high}]
    }
    set step_result [measure::settle $times $values $t0 2.0 5.0 step]
    set final_result [measure::settle $times $values $t0 2.0 5.0 final]
    list [near [dict get $step_result overshoot_pct] 37.23 0.05] \
        [near [dict get $final_result overshoot_pct] [expr {37.23 * 0.5 / 0.7}] 0.05]
} -result {1 1}

test settle-7 {a signal that never settles is refused} -body {
    refused settle -dir $cases -file settle_never.dat -t0 10e-6
} -match regexp -result {never settles|still outside}

test settle-8 {t0 outside the record is refused} -body {
    refused settle -dir $cases -file settle_rise.dat -t0 1e-3
} -match glob -result {*outside the record*}

test settle-9 {settle needs t0} -body {
    refused settle -dir $cases -file settle_rise.dat
} -match glob -result {*-t0*}

test settle-10 {-end keeps the first event of a record that goes on to a second} -body {
    namespace upvar cases::step high high
    set channel [open [file join $cases settle_rise.dat] r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    foreach time {202e-6 204e-6 220e-6 260e-6 300e-6} {
        set value [expr {0.5 * $high}]
        lappend rows "$time $value $time $high"
    }
    set path [file join $scratch settle_restart.dat]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel

    set kept [figures settle -dir $scratch -file settle_restart.dat -t0 10e-6 -end 200e-6]
    list [near [dict get $kept settle_us] $ideal_us 0.01] \
        [expr {[dict get [figures settle -dir $scratch -file settle_restart.dat -t0 10e-6] \
            settle_us] > 190}]
} -result {1 1}

test settle-11 {-end before t0, or not a number, is refused} -body {
    list [refused settle -dir $cases -file settle_rise.dat -t0 10e-6 -end 5e-6] \
        [refused settle -dir $cases -file settle_rise.dat -t0 10e-6 -end 60us]
} -match glob -result {*outside the record* *-end needs a number*}

test settle-12 {-end beyond the record is refused} -body {
    refused settle -dir $cases -file settle_rise.dat -t0 10e-6 -end 300e-6
} -match glob -result {*the record ends at 0.0002 s, before 300e-6 s}

test before-cut {the record is cut at the given time} -body {
    measure::before {0 1 2 3} {5 6 7 8} 2
} -result {{0 1 2} {5 6 7}}

test before-short {a record that ends before the cut fails} -body {
    measure::before {0 1 2} {5 6 7} 2.5
} -returnCodes error -match glob -result {*before 2.5 s}

# Drive floor

# Analytic floor of the generated sweep
proc expected_floor {reference} {
    set clamp $cases::sweep::clamp
    lassign [cases::sweep_point $reference] vout gate
    set threshold [expr {0.99 * $vout}]
    set beyond [expr {(1.2 - 0.02 * $clamp - $threshold) / 2.0}]
    set floor [expr {0.6 - 0.5 * $beyond}]
    list [expr {($gate - $floor) * 1e3}] $floor $gate
}

proc floor_figures {args} {
    set result [figures floor {*}$args]
    lmap name {margin_mv floor_v gate_v} {dict get $result $name}
}

proc floor_matches {got expected} {
    foreach value $got reference $expected tolerance {1e-3 1e-6 1e-6} {
        if {!([near $value $reference $tolerance])} {
            return "$got, expected $expected"
        }
    }
    return ok
}

test floor-1 {rising load sweep} -body {
    floor_matches [floor_figures -dir $cases -file floor_up.dat] [expected_floor 0.02]
} -result ok

test floor-2 {falling load sweep gives the same answer} -body {
    string equal [floor_figures -dir $cases -file floor_up.dat] \
        [floor_figures -dir $cases -file floor_down.dat]
} -result 1

test floor-3 {slow transient ramp with the load as a vector} -body {
    floor_matches [floor_figures -dir $cases -file floor_ramp.dat] [expected_floor 0.02]
} -result ok

test floor-4 {reference load between sweep points} -body {
    floor_matches [floor_figures -dir $cases -file floor_down.dat -load 0.0203] \
        [expected_floor 0.0203]
} -result ok

test floor-5 {a sweep where VOUT never falls is refused} -body {
    refused floor -dir $cases -file floor_short.dat
} -match glob -result {*never falls 1%*}

test floor-6 {a reference load outside the sweep is refused} -body {
    refused floor -dir $cases -file floor_up.dat -load 0.2
} -match glob -result {*outside the sweep*}

# Worst case

test worst-1 {lowest and highest, wherever they sit} -body {
    lmap values {{3 1 2} {1 2 3} {3 2 1} {2 5 1 5}} {
        list [measure::worst min $values] [measure::worst max $values]
    }
} -result {{{1 1} {3 0}} {{1 0} {3 2}} {{1 2} {3 0}} {{1 2} {5 1}}}

test worst-2 {unknown mode} -body {
    measure::worst lowest {1 2}
} -returnCodes error -match glob -result {*min or max*}

test worst-3 {lowest VOUT of a sweep in both orders} -body {
    set up [figures worst min -dir $cases -file floor_up.dat -name vout_min_v]
    set down [figures worst min -dir $cases -file floor_down.dat -name vout_min_v]
    lassign [cases::sweep_point 0.1] vout
    list [near [dict get $up vout_min_v] $vout 1e-6] [string equal $up $down]
} -result {1 1}

test worst-4 {highest gate from the second vector} -body {
    dict get [figures worst max -dir $cases -file floor_down.dat -vector 2] max
} -result 2.2

# Windowed mean

# Write a wrdata-style file of one vector: time value per line
proc write_trace {name times values} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    foreach time $times value $values {
        puts $channel [format "%.12e %.12e" $time $value]
    }
    close $channel
    return $path
}

test window-1 {a 2 us pulse at 150 on 10 gives 150 over any 1 us inside it} -body {
    set result [measure::window {0 1e-6 1e-6 3e-6 3e-6 10e-6} {10 10 150 150 10 10} 1e-6 0]
    set start [dict get $result start]
    list [near [dict get $result mean] 150.0 1e-9] [expr {$start >= 1e-6 && $start <= 2e-6}]
} -result {1 1}

test window-2 {the wider short pulse wins over the taller shorter one, in both orders} -body {
    set wide_first [measure::window {0 1 1 1.5 1.5 5 5 5.2 5.2 10} {10 10 400 400 10 10 900 900 10 10} 1 0]
    set tall_first [measure::window {0 1 1 1.2 1.2 5 5 5.5 5.5 10} {10 10 900 900 10 10 400 400 10 10} 1 0]
    list [near [dict get $wide_first mean] 205.0 1e-9] [near [dict get $tall_first mean] 205.0 1e-9]
} -result {1 1}

test window-3 {a ramp on uneven steps: the last window holds the mean of its two ends} -body {
    set result [measure::window {0 0.3 1.1 2.0 3.7 10} {0 0.3 1.1 2.0 3.7 10} 1 0]
    list [near [dict get $result mean] 9.5 1e-9] [near [dict get $result start] 9.0 1e-9]
} -result {1 1}

test window-4 {a window may start between samples} -body {
    set result [measure::window {0 4 6 10} {0 0 100 100} 2 0]
    list [near [dict get $result mean] 100.0 1e-9] [expr {[dict get $result start] >= 6.0}]
} -result {1 1}

test window-5 {samples before t0 are left out} -body {
    dict get [measure::window {0 1 1 2 2 10} {0 0 500 500 10 10} 1 3] mean
} -result 10.0

test window-6 {the command line scales the mean and names it} -body {
    write_trace supply.dat {0 1e-6 1e-6 1.5e-6 1.5e-6 4e-6} {0.001 0.001 0.2 0.2 0.001 0.001}
    set result [figures window -dir $::scratch -file supply.dat -width 1e-6 -t0 0 -scale 1e3 -name inrush_ma]
    set start [dict get $result inrush_ma_start_us]
    list [near [dict get $result inrush_ma] 100.5 1e-6] [expr {$start >= 0.5 && $start <= 1.0}]
} -result {1 1}

test window-7 {a window wider than the record is refused} -body {
    write_trace short.dat {0 1e-6} {1 1}
    refused window -dir $::scratch -file short.dat -width 2e-6 -t0 0 -name i
} -match glob -result {*does not fit*}

test window-8 {window needs a width and a name} -body {
    list [refused window -dir $cases -file settle_rise.dat -t0 0 -name i] \
        [refused window -dir $cases -file settle_rise.dat -t0 0 -width 1e-6]
} -match glob -result {*-width* *-name*}


# Bad input

set commands {
    tian {tian -current ldo_i.dat -voltage}
    settle {settle -t0 1e-7 -file}
    floor {floor -file}
    worst {worst min -file}
    window {window -width 1e-7 -t0 0 -name i -file}
}
set bad_files {
    missing bad/missing.dat {no such file}
    empty bad/empty.dat {no data}
    garbled bad/garbled.dat {not a number}
    nan bad/nan.dat {not a number}
    columns bad/columns.dat {columns}
    ragged bad/ragged.dat {columns}
}
foreach {command line} $commands {
    foreach {kind file message} $bad_files {
        test bad-$command-$kind "$command refuses a $kind file" -body {
            refused {*}$line $file -dir $cases
        } -match glob -result "*$message*"
    }
}

test bad-1 {no folder at all} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    refused tian
} -match glob -result {*SIGNOFF_DIR*}

test bad-2 {unknown command} -body {
    refused flatness -dir $cases
} -match glob -result {*unknown command*}

test bad-3 {unknown option} -body {
    refused floor -dir $cases -file floor_up.dat -reference 0.02
} -match glob -result {*unknown option*}

test bad-4 {wrong vector} -body {
    refused settle -dir $cases -file settle_fall.dat -t0 10e-6 -vector 2
} -match glob -result {*-vector 2*}

file delete -force $scratch
cleanupTests
