#!/usr/bin/env tclsh
# Test layouts of scripts/kit_rules.tcl: tclsh tests/cases/kit_rules_layouts.tcl ?FOLDER?

# Layer numbers come from the kit's layer properties, not from the script under test, so that
# a mistyped layer there shows up as a wrong count.
proc kit_layers {names} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set layers {}
    foreach name $names {
        set pattern "<name>[string map {. \\.} $name]</name>\\s*<source>(\\d+)/(\\d+)</source>"
        if {![regexp $pattern $text -> layer datatype]} {
            error "no $name in $path"
        }
        dict set layers [lindex [split $name .] 0] [list $layer $datatype]
    }
    return $layers
}

# GDSII records
proc record {type datatype {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc ascii {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Eight-byte real: sign, excess-64 exponent of 16, 56-bit mantissa
proc real8 {value} {
    set sign 0
    if {$value < 0} {
        set sign 128
        set value [expr {-$value}]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value > 0 && $value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier($value * 2.0 ** 56)}]
    set bytes [list [expr {$sign | $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 255}]
    }
    return [binary format c* $bytes]
}

proc nm {microns} {
    expr {round($microns * 1000)}
}

# Each cell is a name and a list of boxes {layer datatype x1 y1 x2 y2} in um
proc write_gds {path cells} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 $stamp]
    append data [record 0x02 0x06 [ascii legwake_tests]]
    append data [record 0x03 0x05 [real8 1e-3][real8 1e-9]]
    foreach {name boxes} $cells {
        append data [record 0x05 0x02 $stamp]
        append data [record 0x06 0x06 [ascii $name]]
        foreach box $boxes {
            lassign $box layer datatype x1 y1 x2 y2
            set points [lmap value [list $x1 $y1 $x1 $y2 $x2 $y2 $x2 $y1 $x1 $y1] {nm $value}]
            append data [record 0x08 0x00]
            append data [record 0x0D 0x02 [binary format S $layer]]
            append data [record 0x0E 0x02 [binary format S $datatype]]
            append data [record 0x10 0x03 [binary format I* $points]]
            append data [record 0x11 0x00]
        }
        append data [record 0x07 0x00]
    }
    append data [record 0x04 0x00]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# Shape helpers
proc box {name x1 y1 x2 y2} {
    lappend ::shapes [list {*}[dict get $::layers $name] $x1 $y1 $x2 $y2]
}

proc tie {x1 y1 x2 y2} {
    box Activ $x1 $y1 $x2 $y2
    box pSD $x1 $y1 $x2 $y2
}

proc n_plus {x1 y1 x2 y2} {
    box Activ $x1 $y1 $x2 $y2
}

# A wide line at x = 0 to width, with a neighbour of the given width for each gap, on the
# right for a positive gap and on the left for a negative one, facing it over the run.
proc lines {layer width run neighbour args} {
    box $layer 0 0 $width [expr {$run + 2}]
    foreach gap $args {
        if {$gap > 0} {
            set near [expr {$width + $gap}]
            box $layer $near 1 [expr {$near + $neighbour}] [expr {1 + $run}]
        } else {
            set near [expr {$gap}]
            box $layer [expr {$near - $neighbour}] 1 $near [expr {1 + $run}]
        }
    }
}

proc case {name body} {
    set ::shapes {}
    uplevel #0 $body
    write_gds [file join $::folder $name.gds] [list $name $::shapes]
}

set folder build/kit_rules
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
}
file mkdir $folder
set layers [kit_layers {
    Activ.drawing pSD.drawing NWell.drawing ThickGateOx.drawing GatPoly.drawing
    Metal1.drawing Metal2.drawing Metal3.drawing Metal4.drawing Metal5.drawing TopMetal2.drawing
}]
set metals {Metal2 Metal3 Metal4 Metal5}

# LU.b, the far end of an N+ strip 19.5 or 20.5 um from the tie's edge at x = 2
case lub_near {tie 0 0 2 2; n_plus 12 0.5 21.5 1.5}
case lub_far {tie 0 0 2 2; n_plus 12 0.5 22.5 1.5}
case lub_thick_far {tie 0 0 2 2; n_plus 12 0.5 22.5 1.5; box ThickGateOx 11 -0.5 23.5 2.5}

# LU.b at 30 degrees from the tie's corner, beyond the reach of a square or octagon sizing
case lub_angle_near {tie -1 -1 0 0; n_plus 15.887 8.75 16.887 9.75}
case lub_angle_far {tie -1 -1 0 0; n_plus 16.754 9.25 17.754 10.25}

# LU.b, unequal strips on both sides of one tie
case lub_left_far {tie -1 0 1 2; n_plus -21.5 0.5 -12 1.5; n_plus 12 0.5 20.5 1.5}
case lub_right_far {tie -1 0 1 2; n_plus -20.5 0.5 -12 1.5; n_plus 12 0.5 21.5 1.5}

# LU.b inside a guard ring, where the farthest point is the middle of the N+ area
foreach {name half} {lub_ring_near 19.5 lub_ring_far 20.5} {
    case $name {
        set outer [expr {$half + 1}]
        tie -$outer -$outer $outer -$half
        tie -$outer $half $outer $outer
        tie -$outer -$half -$half $half
        tie $half -$half $outer $half
        n_plus -0.5 -0.5 0.5 0.5
    }
}

# LU.b, what is and is not N+ on the substrate or a tie
case lub_ntap {tie 0 0 2 2; box NWell 20 -2 40 4; n_plus 30 0.5 31 1.5}
case lub_pmos_only {tie 0 0 2 2; n_plus 32 0.5 33 1.5; box NWell 34 -2 40 4; tie 35 0.5 36 1.5}
case lub_pplus {tie 0 0 2 2; tie 30 0.5 31 1.5}
case lub_no_tie {n_plus 0 0 1 1}

# Metal1, 0.35 um wide, against a 0.2 um neighbour
case m1_space_22 {lines Metal1 0.35 1.2 0.2 0.22}
case m1_space_21 {lines Metal1 0.35 1.2 0.2 0.21}
case m1_width_30 {lines Metal1 0.30 1.2 0.2 0.21}
case m1_run_10 {lines Metal1 0.35 1.0 0.2 0.21}
case m1_left_21 {lines Metal1 0.35 1.2 0.2 -0.21 0.22}
case m1_right_21 {lines Metal1 0.35 1.2 0.2 -0.22 0.21}
case m1_both_21 {lines Metal1 0.35 1.2 0.2 -0.21 0.21}
case m1_wide_pair {lines Metal1 0.35 1.2 0.35 0.21}
case m1_on_metal2 {lines Metal2 0.35 1.2 0.2 0.21}
case m1_wide10_60 {lines Metal1 10.5 12 0.4 0.6}
case m1_wide10_59 {lines Metal1 10.5 12 0.4 0.59}

# Metal2 to Metal5, the same pair on each layer
case mn_space_24 {foreach layer $metals {lines $layer 0.40 1.2 0.2 0.24}}
case mn_space_23 {foreach layer $metals {lines $layer 0.40 1.2 0.2 0.23}}
case mn_width_39 {foreach layer $metals {lines $layer 0.39 1.2 0.2 0.23}}
case mn_run_10 {foreach layer $metals {lines $layer 0.40 1.0 0.2 0.23}}
case mn_left_23 {lines Metal3 0.40 1.2 0.2 -0.23 0.24}
case mn_right_23 {lines Metal3 0.40 1.2 0.2 -0.24 0.23}
case mn_wide10_60 {foreach layer $metals {lines $layer 10.5 12 0.4 0.6}}
case mn_wide10_59 {foreach layer $metals {lines $layer 10.5 12 0.4 0.59}}
case mn_wide10_width {foreach layer $metals {lines $layer 10.0 12 0.4 0.59}}
case mn_wide10_run {foreach layer $metals {lines $layer 10.5 9.9 0.4 0.59}}

# TopMetal2, 5.5 um wide, against a 2 um neighbour
case tm2_space_50 {lines TopMetal2 5.5 52 2 5.0}
case tm2_space_49 {lines TopMetal2 5.5 52 2 4.9}
case tm2_width_5 {lines TopMetal2 5.0 52 2 4.9}
case tm2_run_49 {lines TopMetal2 5.5 49.5 2 4.9}

# Inputs that must fail
case no_checked_layer {box GatPoly 0 0 1 1}
set shapes {}
box Metal1 0 0 1 1
write_gds [file join $folder two_tops.gds] [list first $shapes second $shapes]
set channel [open [file join $folder garbled.gds] w]
puts $channel "this is not a GDS stream"
close $channel
set channel [open [file join $folder lub_far.gds] rb]
set stream [read $channel]
close $channel
set channel [open [file join $folder truncated.gds] wb]
puts -nonewline $channel [string range $stream 0 99]
close $channel
