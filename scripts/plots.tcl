#!/usr/bin/env tclsh
# Datasheet plots from the run folders of a signoff run and of make datasheet: tclsh scripts/plots.tcl ?SPEC_FOLDER?

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] require.tcl]

set runs [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/legwake/spec"}]
if {![file isdirectory $runs]} {
    fail "$runs holds no signoff run; run make signoff first"
}
require_tool gnuplot
set out doc/plots
file mkdir $out
set scratch build/plots
file mkdir $scratch

# the one run folder of BENCH whose name starts with PREFIX, under the signoff run or ROOT
proc folder {bench prefix {root {}}} {
    if {$root eq ""} {
        set root $::runs
    }
    set found [glob -nocomplain -types d [file join $root $bench $prefix]]
    if {[llength $found] != 1} {
        fail "expected one folder $bench/$prefix under $root, found [llength $found]"
    }
    lindex $found 0
}

# The waveform benches of the datasheet run under make datasheet, one folder each
proc trace_folder {bench corner} {
    set root build/signoff/legwake.sim.$bench/$corner/spec
    if {![file isdirectory $root]} {
        fail "$root is missing; run make datasheet first"
    }
    folder $bench $corner $root
}

# Rows of a wrdata file of two vectors between START and END seconds, as time in us and the two
# vectors, into a scratch table for gnuplot
proc window_table {path start end name} {
    if {[catch {measure::split_vectors $path [measure::read_table $path 4] 2} result]} {
        fail $result
    }
    lassign $result times vectors
    lassign $vectors first second
    set table [file join $::scratch $name]
    set channel [open $table w]
    set count 0
    foreach time $times a $first b $second {
        if {$time >= $start && $time <= $end} {
            puts $channel "[expr {$time * 1e6}] $a $b"
            incr count
        }
    }
    close $channel
    if {$count < 10} {
        fail "$path holds $count points between $start and $end s"
    }
    return $table
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

proc style {} {
    return "set terminal pngcairo size 640,400 font 'sans,10' noenhanced
set grid
set key bottom right"
}

# wake-up at the three corners, 10 mohm
set lines {}
foreach corner {typical slow_cold fast_hot} {
    set data [file join [folder wake ${corner}_esr_0.01] wake.dat]
    if {![file isfile $data]} {
        fail "$data is missing"
    }
    lappend lines "'$data' using (\$1*1e6):(\$2) with lines title '$corner'"
}
gnuplot "[style]
set output '$out/wake.png'
set xlabel 'time (us), EN rises at 10 us'
set xrange \[0:400\]
set ylabel 'VOUT (V)'
set title 'Wake-up at 1 mA, 1 uF with 10 mohm ESR'
plot [join $lines {, }]"

# loop gain at 20 mA, typical, both ESR values
set lines {}
foreach esr {0.01 0.5} {
    set folder [folder loop typical_esr_${esr}_iload_0.02]
    lassign [measure::tian_runs [file join $folder tian_v.dat] [file join $folder tian_i.dat]] \
        frequencies voltage_run current_run
    set gains [measure::tian_gain $voltage_run $current_run]
    set table [file join $::scratch loop_$esr.dat]
    set channel [open $table w]
    foreach frequency $frequencies gain $gains phase [measure::phases $gains] {
        puts $channel "$frequency [expr {20.0 * log10([measure::cabs $gain])}] $phase"
    }
    close $channel
    lappend lines "'$table' using 1:2 with lines title 'gain, ESR $esr ohm'"
    lappend lines "'$table' using 1:3 axes x1y2 with lines dashtype 2 title 'phase, ESR $esr ohm'"
}
gnuplot "[style]
set output '$out/loop_gain.png'
set logscale x
set format x '%.0e'
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg); the margin is 180 deg above it at 0 dB'
set y2tics
set ytics nomirror
set key top right
set title 'Tian loop gain at 20 mA, typical'
plot [join $lines {, }]"

# drive floor at slow, 125 C, 2.7 V
set data [file join [folder drive slow_cold*] floor.dat]
gnuplot "[style]
set output '$out/drive_floor.png'
set xlabel 'load (mA)'
set ylabel 'voltage (V)'
set key top right
set title 'Closed-loop drive floor, slow, 125 C, 2.7 V'
plot '$data' using (\$1*1e3):2 with lines title 'VOUT', '' using (\$3*1e3):4 with lines title 'pass gate'"

# load step 1 to 20 mA and back at the three corners, 10 mohm
set lines {}
foreach corner {typical slow_cold fast_hot} {
    set data [file join [trace_folder load_step_trace $corner] load_step.dat]
    set table [window_table $data 190e-6 330e-6 load_step_$corner.dat]
    lappend lines "'$table' using 1:2 with lines title '$corner'"
}
gnuplot "[style]
set output '$out/load_step.png'
set multiplot layout 2,1
set lmargin 10
set key top center horizontal
set offsets 0, 0, 0.006, 0
set ylabel 'VOUT (V)'
set format x ''
set title 'Load step 1 to 20 mA and back in 1 us, 1 uF with 10 mohm ESR'
plot [join $lines {, }]
unset title
set offsets 0, 0, 0, 0
set format x '%g'
set xlabel 'time (us)'
set ylabel 'load current (mA)'
set yrange \[0:25\]
plot '$table' using 1:3 with lines notitle
unset multiplot"

# short on VOUT through 0.1 ohm from 250 to 350 us, three corners
set currents {}
set outputs {}
foreach corner {typical slow_cold fast_hot} {
    set data [file join [trace_folder short_trace $corner] short.dat]
    set table [window_table $data 240e-6 390e-6 short_$corner.dat]
    lappend currents "'$table' using 1:3 with lines title '$corner'"
    lappend outputs "'$table' using 1:2 with lines title '$corner'"
}
gnuplot "[style]
set output '$out/short.png'
set multiplot layout 2,1
set lmargin 10
set key top right
set ylabel 'supply (mA)'
set format x ''
set title 'Short through 0.1 ohm from 250 to 350 us at 1 mA, 10 mohm ESR'
plot [join $currents {, }]
unset title
set format x '%g'
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set key center
plot [join $outputs {, }]
unset multiplot"

# ground current over load at the three corners
set lines {}
foreach corner {typical slow_cold fast_hot} {
    set data [file join [trace_folder ground_current $corner] ground.dat]
    lappend lines "'$data' using 2:4 with lines title '$corner'"
}
gnuplot "[style]
set output '$out/ground_current.png'
set key top left
set xlabel 'load (mA)'
set ylabel 'ground current (uA)'
set title 'Supply current less load current'
plot [join $lines {, }]"

puts "plots: [lsort [glob $out/*.png]]"
