#!/usr/bin/env tclsh
# Sequencer netlists for the benches: tclsh scripts/logic.tcl ?-out DIR? ?-rtl FILE?

source [file join [file dirname [info script]] require.tcl]
require_kit
require_tool yosys iverilog

set top legwake_seq
set out build/logic
set rtl rtl/legwake_seq.sv
foreach {option value} $argv {
    switch -- $option {
        -out {set out $value}
        -rtl {set rtl $value}
        default {fail "unknown option $option"}
    }
}
if {![file isfile $rtl]} {
    fail "no RTL at $rtl"
}

set stdcell $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice $stdcell/spice/sg13g2_stdcell.spice
set kit_verilog $stdcell/verilog
set shell benches/logic/legwake_seq_cosim.sv
foreach path [list $liberty $kit_spice $kit_verilog/sg13g2_stdcell.v $kit_verilog/sg13g2_udp.v $shell] {
    if {![file isfile $path]} {
        fail "the kit has no $path"
    }
}

# Cells that the stock flow's platform leaves unused
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set avoid ""
foreach cell $dont_use {
    append avoid " -dont_use $cell"
}

# Synthesis
file mkdir $out
set verilog $out/$top.v
set script [join [list \
    "read_liberty -lib $liberty" \
    "read_slang $rtl" \
    "hierarchy -check -top $top" \
    "synth -flatten -top $top" \
    "dfflibmap -liberty $liberty$avoid" \
    "abc -liberty $liberty$avoid" \
    "opt_clean -purge" \
    "setundef -zero" \
    "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
    "insbuf -buf sg13g2_buf_1 A X" \
    "opt_clean -purge" \
    "check -assert -mapped" \
    "tee -o $out/$top.stat stat -liberty $liberty" \
    "write_verilog -noattr -noexpr -nohex -nodec $verilog"] "; "]
if {[catch {exec yosys -q -l $out/yosys.log -p $script 2>@1} message]} {
    fail "yosys stopped, see $out/yosys.log:\n$message"
}

# Pin order of every kit cell
set handle [open $kit_spice]
set pins [dict create]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        dict set pins $cell [regexp -all -inline {\S+} $ports]
    }
}
close $handle

# Ports and instances of the gate-level netlist
set handle [open $verilog]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
if {![regexp "module\\s+$top\\s*\\((\[^)\]*)\\);(.*)endmodule" $text -> header body]} {
    fail "no module $top in $verilog"
}
set ports [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $header]
set expected {clk rst_n req pg en ready fault}
if {[lsort $ports] ne [lsort $expected]} {
    fail "$verilog has ports $ports, expected $expected"
}

proc spice_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [string map {[ _ ] "" . _ $ _} $name]
}

proc node {name} {
    set name [string trim $name]
    if {[regexp {'} $name]} {
        fail "constant $name left in the netlist"
    }
    set node [spice_name $name]
    if {[dict exists $::nodes $node] && [dict get $::nodes $node] ne $name} {
        fail "nets [dict get $::nodes $node] and $name both become node $node"
    }
    dict set ::nodes $node $name
    return $node
}
set nodes [dict create]

set statements [split $body ";"]
set instances {}
foreach statement $statements {
    set statement [string trim $statement]
    if {$statement eq "" || [regexp {^(input|output|wire)\s} $statement]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
        fail "unparsed statement in $verilog: $statement"
    }
    if {![dict exists $pins $cell]} {
        fail "$cell is not a subcircuit of $kit_spice"
    }
    set nets {}
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        if {[string trim $net] ne ""} {
            dict set nets $pin [node $net]
        }
    }
    set line "X[spice_name $name]"
    foreach pin [dict get $pins $cell] {
        if {$pin eq "VDD" || $pin eq "VSS"} {
            append line " $pin"
        } elseif {[dict exists $nets $pin]} {
            append line " [dict get $nets $pin]"
        } elseif {$pin eq "Q_N"} {
            # Unused inverted output, left on a net of its own
            append line " [spice_name $name]_q_n"
        } else {
            fail "pin $pin of $name ($cell) is not connected"
        }
    }
    lappend instances "$line $cell"
}
if {[llength $instances] == 0} {
    fail "no cells in $verilog"
}

# Type out the subcircuit
set spice $out/$top.spice
set handle [open $spice w]
puts $handle "* $top from $rtl, typed out by scripts/logic.tcl from $verilog"
puts $handle ".include $kit_spice"
puts $handle ""
puts $handle ".subckt $top $expected VDD VSS"
foreach line [lsort -dictionary $instances] {
    puts $handle $line
}
puts $handle ".ends $top"
close $handle
puts "[llength $instances] cells in $spice"

# Icarus rejects the kit's specify blocks, so the runs use a copy without them. The timing checks'
# delayed pins become the pins themselves, which is what they are with zero delays.
set handle [open $kit_verilog/sg13g2_stdcell.v]
set text [read $handle]
close $handle
set blocks [regsub -all {\mspecify\M.*?\mendspecify\M} $text {} text]
regsub -all {\mdelayed_(\w+)} $text {\1} text
if {$blocks == 0 || [regexp {\mspecify\M|\m\$setuphold\M} $text]} {
    fail "specify blocks of $kit_verilog/sg13g2_stdcell.v not removed"
}
set cells $out/sg13g2_stdcell_functional.v
set handle [open $cells w]
puts $handle "// sg13g2_stdcell.v of the kit without its specify blocks, written by scripts/logic.tcl"
puts -nonewline $handle $text
close $handle

# Icarus image for the system bench's co-simulation
set image $out/$top.vvp
file delete $image
if {[catch {exec iverilog -g2012 -s legwake_seq_cosim -o $image $shell $verilog $kit_verilog/sg13g2_udp.v $cells 2>@1} message]} {
    fail "the co-simulation image does not compile:\n$message"
}
puts "co-simulation image $image"
