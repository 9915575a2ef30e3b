# Legwake error amplifier layout from the kit's device generators

# coordinates in um; metal3 runs across, metal4 up and down
source [file join [file dirname [info script]] .. scripts paint.tcl]

# one 0.19 um cut in 0.3 x 0.48 um pads, upright or lying, which meet the metals' minimum area
proc via {cut x y {lying 0}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    set half_x [expr {$lying ? 0.24 : 0.15}]
    set half_y [expr {$lying ? 0.15 : 0.24}]
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y cuts} {
    foreach cut $cuts {
        via $cut $x $y
    }
}

proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# tap frame: 0.3 um of diffusion under metal1, contacts clear of the corners
proc ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect metal1 $a $b $c $d
    }
    rect $contact [expr {$x1 + 0.46}] [expr {$y1 + 0.07}] [expr {$x2 - 0.46}] [expr {$y1 + 0.23}]
    rect $contact [expr {$x1 + 0.46}] [expr {$y2 - 0.23}] [expr {$x2 - 0.46}] [expr {$y2 - 0.07}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.46}] [expr {$x1 + 0.23}] [expr {$y2 - 0.46}]
    rect $contact [expr {$x2 - 0.23}] [expr {$y1 + 0.46}] [expr {$x2 - 0.07}] [expr {$y2 - 0.46}]
}

proc port_label {name x y} {
    box [um $x] [um [expr {$y - 0.15}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.15}]]
    label $name c metal3
    port make
}

load legwake_ea
snap internal

# Tail row: the tail units around their diode, a dummy at each end, then MT2
set tail {w 2 l 2 nf 1 guard 0 m 1 viagate 0 topc 1 botc 0}
set x 2.0
foreach name {DT1 MT1A MT1B MT0 MT1C MT1D DT2} {
    place $name sg13_hv_nmos $x 3.0 {*}$tail
    set tail_x($name) $x
    set x [expr {$x + 3.5}]
}
place MT2 sg13_hv_nmos 26.5 3.0 w 1 l 0.6 nf 1 guard 0 m 1 viagate 0 topc 0 botc 1

# ib_ea: gate line, diode drain and MT2 drain
hwire metal1 5.40 [expr {$tail_x(MT1A) + 1.34}] [expr {$tail_x(MT1D) + 1.34}] 0.16
rect metal1 11.94 5.32 12.24 5.62
stack 12.09 5.47 {via1 via2}
vwire metal2 12.65 5.0 5.4 0.2
via via2 12.65 5.40
vwire metal2 26.65 4.2 5.4 0.2
via via2 26.65 5.40
hwire metal3 5.40 0.15 26.65

# tail and ground buses
foreach name {MT1A MT1B MT1C MT1D} {
    via via2 [expr {$tail_x($name) + 0.15}] 4.6
}
hwire metal3 4.6 [expr {$tail_x(MT1A) + 0.15}] [expr {$tail_x(MT1D) + 0.15}]
foreach name {DT1 MT1A MT1B MT0 MT1C MT1D DT2} {
    via via2 [expr {$tail_x($name) + 2.53}] 3.8
}
via via2 27.63 3.8
hwire metal3 3.8 0.15 30.0
stack 1.15 3.8 {via1 via2}

# dummies tied down by metal1 across the whole device
rect metal1 1.15 3.16 [expr {$tail_x(DT1) + 2.63}] 5.48
rect metal1 [expr {$tail_x(DT2) + 0.05}] 3.16 [expr {$tail_x(DT2) + 2.63}] 5.48

# en_hv_b from MT2's lower gate contact
rect metal1 26.99 2.80 27.29 3.23
via via1 27.14 2.95
vwire metal2 27.14 1.1 2.95
via via2 27.14 1.1

# Pair row: dummy, M1, M2, M2, M1, dummy; M2's gate contact is at the bottom
set pair_top {w 6 l 0.6 nf 1 guard 0 m 1 viagate 0 topc 1 botc 0}
set pair_bottom {w 6 l 0.6 nf 1 guard 0 m 1 viagate 0 topc 0 botc 1}
set x 2.0
foreach name {DN1 M1A M2A M2B M1B DN2} {
    if {[string match M2* $name]} {
        place $name sg13_hv_nmos $x 7.40 {*}$pair_bottom
    } else {
        place $name sg13_hv_nmos $x 7.59 {*}$pair_top
    }
    set pair_x($name) $x
    set x [expr {$x + 2.08}]
}

# gate lines, each taken out at the centre between the two M2 halves
hwire metal1 13.99 [expr {$pair_x(M1A) + 0.64}] [expr {$pair_x(M1B) + 0.64}] 0.16
rect metal1 7.69 13.91 7.99 14.36
via via1 7.84 14.21
vwire metal2 7.84 14.21 15.7
via via2 7.84 15.7
hwire metal1 7.55 [expr {$pair_x(M2A) + 0.64}] [expr {$pair_x(M2B) + 0.64}] 0.16
rect metal1 7.69 7.17 7.99 7.63
via via1 7.84 7.32
vwire metal2 7.84 6.5 7.32
via via2 7.84 6.5

# tail, ea_out and diode buses over the pair
foreach name {M1A M2A M2B M1B} {
    via via2 [expr {$pair_x($name) + 1.13}] 8.6
}
hwire metal3 8.6 [expr {$pair_x(M1A) + 1.13}] [expr {$pair_x(M1B) + 1.13}]
foreach name {M2A M2B} {
    via via2 [expr {$pair_x($name) + 0.15}] 10.6
}
hwire metal3 10.6 0.15 9.27
foreach name {M1A M1B} {
    via via2 [expr {$pair_x($name) + 0.15}] 12.6
}
hwire metal3 12.6 [expr {$pair_x(M1A) + 0.15}] [expr {$pair_x(M1B) + 0.15}]
vwire metal4 6.3 4.6 8.6
via via3 6.3 4.6
via via3 6.3 8.6

rect metal1 1.15 7.75 [expr {$pair_x(DN1) + 1.23}] 14.07
rect metal1 [expr {$pair_x(DN2) + 0.05}] 7.75 14.45 14.07

# Reference switches beside the pair: MS1 in series with VREF, MS2 from vref_ss to SENSE
set switch {w 1 l 1 nf 1 guard 0 m 1 viagate 0 topc 1 botc 0}
place MS1 sg13_hv_nmos 16.5 10.0 {*}$switch
place MS2 sg13_hv_nmos 20.5 10.0 {*}$switch
foreach {gate bottom} {17.34 0.5 21.34 1.1} {
    rect metal1 [expr {$gate - 0.15}] 11.32 [expr {$gate + 0.15}] 11.77
    stack $gate 11.62 {via1 via2 via3}
    vwire metal4 $gate $bottom 11.62
    via via3 $gate $bottom 1
}
vwire metal2 16.65 10.68 16.4 0.2
via via2 16.65 16.4
vwire metal2 18.03 10.68 17.1 0.2
via via2 18.03 17.1
vwire metal2 20.65 6.5 10.68 0.2
via via2 20.65 6.5
vwire metal2 22.03 10.68 15.7 0.2
via via2 22.03 15.7

# Substrate frame of the NMOS rows, with a tap column between the pair and the switches. Its top
# is doubled, because THKOX over a lone 0.3 um tap comes out under its 0.86 um minimum width.
ring hvpsd hvpsc 1.0 2.0 29.2 15.1
rect hvpsd 1.0 15.1 29.2 15.4
rect hvpsd 14.3 6.0 14.6 15.1
rect metal1 14.3 6.0 14.6 15.1
rect hvpsc 14.37 6.46 14.53 14.64

# Mirror row: dummy, M3, M4, dummy in one n-well frame
set mirror {w 0.3 l 0.5 nf 1 guard 0 m 1 viagate 0 topc 1 botc 0}
set x 2.5
foreach name {DP1 M3 M4 DP2} {
    place $name sg13_hv_pmos $x 17.78 {*}$mirror
    set x [expr {$x + 3.0}]
}
hwire metal1 18.92 6.71 9.71 0.16
rect metal1 8.06 18.84 8.36 19.32
stack 8.21 19.12 {via1 via2 via3}
via via2 6.27 18.55
hwire metal3 18.55 6.27 8.21
vwire metal3 8.21 18.55 19.12
vwire metal4 8.21 12.6 19.12
via via3 8.21 12.6
stack 9.27 18.55 {via2 via3}
vwire metal4 9.27 10.6 18.55
via via3 9.27 10.6
# the mirror's contacts are too small for Metal1's minimum area, so each gets a pad; the sources
# run straight down into the frame
foreach drain {6.27 9.27} {
    rect metal1 [expr {$drain - 0.15}] 18.25 [expr {$drain + 0.15}] 18.64
}
foreach terminal {3.27 4.15 6.27 7.15 9.27 10.15 12.27 13.15} {
    rect metal2 [expr {$terminal - 0.15}] 18.31 [expr {$terminal + 0.15}] 18.79
}
foreach source {7.15 10.15} {
    rect metal1 [expr {$source - 0.15}] 17.6 [expr {$source + 0.15}] 18.64
}
rect metal1 2.45 18.38 4.25 19.00
rect metal1 12.17 18.38 13.95 19.00
# n-well frame, its top doubled as for the NMOS rows
ring hvnsd hvnsc 2.3 17.6 14.1 19.92
rect hvnsd 2.3 19.92 14.1 20.22
rect nwell 1.68 16.98 14.72 20.84
stack 2.45 18.75 {via1 via2}
hwire metal3 18.75 0.15 2.45

# Soft-start resistor: 18 straight rhigh bars of 30 um, 9 for each half, joined in a meander
set bar {w 0.5 l 30 bar 0 guard 0 m 1 nx 1 vias 0}
for {set k 1} {$k <= 18} {incr k} {
    set bar_x($k) [expr {1.5 + 1.4 * ($k - 1)}]
    place RS$k rhigh $bar_x($k) 22.0 {*}$bar
}
for {set k 1} {$k < 18} {incr k} {
    set y [expr {$k % 2 ? 52.71 : 22.15}]
    hwire metal1 $y [expr {$bar_x($k) + 0.25}] [expr {$bar_x([expr {$k + 1}]) + 0.25}]
}
stack 1.75 22.15 {via1 via2 via3}
vwire metal4 1.75 17.1 22.15
via via3 1.75 17.1
stack 25.55 22.15 {via1 via2 via3}
vwire metal4 25.55 6.5 22.15
via via3 25.55 6.5

# channel tracks between the NMOS frame and the mirror
hwire metal3 15.7 0.15 22.03
hwire metal3 16.4 0.15 16.65
hwire metal3 17.1 1.75 18.03
hwire metal3 6.5 0.15 32.4
hwire metal3 0.5 0.15 17.34
hwire metal3 1.1 0.15 27.14

# Soft-start capacitor: 3 x 3 cmim, away from the pair
set cap_x 31.0
set cap_y 3.5
place CS1 cap_cmim $cap_x $cap_y w 26.65 l 26.65 nx 3 ny 3 m 1
rect metal5 $cap_x [expr {$cap_y + 0.3}] [expr {$cap_x + 84.75}] [expr {$cap_y + 85.05}]

# top plate: the columns' lower tabs join a TopMetal1 bar, which drops to metal4 at the left
for {set column 0} {$column < 3} {incr column} {
    set centre [expr {$cap_x + 13.925 + 28.45 * $column}]
    rect metal6 [expr {$centre - 0.82}] [expr {$cap_y - 1.0}] [expr {$centre + 0.82}] [expr {$cap_y + 0.3}]
}
rect metal6 [expr {$cap_x + 0.5}] [expr {$cap_y - 3.2}] [expr {$cap_x + 84.0}] [expr {$cap_y - 1.0}]
rect metal5 [expr {$cap_x + 1.0}] [expr {$cap_y - 2.6}] [expr {$cap_x + 3.2}] [expr {$cap_y - 1.6}]
rect via5 [expr {$cap_x + 2.2}] [expr {$cap_y - 2.41}] [expr {$cap_x + 2.82}] [expr {$cap_y - 1.79}]
via via4 [expr {$cap_x + 1.4}] [expr {$cap_y - 2.1}]
vwire metal4 [expr {$cap_x + 1.4}] [expr {$cap_y - 2.1}] 6.5
via via3 [expr {$cap_x + 1.4}] 6.5

# bottom plate to ground
rect metal5 29.6 3.8 $cap_x 4.8
stack 30.0 4.3 {via3 via4}
vwire metal3 30.0 3.8 4.3

# THKOX drawn by the PMOS cells and by the n-well frame disagree when Magic generates it cell by
# cell, so the transistors are flattened into the top cell. Resistors and capacitor stay cells,
# which scripts/resistor_layers.py finds by name.
foreach name {DT1 MT1A MT1B MT0 MT1C MT1D DT2 MT2 DN1 M1A M2A M2B M1B DN2 MS1 MS2 DP1 M3 M4 DP2} {
    flatten -doinplace -nolabels $name
}

# ports on metal3 at the left edge
foreach {name y} {VDD 18.75 VSS 3.8 VREF 16.4 SENSE 15.7 ib_ea 5.40 en_hv 0.5 en_hv_b 1.1 ea_out 10.6 vref_ss 6.5} {
    port_label $name 0 $y
}

select top cell
gds write build/layout/legwake_ea.gds
quit -noprompt
