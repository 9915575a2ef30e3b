#!/usr/bin/env tclsh
# Type out cells/NAME.sch and cells/NAME.sym from the device table cells/src/NAME.tcl.
#
# A table holds three commands, in the order the schematic should read:
#   port NAME in|out|inout
#   group TEXT
#   device NAME nmos|pmos|rhigh|rppd|cmim {NETS} {w=.. l=.. ng=..} COMMENT
# NETS follow the kit symbol's pins: D G S B for MOS, P M for resistors, c0 c1 for cmim.

proc fail {message} {
    puts stderr "schematic: $message"
    exit 1
}

set kinds {
    nmos  {sg13g2_pr/sg13_hv_nmos.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
    pmos  {sg13g2_pr/sg13_hv_pmos.sym {D {20 30} G {-20 0} S {20 -30} B {20 0}}}
    rhigh {sg13g2_pr/rhigh.sym {P {0 -30} M {0 30}}}
    rppd  {sg13g2_pr/rppd.sym {P {0 -30} M {0 30}}}
    cmim  {sg13g2_pr/cap_cmim.sym {c0 {0 -30} c1 {0 30}}}
}

proc port {name direction} {
    if {$direction ni {in out inout}} {
        fail "port $name has direction $direction"
    }
    lappend ::ports [list $name $direction]
}

proc group {text} {
    lappend ::items [list group $text]
}

proc device {name kind nets parameters {comment ""}} {
    if {![dict exists $::kinds $kind]} {
        fail "device $name has unknown kind $kind"
    }
    set pins [dict keys [lindex [dict get $::kinds $kind] 1]]
    if {[llength $nets] != [llength $pins]} {
        fail "device $name needs nets for $pins"
    }
    foreach pair $parameters {
        if {![regexp {^[a-z]+=\S+$} $pair]} {
            fail "device $name has a malformed parameter $pair"
        }
    }
    lappend ::items [list device $name $kind $nets $parameters $comment]
}

proc instance_text {name kind parameters} {
    set fields [list name=$name]
    foreach pair $parameters {
        lappend fields $pair
    }
    switch $kind {
        nmos - pmos {
            if {![string match *ng=* $parameters]} {
                lappend fields ng=1
            }
            lappend fields m=1 model=sg13_hv_$kind spiceprefix=X
        }
        rhigh - rppd {
            lappend fields model=$kind body=VSS spiceprefix=X b=0 m=1
        }
        cmim {
            lappend fields model=cap_cmim spiceprefix=X m=1
        }
    }
    return [join $fields " "]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/schematic.tcl NAME"
}
set cell [lindex $argv 0]
set source cells/src/$cell.tcl
if {![file exists $source]} {
    fail "no device table $source"
}
set ports {}
set items {}
source $source
if {[llength $ports] == 0} {
    fail "$source declares no port"
}

# schematic
set lines [list "v {xschem version=3.4.8RC file_version=1.3}" "G {}" "K {}" "V {}" "S {}" "E {}"]
lappend lines "T {Typed out by scripts/schematic.tcl from cells/src/$cell.tcl; edit the table, not this file} -400 -760 0 0 0.3 0.3 {}"
set y -700
set index 0
foreach entry $ports {
    lassign $entry name direction
    incr index
    set symbol [dict get {in devices/ipin.sym out devices/opin.sym inout devices/iopin.sym} $direction]
    lappend lines "C {$symbol} -400 $y 0 0 {name=p$index lab=$name}"
    incr y 30
}

set column 0
set row 0
set label 0
foreach entry $items {
    if {[lindex $entry 0] eq "group"} {
        if {$row > 0} {
            incr column
            set row 0
        }
        set x [expr {$column * 400}]
        lappend lines "T {[lindex $entry 1]} $x -760 0 0 0.3 0.3 {}"
        continue
    }
    lassign $entry - name kind nets parameters comment
    set x [expr {$column * 400}]
    set y [expr {-600 + $row * 160}]
    lassign [dict get $kinds $kind] symbol pins
    lappend lines "C {$symbol} $x $y 0 0 {[instance_text $name $kind $parameters]}"
    foreach pin [dict keys $pins] net $nets {
        lassign [dict get $pins $pin] dx dy
        set flip [expr {$dx < 0 ? 0 : 1}]
        incr label
        lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$label sig_type=std_logic lab=$net}"
    }
    if {$comment ne ""} {
        lappend lines "T {$comment} [expr {$x + 60}] [expr {$y - 10}] 0 0 0.2 0.2 {}"
    }
    incr row
    if {$row == 8} {
        incr column
        set row 0
    }
}
set handle [open cells/$cell.sch w]
puts $handle [join $lines \n]
close $handle

# symbol: inputs and inouts on the left, outputs on the right
set left {}
set right {}
foreach entry $ports {
    if {[lindex $entry 1] eq "out"} {
        lappend right $entry
    } else {
        lappend left $entry
    }
}
set rows [expr {max([llength $left], [llength $right])}]
set half [expr {($rows * 20 + 20) / 2}]
set lines [list "v {xschem version=3.4.8RC file_version=1.3}" \
    "G {}" "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
    "V {}" "S {}" "E {}" \
    "P 4 5 -60 -$half 60 -$half 60 $half -60 $half -60 -$half {}" \
    "T {@symname} -40 [expr {-$half - 20}] 0 0 0.2 0.2 {}"]
foreach side {left right} sign {-1 1} {
    set y [expr {-$half + 20}]
    foreach entry [set $side] {
        lassign $entry name direction
        set edge [expr {$sign * 60}]
        set tip [expr {$sign * 80}]
        lappend lines "L 4 $edge $y $tip $y {}"
        lappend lines "B 5 [expr {$tip - 2.5}] [expr {$y - 2.5}] [expr {$tip + 2.5}] [expr {$y + 2.5}] {name=$name dir=$direction}"
        set anchor [expr {$sign < 0 ? "-55 [expr {$y - 6}] 0 0" : "55 [expr {$y - 6}] 0 1"}]
        lappend lines "T {$name} $anchor 0.15 0.15 {}"
        incr y 20
    }
}
set handle [open cells/$cell.sym w]
puts $handle [join $lines \n]
close $handle
puts "schematic: cells/$cell.sch, cells/$cell.sym"
