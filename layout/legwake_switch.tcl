# legwake_switch: level shifter at the left, inverter chain in the middle, pull-ups at the right

load legwake_switch -silent
units microns
box 0 0 0 0

# Each device is generated at the origin and moved so that the centre of its ring's bottom (anchor
# bottom) or top (anchor top) lies at x, y. The well overhangs the ring's centre line by 0.46 um
# (NMOS) or 0.77 um (PMOS).
proc place {name type x y anchor args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name guard 1 m 1 {*}$args
    lassign [terminal $name B] bx by
    set dy [expr {$anchor eq "top" ? $y - [ring_top $name] : $y - $by}]
    nudge $name [expr {$x - $bx}] $dy
}

proc ring_top {name} {
    select cell $name
    set well [expr {[string match *pmos* [instance list celldef $name]] ? 0.77 : 0.46}]
    return [expr {[lindex [box values] 3] - $well}]
}

proc nudge {name dx dy} {
    select cell $name
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]}
}

proc terminal {name label} {
    findlabel $name/$label
    return [lrange [box values] 0 1]
}

# The G label marks a gate's upper pad; its lower pad mirrors it about the drain label.
proc lower_pad {name} {
    lassign [terminal $name G] x y
    return [list $x [expr {2*[lindex [terminal $name D] 1] - $y}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# wires of width w, their ends stretched by w/2 so that corners join
proc hwire {layer y x1 x2 {w 0.2}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# A cut gets a 0.4 um square of metal on both sides, which also meets the minimum area. Cuts are
# painted after every wire, because a wire painted over a cut replaces it.
set cuts {}
proc via {type x y} {
    lappend ::cuts $type $x $y
}
array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}
proc cut {type x y} {
    global below above
    foreach layer [list $below($type) $above($type)] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 on a source or drain strip. The strips sit 0.2 um from the gate pads, so the strip's Metal2
# is widened away from the gate only.
set strip_cuts {}
proc strip_via {name label} {
    lassign [terminal $name $label] x y
    set side [expr {$x > [lindex [terminal $name B] 0] ? 1 : -1}]
    lappend ::strip_cuts $x $y $side
    return [list $x $y]
}
proc strip_cut {x y side} {
    rect metal2 [expr {$x - 0.1*$side}] [expr {$y - 0.2}] [expr {$x + 0.3*$side}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

# rows: ring centre lines of the NMOS bottoms, the PMOS tops and the long devices
set vss_y 3.3
set vdd_y 16.3
set mnk_y -0.2
set mp1_y 17.7
set vddl_x 1.0

# channel tracks between the rows
set en_y 8.0
set shift_y 9.0
set link_y 9.6
set run_y 10.2

# level shifter
place mp1 sg13_hv_pmos 103.5 $mp1_y bottom w 0.5 l 200 nf 1
place mnk sg13_hv_nmos 53.4 $mnk_y bottom w 0.5 l 100 nf 1
place mn1 sg13_hv_nmos 6.5 $vss_y bottom w 3 l 0.6 nf 1
place mpk sg13_hv_pmos 23.0 $vdd_y top w 0.5 l 20 nf 1

# enable buffers, mirrored so that each drain faces the next stage
set column 0
foreach {stage wp wn} {mi1 0.5 1 mi2 4 2 mi3 4 2} {
    set x [expr {38.0 + 5.0*$column}]
    place ${stage}p sg13_hv_pmos $x $vdd_y top w $wp l 0.5 nf 1
    place ${stage}n sg13_hv_nmos $x $vss_y bottom w $wn l 0.6 nf 1
    foreach device [list ${stage}p ${stage}n] {
        select cell $device
        sideways
    }
    incr column
}

# shutdown pull-ups
place mpea sg13_hv_pmos 54.0 $vdd_y top w 1 l 0.5 nf 1
place mpg sg13_hv_pmos 59.5 $vdd_y top w 4 l 0.5 nf 2

# power-up capacitor, 3 um square
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cp1 w 4 l 4
lassign [terminal cp1 C1] x y
nudge cp1 [expr {7.6 - $x}] [expr {12.9 - $y}]

# Supply bands on Metal1 run 0.3 um clear of the rings and reach them through narrow straps at the
# ring corners. A band merged into a ring would make it a wide line, which needs 0.22 um to the
# long gate pads beside the rings.
proc strap {name band} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set well [expr {[string match *pmos* [instance list celldef $name]] ? 0.77 : 0.46}]
    set ring [expr {$band > $y2 ? $y2 - $well : $y1 + $well}]
    foreach x [list [expr {$x1 + $well}] [expr {$x2 - $well}]] {
        vwire metal1 $x $ring $band
    }
}
set vdd_band [expr {($vdd_y + $mp1_y)/2.0}]
set vss_band [expr {([ring_top mnk] + $vss_y)/2.0}]
rect metal1 2.0 [expr {$vdd_y + 0.35}] 305.0 [expr {$mp1_y - 0.35}]
rect metal1 1.5 [expr {[ring_top mnk] + 0.35}] 104.5 [expr {$vss_y - 0.35}]
foreach device {mp1 mpk mi1p mi2p mi3p mpea mpg} {strap $device $vdd_band}
foreach device {mnk mn1 mi1n mi2n mi3n} {strap $device $vss_band}
foreach {device label} {mp1 S mpk S mi1p S mi2p S mi3p S mpea S mpg S1} {
    lassign [strip_via $device $label] x y
    vwire metal3 $x $y $vdd_band
    via via2 $x $vdd_band
    via via1 $x $vdd_band
}
foreach device {mnk mn1 mi1n mi2n mi3n} {
    lassign [strip_via $device S] x y
    vwire metal3 $x $y $vss_band
    via via2 $x $vss_band
    via via1 $x $vss_band
}

# Metal2 stubs on the unused pads of the short gates, outwards, for the minimum area
proc stub {x y dy half} {
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $dy}]
}
foreach device {mi1p mi2p mi3p mpea} {
    lassign [terminal $device G] x y
    stub $x $y 0.45 0.14
}
foreach gate {G0 G1} {
    lassign [terminal mpg $gate] x y
    stub $x $y 0.45 0.14
}
foreach device {mn1 mi1n mi2n mi3n} {
    lassign [lower_pad $device] x y
    stub $x $y -0.45 0.19
}

# VDDL down the left edge to both long gates
lassign [terminal mp1 G] x y
vwire metal2 $x $y 19.9
hwire metal2 19.9 $vddl_x $x
lassign [lower_pad mnk] x y
vwire metal2 $x $y -1.0
hwire metal2 -1.0 $vddl_x $x
vwire metal3 $vddl_x -1.0 19.9
via via2 $vddl_x 19.9
via via2 $vddl_x -1.0

# EN to the gate of MN1 and to the weak pull-down's drain
lassign [strip_via mnk D] x y
vwire metal3 $x $y $en_y
via via2 $x $en_y
lassign [terminal mn1 G] x y
vwire metal2 $x $y $en_y
hwire metal2 $en_y 0.0 $x

# shift: MP1, MPK and MN1 drains, the capacitor and the first inverter's gates
hwire metal2 $shift_y [lindex [terminal mp1 D] 0] [lindex [terminal mi1p G] 0]
foreach device {mp1 mpk mn1} {
    lassign [strip_via $device D] x y
    vwire metal3 $x $y $shift_y
    via via2 $x $shift_y
}

# capacitor: bottom plate (Metal5) down to shift, top plate (TopMetal1) down to VDD
rect metal5 9.0 9.8 9.7 10.9
vwire metal3 9.4 10.0 $shift_y
via via4 9.4 10.0
via via3 9.4 10.0
via via2 9.4 $shift_y
rect metal6 6.3 11.6 8.9 17.8
via via4 7.6 $vdd_band
via via3 7.6 $vdd_band
via via2 7.6 $vdd_band
via via1 7.6 $vdd_band

# inverters: gates joined on Metal2, drains on Metal3, each output on Metal2 to the next gate
foreach {stage next} {mi1 mi2p mi2 mi3p mi3 mpea} {
    lassign [lower_pad ${stage}p] x top
    vwire metal2 $x [lindex [terminal ${stage}n G] 1] $top
    lassign [strip_via ${stage}p D] px py
    lassign [strip_via ${stage}n D] nx ny
    vwire metal3 $px $py $link_y
    vwire metal3 $nx $ny $link_y
    set out [expr {$nx + 0.7}]
    hwire metal3 $link_y $px $out
    via via2 $out $link_y
    hwire metal2 $link_y $out [lindex [terminal $next G] 0]
}

# run back to the keeper's gate
lassign [lower_pad mpk] x y
hwire metal3 $run_y $x [lindex [terminal mi1p D] 0]
vwire metal3 $x $run_y $y
via via2 $x $y

# en_hv to the pull-up gates; MPG's two lower gate pads are joined below them
lassign [lower_pad mpea] x y
vwire metal2 $x $y $link_y
lassign [terminal mpg G0] x0 y
lassign [terminal mpg G1] x1 y
set y [expr {2*[lindex [terminal mpg D0] 1] - $y}]
rect metal2 [expr {$x0 - 0.14}] [expr {$y - 0.4}] [expr {$x1 + 0.14}] [expr {$y - 0.1}]
set x [expr {($x0 + $x1)/2.0}]
vwire metal2 $x [expr {$y - 0.25}] $link_y
hwire metal2 $link_y [lindex [terminal mpea G] 0] $x

# pull-up drains; MPG's second drain strip mirrors the first about its source, and the two are
# joined below the device because the source leaves upwards between them
lassign [strip_via mpea D] ea_x ea_y
lassign [strip_via mpg D0] x0 y
set x1 [expr {2*[lindex [terminal mpg S1] 0] - $x0}]
lappend strip_cuts $x1 $y 1
set gate_y [expr {$run_y + 0.3}]
vwire metal3 $x0 $y $gate_y
vwire metal3 $x1 $y $gate_y
hwire metal3 $gate_y $x0 $x1

foreach {type x y} $cuts {cut $type $x $y}
rect via5 7.29 [expr {$vdd_band - 0.31}] 7.91 [expr {$vdd_band + 0.31}]
foreach {x y side} $strip_cuts {strip_cut $x $y $side}

# ports, in the symbol's order
pin VDD metal1 3.0 $vdd_band
pin VSS metal1 2.0 $vss_band
pin VDDL metal3 $vddl_x 10.0
pin EN metal2 0.1 $en_y
pin en_hv metal2 [expr {[lindex [terminal mpea G] 0] - 1.0}] $link_y
pin en_hv_b metal2 45.5 $link_y
pin ea_out metal3 $ea_x $ea_y
pin gate metal3 [expr {($x0 + $x1)/2.0}] $gate_y

file mkdir build/layout
gds write build/layout/legwake_switch.gds
quit -noprompt
