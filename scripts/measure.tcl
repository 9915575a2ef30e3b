#!/usr/bin/env tclsh
# Bench figures computed from ngspice wrdata files: loop gain, settling, drive floor and worst case.

namespace eval measure {
    variable commands {tian settle floor worst window}
}

# Reading wrdata files

# Every line must hold the same number of finite numbers. A blank line is skipped, a header
# line (set wr_vecnames) is an error like any other text.
proc measure::read_table {path widths} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set width 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        foreach field $fields {
            if {![string is double -strict $field] || [catch {expr {double($field)}} value]
                    || $value != $value || abs($value) == Inf} {
                error "$path:$number: not a number: \"$field\""
            }
        }
        if {$width == 0} {
            set width [llength $fields]
            if {$width ni $widths} {
                error "$path:$number: $width columns, expected [join $widths { or }]"
            }
        } elseif {[llength $fields] != $width} {
            error "$path:$number: [llength $fields] columns, the lines above have $width"
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# Split rows into the scale and one list per vector. wrdata repeats the scale before every
# vector, and a complex vector takes two columns (real, imaginary), so span is 2 for real
# data and 3 for complex data. The repeated scales must agree with the first.
proc measure::split_vectors {path rows span} {
    set count [expr {[llength [lindex $rows 0]] / $span}]
    set scale {}
    set vectors [lrepeat $count {}]
    foreach row $rows {
        set first [lindex $row 0]
        lappend scale $first
        for {set index 0} {$index < $count} {incr index} {
            set base [expr {$index * $span}]
            set other [lindex $row $base]
            if {abs($other - $first) > 1e-9 * max(abs($first), 1e-30)} {
                error "$path: scale column [expr {$base + 1}] differs from column 1 ($other, $first)"
            }
            if {$span == 3} {
                lset vectors $index [list {*}[lindex $vectors $index] \
                    [lrange $row $base+1 $base+2]]
            } else {
                lset vectors $index [list {*}[lindex $vectors $index] [lindex $row $base+1]]
            }
        }
    }
    return [list $scale $vectors]
}

# Worst case

# Return the lowest or highest value and its index. Ties go to the first.
proc measure::worst {mode values} {
    if {$mode ni {min max}} {
        error "worst: mode must be min or max, not \"$mode\""
    }
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set best [lindex $values 0]
    set found 0
    set index 0
    foreach value $values {
        if {($mode eq "min" && $value < $best) || ($mode eq "max" && $value > $best)} {
            set best $value
            set found $index
        }
        incr index
    }
    return [list $best $found]
}

# Complex arithmetic on {re im} pairs

proc measure::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc measure::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc measure::cphase {a} {
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / acos(-1)}
}

# Tian loop gain

# Read both probe runs. Each file holds v(VOUT), v(SENSE) and i(vprobe) as complex vectors
# over the same frequencies. The probe source must show in the data: the voltage run has
# v(SENSE) - v(VOUT) = 1, the current run has the two equal. This catches swapped files and a
# reversed probe before any figure is computed.
proc measure::tian_runs {voltage_path current_path} {
    set runs {}
    foreach path [list $voltage_path $current_path] {
        lassign [split_vectors $path [read_table $path {9}] 3] scale vectors
        lappend runs [list $scale {*}$vectors]
    }
    lassign $runs voltage_run current_run

    set frequencies [lindex $voltage_run 0]
    set other [lindex $current_run 0]
    if {[llength $frequencies] != [llength $other]} {
        error "$voltage_path has [llength $frequencies] points, $current_path has [llength $other]"
    }
    set previous 0.0
    foreach frequency $frequencies second $other {
        if {abs($frequency - $second) > 1e-9 * $frequency} {
            error "$voltage_path and $current_path differ in frequency ($frequency, $second)"
        }
        if {$frequency <= $previous} {
            error "$voltage_path: frequencies must be positive and rising ($frequency after $previous)"
        }
        set previous $frequency
    }

    foreach vout [lindex $voltage_run 1] sense [lindex $voltage_run 2] frequency $frequencies {
        set scale [expr {max(1.0, [cabs $vout], [cabs $sense])}]
        if {[cabs [csub [csub $sense $vout] {1.0 0.0}]] > 1e-6 * $scale} {
            error "$voltage_path: v(SENSE) - v(VOUT) is not 1 at $frequency Hz;\
                expected the run with vprobe ac 1 and columns v(VOUT) v(SENSE) i(vprobe)"
        }
    }
    foreach vout [lindex $current_run 1] sense [lindex $current_run 2] frequency $frequencies {
        if {[cabs [csub $sense $vout]] > 1e-6 * max([cabs $vout], 1e-3)} {
            error "$current_path: v(SENSE) differs from v(VOUT) at $frequency Hz;\
                expected the run with vprobe ac 0 and iprobe ac 1"
        }
    }
    return [list $frequencies [lrange $voltage_run 1 end] [lrange $current_run 1 end]]
}

# Loop gain from the two runs, by Middlebrook's double injection in the form of Tian et al.:
#   Tv = -v(VOUT)/v(SENSE) (voltage run), Ti = (1 - Is)/Is (current run),
#   T = (Tv*Ti - 1)/(Tv + Ti + 2),
# where Is = -i(vprobe) is the part of the 1 A injection that flows on into SENSE.
# Multiplying out keeps a zero v(SENSE) or Is from dividing by zero:
#   T = (-Vo*(1 - Is) - Vs*Is) / (Vs + Is*(Vs - Vo)).
proc measure::tian_gain {voltage_run current_run} {
    lassign $voltage_run vouts senses
    set probes [lindex $current_run 2]
    set gains {}
    foreach vout $vouts sense $senses probe $probes {
        set injected [list [expr {-[lindex $probe 0]}] [expr {-[lindex $probe 1]}]]
        set numerator [csub [cmul [list [expr {-[lindex $vout 0]}] [expr {-[lindex $vout 1]}]] \
            [csub {1.0 0.0} $injected]] [cmul $sense $injected]]
        set denominator [cadd $sense [cmul $injected [csub $sense $vout]]]
        lappend gains [cdiv $numerator $denominator]
    }
    return $gains
}

# Phases of a loop gain in degrees, unwrapped from the first point.
proc measure::phases {gains} {
    set phases {}
    set previous 0.0
    foreach gain $gains {
        set phase [cphase $gain]
        set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Phase margin at the first fall of |T| through 0 dB. The phase is unwrapped from the lowest
# frequency, where the loop gain of a negative-feedback loop is positive real, so an unstable
# loop reads a negative margin instead of wrapping round to a large positive one.
proc measure::margin {frequencies gains} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "loop gain needs at least two points, one per frequency"
    }
    set first [lindex $gains 0]
    set low [lindex $frequencies 0]
    if {[lindex $first 0] <= 0.0} {
        error "loop gain at $low Hz is not positive (phase [format %.1f [cphase $first]] deg);\
            check the probe orientation, or start the sweep lower"
    }
    set gain_db [expr {20.0 * log10([cabs $first])}]
    if {$gain_db <= 0.0} {
        error "loop gain starts below 0 dB ([format %.2f $gain_db] dB at $low Hz)"
    }

    set phases [phases $gains]
    set dbs [gains_db $gains]

    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $dbs $index] <= 0.0} {
            return [dict merge [fall $frequencies $phases $dbs $index] [dict create gain_db $gain_db]]
        }
    }
    set high [lindex $frequencies end]
    set db [expr {20.0 * log10(max([cabs [lindex $gains end]], 1e-300))}]
    error "loop gain never falls through 0 dB up to $high Hz ([format %.2f $db] dB there)"
}

proc measure::gains_db {gains} {
    lmap gain $gains {expr {20.0 * log10(max([cabs $gain], 1e-300))}}
}

# Crossing and phase margin where |T| falls through 0 dB between points INDEX - 1 and INDEX,
# interpolated on a log frequency axis
proc measure::fall {frequencies phases dbs index} {
    set before [expr {$index - 1}]
    set db_before [lindex $dbs $before]
    set fraction [expr {$db_before / ($db_before - [lindex $dbs $index])}]
    set log_low [expr {log10([lindex $frequencies $before])}]
    set log_high [expr {log10([lindex $frequencies $index])}]
    set ugf [expr {10.0 ** ($log_low + $fraction * ($log_high - $log_low))}]
    set phase_low [lindex $phases $before]
    set phase [expr {$phase_low + $fraction * ([lindex $phases $index] - $phase_low)}]
    dict create pm_deg [expr {180.0 + $phase}] ugf_hz $ugf
}

# Smallest phase margin over every fall of |T| through 0 dB, for a loop whose gain dips and
# rises again (the current limit with VOUT on the 1 uF, where the main loop shapes the low end).
# A loop that stays under 0 dB over the whole sweep can't oscillate, so it reads the full 180
# degrees, with no_crossing = 1 and its highest gain printed beside it.
proc measure::worst_margin {frequencies gains} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "loop gain needs at least two points, one per frequency"
    }
    set first [lindex $gains 0]
    if {[lindex $first 0] <= 0.0} {
        error "loop gain at [lindex $frequencies 0] Hz is not positive (phase\
            [format %.1f [cphase $first]] deg); check the probe orientation, or start the sweep lower"
    }
    set phases [phases $gains]
    set dbs [gains_db $gains]
    set peak [tcl::mathfunc::max {*}$dbs]

    set worst {}
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $dbs [expr {$index - 1}]] > 0.0 && [lindex $dbs $index] <= 0.0} {
            set crossing [fall $frequencies $phases $dbs $index]
            if {$worst eq "" || [dict get $crossing pm_deg] < [dict get $worst pm_deg]} {
                set worst $crossing
            }
        }
    }
    if {$worst ne ""} {
        return [dict merge $worst [dict create peak_gain_db $peak no_crossing 0]]
    }
    if {$peak > 0.0} {
        error "loop gain never falls through 0 dB up to [lindex $frequencies end] Hz\
            ([format %.2f [lindex $dbs end]] dB there)"
    }
    return [dict create pm_deg 180.0 peak_gain_db $peak no_crossing 1]
}

proc measure::tian {voltage_path current_path {crossing first}} {
    lassign [tian_runs $voltage_path $current_path] frequencies voltage_run current_run
    set gains [tian_gain $voltage_run $current_run]
    switch $crossing {
        first {return [margin $frequencies $gains]}
        worst {return [worst_margin $frequencies $gains]}
        default {error "-crossing takes first or worst, not \"$crossing\""}
    }
}

# Settling

# Linear interpolation of ys at x over rising xs.
proc measure::interpolate {xs ys x} {
    set count [llength $xs]
    for {set index 1} {$index < $count} {incr index} {
        set x1 [lindex $xs $index]
        if {$x1 >= $x} {
            set x0 [lindex $xs $index-1]
            set y0 [lindex $ys $index-1]
            if {$x1 == $x0} {
                return $y0
            }
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    return [lindex $ys end]
}

# Time-weighted mean over [start, end of record]; ngspice steps are not evenly spaced.
proc measure::tail_mean {times values start} {
    set area 0.0
    set last_time $start
    set last_value [interpolate $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        set area [expr {$area + 0.5 * ($value + $last_value) * ($time - $last_time)}]
        set last_time $time
        set last_value $value
    }
    set span [expr {[lindex $times end] - $start}]
    if {$span <= 0.0} {
        return $last_value
    }
    expr {$area / $span}
}

# A record's time must never go back.
proc measure::forward {times} {
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            error "time goes back at $time s"
        }
        set previous $time
    }
}

# Settling after an event at t0. The final value is the mean over the last tail percent of the
# record, and the band is band percent of the final value (relative final) or of the step from
# v(t0) to the final value (relative step, for a fall to 0 V). Overshoot is measured in the
# direction of the step, in percent of the same reference, and stays negative when the signal
# never passes its final value.
proc measure::settle {times values t0 {band 2.0} {tail 5.0} {relative final}} {
    if {[llength $times] < 2} {
        error "settling needs at least two samples"
    }
    if {$relative ni {final step}} {
        error "relative must be final or step, not \"$relative\""
    }
    if {!($band > 0.0) || !($tail > 0.0 && $tail < 100.0)} {
        error "band must be positive and tail between 0 and 100 percent"
    }
    forward $times
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$t0 < $start || $t0 >= $end} {
        error "t0 = $t0 s is outside the record ($start to $end s)"
    }
    set tail_start [expr {$end - $tail / 100.0 * ($end - $start)}]
    if {$t0 >= $tail_start} {
        error "t0 = $t0 s falls in the last $tail% of the record, which sets the final value"
    }

    set final [tail_mean $times $values $tail_start]
    set initial [interpolate $times $values $t0]
    set reference [expr {$relative eq "final" ? $final : $final - $initial}]
    set width [expr {$band / 100.0 * abs($reference)}]
    if {$width == 0.0} {
        error "the band is 0 V wide (the $relative value is 0)"
    }
    set direction [expr {$final >= $initial ? 1.0 : -1.0}]

    # Samples from t0 on, starting with the value at t0
    set kept_times [list $t0]
    set kept_values [list $initial]
    foreach time $times value $values {
        if {$time > $t0} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }

    set outside -1
    set overshoot -inf
    set index 0
    foreach value $kept_values {
        if {abs($value - $final) > $width} {
            set outside $index
        }
        set overshoot [expr {max($overshoot, $direction * ($value - $final) / abs($reference) * 100.0)}]
        incr index
    }

    if {$outside < 0} {
        set settled $t0
    } elseif {$outside == [llength $kept_values] - 1} {
        error "the signal never settles within $band% of [format %.4g $final] V"
    } else {
        set t_out [lindex $kept_times $outside]
        set v_out [lindex $kept_values $outside]
        set t_in [lindex $kept_times $outside+1]
        set v_in [lindex $kept_values $outside+1]
        set edge [expr {$final + ($v_out > $final ? $width : -$width)}]
        set settled [expr {$t_out + ($edge - $v_out) / ($v_in - $v_out) * ($t_in - $t_out)}]
    }
    if {$settled > $tail_start} {
        error "the signal is still outside $band% of [format %.4g $final] V at\
            [format %.4g $settled] s, within the last $tail% of the record"
    }
    dict create settle_us [expr {($settled - $t0) * 1e6}] overshoot_pct $overshoot
}

# The part of a record up to a time, which must lie inside it.
proc measure::before {times values end} {
    if {$end > [lindex $times end]} {
        error "the record ends at [lindex $times end] s, before $end s"
    }
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time > $end} {
            break
        }
        lappend kept_times $time
        lappend kept_values $value
    }
    list $kept_times $kept_values
}

# Drive floor

# Gate drive margin from a load sweep. The floor is the gate voltage at the first load above
# the reference where VOUT has fallen drop percent below its value at the reference load.
# Sweeps may run either way but must be monotonic in load.
proc measure::floor {loads vouts gates {reference 0.02} {drop 1.0}} {
    if {[llength $loads] < 2} {
        error "the load sweep needs at least two points"
    }
    if {[lindex $loads end] < [lindex $loads 0]} {
        set loads [lreverse $loads]
        set vouts [lreverse $vouts]
        set gates [lreverse $gates]
    }
    set previous [lindex $loads 0]
    foreach load $loads {
        if {$load < $previous} {
            error "the load is not monotonic ($load A after $previous A)"
        }
        set previous $load
    }
    set low [lindex $loads 0]
    set high [lindex $loads end]
    if {$reference < $low || $reference > $high} {
        error "the reference load $reference A is outside the sweep ($low to $high A)"
    }

    set vout_reference [interpolate $loads $vouts $reference]
    set gate_reference [interpolate $loads $gates $reference]
    set threshold [expr {$vout_reference * (1.0 - $drop / 100.0)}]

    set last_vout $vout_reference
    set last_gate $gate_reference
    foreach load $loads vout $vouts gate $gates {
        if {$load <= $reference} {
            continue
        }
        if {$vout <= $threshold} {
            set fraction [expr {($last_vout - $threshold) / ($last_vout - $vout)}]
            set floor [expr {$last_gate + $fraction * ($gate - $last_gate)}]
            return [dict create margin_mv [expr {($gate_reference - $floor) * 1e3}] \
                floor_v $floor gate_v $gate_reference]
        }
        set last_vout $vout
        set last_gate $gate
    }
    error "VOUT never falls $drop% below [format %.4f $vout_reference] V\
        between $reference A and $high A"
}

# Windowed mean

# Largest mean of a signal over any window of the given width that starts at or after t0 and
# ends within the record. The signal is taken as linear between samples, so the running area is
# exact for ngspice's uneven steps and a window may start or end between two samples.
proc measure::window {times values width t0} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "the window needs at least two samples of time and value"
    }
    if {!($width > 0.0)} {
        error "the window must be wider than 0 s"
    }
    forward $times
    set end [lindex $times end]
    if {$t0 < [lindex $times 0] || $t0 + $width > $end} {
        error "a window of [format %.4g $width] s from t0 = $t0 s does not fit in the record\
            ([lindex $times 0] to $end s)"
    }

    # Running area at every sample, then the area between any two times by interpolation.
    set areas [list 0.0]
    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set dt [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set area [expr {$area + 0.5 * $dt * ([lindex $values $index] + [lindex $values $index-1])}]
        lappend areas $area
    }

    # The mean over [t, t + width] is piecewise smooth in t, with its extremes where either
    # edge meets a sample, so those starts are enough.
    set starts [list $t0]
    foreach time $times {
        if {$time > $t0 && $time + $width <= $end} {
            lappend starts $time
        }
        set start [expr {$time - $width}]
        if {$start > $t0 && $start + $width <= $end} {
            lappend starts $start
        }
    }
    set best -inf
    set best_start $t0
    foreach start $starts {
        set mean [expr {([area_at $times $values $areas [expr {$start + $width}]] \
            - [area_at $times $values $areas $start]) / $width}]
        if {$mean > $best} {
            set best $mean
            set best_start $start
        }
    }
    dict create mean $best start $best_start
}

# Running area at time x, from the areas at the samples and the trapezoid up to x.
proc measure::area_at {times values areas x} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t1 [lindex $times $low]
    set t2 [lindex $times $high]
    set v1 [lindex $values $low]
    set v2 [lindex $values $high]
    set dt [expr {$x - $t1}]
    if {$t2 == $t1} {
        return [lindex $areas $low]
    }
    set vx [expr {$v1 + ($v2 - $v1) * $dt / ($t2 - $t1)}]
    expr {[lindex $areas $low] + 0.5 * $dt * ($v1 + $vx)}
}

# Command line

proc measure::options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

proc measure::number {options name} {
    set value [dict get $options $name]
    if {![string is double -strict $value]} {
        error "$name needs a number, not \"$value\""
    }
    return $value
}

proc measure::vector_index {options count path} {
    set vector [dict get $options -vector]
    if {![string is integer -strict $vector] || $vector < 1 || $vector > $count} {
        error "$path holds $count vector(s), so -vector $vector does not exist"
    }
    expr {$vector - 1}
}

proc measure::main {arguments} {
    variable commands
    set usage "usage: measure.tcl [join $commands |] ?-dir DIR? ?options?"
    if {[llength $arguments] == 0} {
        error $usage
    }
    set arguments [lassign $arguments command]
    if {$command ni $commands} {
        error "unknown command \"$command\"; $usage"
    }
    set mode {}
    if {$command eq "worst"} {
        set arguments [lassign $arguments mode]
        if {$mode ni {min max}} {
            error "usage: measure.tcl worst min|max -file FILE ?-vector N? ?-name NAME?"
        }
    }

    set common {-dir {} -prefix {}}
    switch $command {
        tian {
            set defaults {-voltage tian_v.dat -current tian_i.dat -crossing first}
        }
        settle {
            set defaults {-file settle.dat -t0 {} -end {} -vector 1 -band 2 -tail 5 -relative final}
        }
        floor {
            set defaults {-file floor.dat -load 0.02 -drop 1}
        }
        worst {
            set defaults [list -file {} -vector 1 -name $mode]
        }
        window {
            set defaults {-file {} -vector 1 -width {} -t0 {} -scale 1 -name {}}
        }
    }
    set options [options $arguments [dict merge $common $defaults]]

    set folder [dict get $options -dir]
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "SIGNOFF_DIR is not set and no -dir was given"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {![file isdirectory $folder]} {
        error "$folder is not a folder"
    }

    switch $command {
        tian {
            set figures [tian [file join $folder [dict get $options -voltage]] \
                [file join $folder [dict get $options -current]] [dict get $options -crossing]]
        }
        settle {
            if {[dict get $options -t0] eq ""} {
                error "settle needs -t0 SECONDS"
            }
            set path [file join $folder [dict get $options -file]]
            lassign [split_vectors $path [read_table $path {2 4}] 2] times vectors
            set index [vector_index $options [llength $vectors] $path]
            set values [lindex $vectors $index]
            if {[dict get $options -end] ne ""} {
                forward $times
                lassign [before $times $values [number $options -end]] times values
            }
            set figures [settle $times $values [number $options -t0] \
                [number $options -band] [number $options -tail] [dict get $options -relative]]
        }
        floor {
            set path [file join $folder [dict get $options -file]]
            lassign [split_vectors $path [read_table $path {4 6}] 2] scale vectors
            if {[llength $vectors] == 2} {
                set vectors [list $scale {*}$vectors]
            }
            set figures [floor {*}$vectors [number $options -load] [number $options -drop]]
        }
        worst {
            if {[dict get $options -file] eq ""} {
                error "worst needs -file FILE"
            }
            set path [file join $folder [dict get $options -file]]
            set rows [read_table $path [lmap count {1 2 3 4 5 6 7 8} {expr {2 * $count}}]]
            lassign [split_vectors $path $rows 2] scale vectors
            set index [vector_index $options [llength $vectors] $path]
            set figures [dict create [dict get $options -name] \
                [lindex [worst $mode [lindex $vectors $index]] 0]]
        }
        window {
            foreach option {-file -width -t0 -name} {
                if {[dict get $options $option] eq ""} {
                    error "window needs $option"
                }
            }
            set path [file join $folder [dict get $options -file]]
            set rows [read_table $path [lmap count {1 2 3 4 5 6 7 8} {expr {2 * $count}}]]
            lassign [split_vectors $path $rows 2] times vectors
            set index [vector_index $options [llength $vectors] $path]
            set result [window $times [lindex $vectors $index] [number $options -width] \
                [number $options -t0]]
            set scale [number $options -scale]
            set name [dict get $options -name]
            set figures [dict create $name [expr {[dict get $result mean] * $scale}] \
                ${name}_start_us [expr {[dict get $result start] * 1e6}]]
        }
    }

    set prefix [dict get $options -prefix]
    set lines {}
    dict for {name value} $figures {
        lappend lines "$prefix$name = [format %.6g $value]"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} result]} {
        puts stderr "measure [lindex $argv 0]: $result"
        exit 1
    }
    puts $result
}
