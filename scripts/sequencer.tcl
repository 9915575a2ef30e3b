#!/usr/bin/env tclsh
# Sequencer testbench and reset test in Icarus, on the RTL and the gate-level netlist:
# tclsh scripts/sequencer.tcl ?-model FILE? ?-rtl FILE?

source [file join [file dirname [info script]] require.tcl]
require_kit
require_tool iverilog vvp yosys

set model model/legwake_model.sv
set rtl rtl/legwake_seq.sv
foreach {option value} $argv {
    switch -- $option {
        -model {set model $value}
        -rtl {set rtl $value}
        default {fail "unknown option $option"}
    }
}
foreach path [list $model $rtl benches/logic/sequencer_tb.sv benches/logic/reset_tb.sv] {
    if {![file isfile $path]} {
        fail "no $path"
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)/sequencer
} else {
    set work build/logic/sim
}
file delete -force $work
file mkdir $work

# Gate-level netlist
if {[catch {exec [info nameofexecutable] scripts/logic.tcl -out $work/gate -rtl $rtl 2>@1} message]} {
    fail "synthesis stopped:\n$message"
}
set netlist $work/gate/legwake_seq.v

set kit_verilog $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set cells $work/gate/sg13g2_stdcell_functional.v
set gate [list $netlist $kit_verilog/sg13g2_udp.v $cells]

# Runs: name, testbench, design files, figures that its output must hold
set runs [list \
    [list rtl_bench benches/logic/sequencer_tb.sv [list $rtl $model] {failures}] \
    [list gate_bench benches/logic/sequencer_tb.sv [concat $gate [list $model]] {failures}] \
    [list rtl_reset benches/logic/reset_tb.sv [list $rtl] {failures unknown_outputs}] \
    [list gate_reset benches/logic/reset_tb.sv $gate {failures unknown_outputs}]]

set totals [dict create failures 0 unknown_outputs 0]
foreach run $runs {
    lassign $run name bench design figures
    set start [clock milliseconds]
    set image $work/$name.vvp
    if {[catch {exec iverilog -g2012 -o $image $bench {*}$design 2>@1} message]} {
        fail "$name does not compile:\n$message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        fail "$name stopped:\n$output"
    }
    set handle [open $work/$name.log w]
    puts $handle $output
    close $handle

    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> figure value]} {
            if {$figure ni $figures || [dict exists $found $figure] || ![string is digit -strict $value]} {
                fail "$name printed an unexpected line: $line"
            }
            dict set found $figure $value
        } elseif {[regexp {^FAIL|^normal wake|^sequencer bench|^reset test} $line]} {
            puts "$name: [string map {= :} $line]"
        }
    }
    foreach figure $figures {
        if {![dict exists $found $figure]} {
            fail "$name ended without its $figure line, see $work/$name.log"
        }
        dict incr totals $figure [dict get $found $figure]
    }
    puts [format "%s: %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

puts "failures = [dict get $totals failures]"
puts "unknown_outputs = [dict get $totals unknown_outputs]"
