#!/usr/bin/env tclsh
# Generates the synthetic wrdata files in this folder: tclsh tests/cases/generate.tcl ?FOLDER?

namespace eval cases {
    variable pi [expr {acos(-1)}]
}

# Regulator-like loop

# A two-stage error amplifier drives VOUT through a transconductance. VOUT carries the load,
# 1 uF with 50 mOhm ESR and the loop is broken between VOUT and SENSE, where a 600 Ohm
# resistor loads the sense side. The loop gain is G / (Yo + Ys).
namespace eval cases::ldo {
    variable gm 0.1
    variable gain 20.0
    variable pole_a 200e3
    variable pole_b 20e6
    variable rload 60.0
    variable cout 1e-6
    variable resr 0.05
    variable rsense 600.0
}

proc cases::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cases::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cases::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cases::cneg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

# Forward gain G, output admittance Yo and sense admittance Ys at frequency f
proc cases::ldo_parts {frequency} {
    variable pi
    namespace upvar ldo gm gm gain gain pole_a pole_a pole_b pole_b \
        rload rload cout cout resr resr rsense rsense
    set w [expr {2.0 * $pi * $frequency}]
    set forward [cdiv [list [expr {$gm * $gain}] 0.0] \
        [cmul [list 1.0 [expr {$w / (2.0 * $pi * $pole_a)}]] \
            [list 1.0 [expr {$w / (2.0 * $pi * $pole_b)}]]]]
    set capacitor [cdiv [list 0.0 [expr {$w * $cout}]] [list 1.0 [expr {$w * $cout * $resr}]]]
    set output [cadd [list [expr {1.0 / $rload}] 0.0] $capacitor]
    set sense [list [expr {1.0 / $rsense}] 0.0]
    list $forward $output $sense
}

proc cases::ldo_gain {frequency} {
    lassign [ldo_parts $frequency] forward output sense
    cdiv $forward [cadd $output $sense]
}

# Probe voltages and current of both runs, as ngspice would print them. With the controlled
# current -G*v(SENSE) into VOUT:
#   voltage run: v(VOUT) = -(G + Ys)/S, v(SENSE) = Yo/S, i(vprobe) = -Ys*v(SENSE)
#   current run: v(VOUT) = v(SENSE) = 1/S, i(vprobe) = -Ys/S
# where S = G + Yo + Ys.
proc cases::ldo_probe {frequency} {
    lassign [ldo_parts $frequency] forward output sense
    set sum [cadd [cadd $forward $output] $sense]
    set vout [cneg [cdiv [cadd $forward $sense] $sum]]
    set vsense [cdiv $output $sum]
    set voltage_run [list $vout $vsense [cneg [cmul $sense $vsense]]]
    set node [cdiv {1.0 0.0} $sum]
    set current_run [list $node $node [cneg [cmul $sense $node]]]
    list $voltage_run $current_run
}

proc cases::ldo_frequencies {} {
    set frequencies {}
    for {set step 0} {$step <= 140} {incr step} {
        lappend frequencies [expr {10.0 ** (1.0 + $step / 20.0)}]
    }
    return $frequencies
}

# Step responses

namespace eval cases::step {
    variable t0 10e-6
    variable tau 10e-6
    variable high 1.2
    variable low 0.6
    variable zeta 0.3
    variable natural 200e3
}

proc cases::first_order {time from to} {
    namespace upvar step t0 t0 tau tau
    if {$time < $t0} {
        return $from
    }
    expr {$to + ($from - $to) * exp(-($time - $t0) / $tau)}
}

proc cases::second_order {time} {
    variable pi
    namespace upvar step t0 t0 high high zeta zeta natural natural
    if {$time < $t0} {
        return 0.0
    }
    set w [expr {2.0 * $pi * $natural}]
    set damped [expr {$w * sqrt(1.0 - $zeta * $zeta)}]
    set t [expr {$time - $t0}]
    expr {$high * (1.0 - exp(-$zeta * $w * $t) * (cos($damped * $t)
        + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($damped * $t)))}
}

# Time points run from 0 to end with a fine step over the first stretch after the edge and a
# coarser one later, as ngspice does.
proc cases::times {end fine coarse switch} {
    set times {}
    set count [expr {round($switch / $fine)}]
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$index * $fine}]
    }
    set count [expr {round(($end - $switch) / $coarse)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$switch + $index * $coarse}]
    }
    return $times
}

# Load sweep

# The gate follows the load down to 0.6 V at 64 mA, where the buffer runs out of drive. From
# there VOUT falls 2 V/A while the gate only sags 0.5 V/A.
namespace eval cases::sweep {
    variable clamp 0.064
}

proc cases::sweep_point {load} {
    namespace upvar sweep clamp clamp
    if {$load <= $clamp} {
        return [list [expr {1.2 - 0.02 * $load}] [expr {2.2 - 25.0 * $load}]]
    }
    set beyond [expr {$load - $clamp}]
    list [expr {1.2 - 0.02 * $clamp - 2.0 * $beyond}] [expr {0.6 - 0.5 * $beyond}]
}

# Writing

proc cases::write {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.8e $value}] " "]
    }
    close $channel
}

proc cases::generate {folder} {
    variable pi
    namespace upvar step high high low low t0 t0

    set voltage_rows {}
    set current_rows {}
    foreach frequency [ldo_frequencies] {
        lassign [ldo_probe $frequency] voltage_run current_run
        set row {}
        foreach value $voltage_run {
            lappend row $frequency {*}$value
        }
        lappend voltage_rows $row
        set row {}
        foreach value $current_run {
            lappend row $frequency {*}$value
        }
        lappend current_rows $row
    }
    write [file join $folder ldo_v.dat] $voltage_rows
    write [file join $folder ldo_i.dat] $current_rows

    # Second column of the step files is the enable, high from t0 on
    set times [times 200e-6 0.2e-6 1e-6 60e-6]
    set rise {}
    set fall {}
    set drop {}
    set never {}
    foreach time $times {
        set enable [expr {$time < $t0 ? 0.0 : $high}]
        lappend rise [list $time [first_order $time 0.0 $high] $time $enable]
        lappend fall [list $time [first_order $time $high $low]]
        lappend drop [list $time [first_order $time $high 0.0]]
        set ripple [expr {$time < $t0 ? 0.0 : 0.1 * sin(2.0 * $pi * 50e3 * $time)}]
        lappend never [list $time [expr {[first_order $time 0.0 $high] + $ripple}]]
    }
    write [file join $folder settle_rise.dat] $rise
    write [file join $folder settle_fall.dat] $fall
    write [file join $folder settle_drop.dat] $drop
    write [file join $folder settle_never.dat] $never

    set ring {}
    foreach time [times 60e-6 0.05e-6 0.5e-6 30e-6] {
        lappend ring [list $time [second_order $time]]
    }
    write [file join $folder settle_ring.dat] $ring

    # DC sweep (scale is the load) in both orders, a slow ramp in time, and one that stops short
    set up {}
    set ramp {}
    set short {}
    for {set step 0} {$step <= 200} {incr step} {
        set load [expr {$step * 0.5e-3}]
        lassign [sweep_point $load] vout gate
        lappend up [list $load $vout $load $gate]
        set time [expr {$step * 5e-6}]
        lappend ramp [list $time $load $time $vout $time $gate]
        if {$load <= 0.06} {
            lappend short [list $load $vout $load $gate]
        }
    }
    write [file join $folder floor_up.dat] $up
    write [file join $folder floor_down.dat] [lreverse $up]
    write [file join $folder floor_ramp.dat] $ramp
    write [file join $folder floor_short.dat] $short
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    }
    cases::generate $folder
}
