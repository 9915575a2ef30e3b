# legwake_buffer: PMOS row under the VDD tap, NMOS row over the VSS tap, tracks between them

load legwake_buffer -silent
units microns
box 0 0 0 0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# Vertical wires are 0.2 um wide and run 0.15 um past both ends, which covers the cuts there
# with their end caps. Gate pads and strips of the 0.5 um devices are only 0.44 um apart.
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# Cuts are painted after every wire, because a wire painted over a cut replaces it
set cuts {}
proc via {type x y} {
    lappend ::cuts $type $x $y
}
proc stack {x y types} {
    foreach type $types {
        via $type $x $y
    }
}

# Each cell is generated at the origin and moved so that its centre lies at x, y
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [snap [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]}
}
proc place {name type x y w l nf} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 m 1
    centre $name $x $y
    set ::device($name) [list $x $y $w $l $nf]
}

# Generator geometry: strips (drain first, then alternating) at a pitch of L + 0.38 um, gate
# pads 0.22 um beyond the diffusion at both ends
proc strip {name k} {
    lassign $::device($name) x y w l nf
    return [expr {$x - ($nf * ($l + 0.38) + 0.3) / 2.0 + 0.15 + $k * ($l + 0.38)}]
}
proc finger {name j} {
    lassign $::device($name) x y w l nf
    return [expr {[strip $name $j] + ($l + 0.38) / 2.0}]
}
proc pad {name side} {
    lassign $::device($name) x y w l nf
    return [expr {$y + $side * ($w / 2.0 + 0.22)}]
}

# tracks: each net's Metal2 line spans every cut that lands on it
set track_y {}
set track_x {}
proc land {net x} {
    dict lappend ::track_x $net $x
    via via2 $x [dict get $::track_y $net]
}

# a strip or gate pad taken on Metal3 to its net's track
proc drop {x y net} {
    vwire metal3 $x $y [dict get $::track_y $net]
    via via2 $x $y
    land $net $x
}

# Multi-finger devices: the exit-side gate pads joined on Metal1, one gate exit at the middle
proc gates {name side net} {
    lassign $::device($name) x y w l nf
    set y [pad $name $side]
    set half [expr {$l / 2.0 - 0.06}]
    if {$nf > 1} {
        rect metal1 [expr {[finger $name 0] - $half}] [expr {$y - 0.105}] \
            [expr {[finger $name [expr {$nf - 1}]] + $half}] [expr {$y + 0.105}]
    }
    drop [finger $name [expr {$nf / 2}]] $y $net
}

# Drains to a track and sources to the rail at rail_y, each strip on its own Metal3 line
proc strips {name drain source rail_y} {
    lassign $::device($name) x y w l nf
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $name $k]
        if {$k % 2 == 0} {
            drop $sx $y $drain
        } elseif {$source eq "rail"} {
            vwire metal3 $sx $y $rail_y
            via via2 $sx $y
        } else {
            drop $sx $y $source
        }
    }
}

# The 0.5 um gates have pads of 0.28 x 0.29 um on Metal2, under its minimum area, so each gets
# a stub away from the device. The 0.5 um wide strips are widened outwards for the same reason.
proc stubs {name} {
    lassign $::device($name) x y w l nf
    for {set j 0} {$j < $nf} {incr j} {
        set fx [finger $name $j]
        foreach side {1 -1} {
            set py [pad $name $side]
            rect metal2 [expr {$fx - 0.14}] $py [expr {$fx + 0.14}] [expr {$py + $side * 0.4}]
        }
    }
}
proc widen {name} {
    lassign $::device($name) x y w l nf
    foreach k {0 1} side {-1 1} {
        set sx [strip $name $k]
        rect metal2 [expr {$sx - 0.1 * $side}] [expr {$y - 0.22}] [expr {$sx + 0.3 * $side}] [expr {$y + 0.22}]
    }
}

# tap bar: 0.3 um of diffusion under Metal1 and Metal2, with cuts to Metal2 every 3 um
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 3.0}]} {
        via via1 $x $y
        via via2 $x $y
    }
}

proc pin {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

# rows and rails
set pmos_y 18.6
set nmos_y 4.2
set vdd_y 21.7
set vss_y 0.8
set follower_tap_y 22.2
set well_left 8.53

# Tracks, bottom up: nets of the NMOS row, nets of both rows, nets of the PMOS row. Exits of the
# two rows share Metal3, so every NMOS under a PMOS exit to a shared track ends on a lower track.
set y 7.2
foreach net {en_hv_b cz isense ib_lim fast cmp sp lsp copy cd ea_out gate ceiling ib_buf en_hv} {
    dict set track_y $net $y
    set y [expr {$y + 0.6}]
}

# Follower in its own n-well, tied to its source
place MF1 sg13_hv_pmos 3.5 $pmos_y 5 0.5 4

# PMOS, all 2/1 um units but MB2, each mirror's output halves on either side of its diode
set x [expr {$well_left + 0.62}]
foreach {name w l nf gap} {
    MB2 0.5 0.5 1 1.5
    MB1A 2 1 3 0.8
    MB0 2 1 3 0.8
    MB1B 2 1 2 1.5
    MAQA 2 1 5 0.8
    MAP 2 1 2 0.8
    MAQB 2 1 5 1.5
    MAC 2 1 8 1.5
    MLQA 2 1 5 0.8
    MLP 2 1 1 0.8
    MLQB 2 1 5 1.5
    MSRA 2 1 2 0.8
    MSP 2 1 1 0.8
    MSQ 2 1 1 0.8
    MSRB 2 1 2 0
} {
    set aw [expr {$nf * ($l + 0.38) + 0.3}]
    place $name sg13_hv_pmos [expr {$x + $aw / 2.0}] $pmos_y $w $l $nf
    set x [expr {$x + $aw + $gap}]
}
set pmos_end $x

# NMOS: the sense diode halves around its copy MSC with MSA outside them, then the ib_lim
# mirror around MLD with MLR outside
set x 13.0
foreach {name w l nf gap} {
    MCL 4 1 1 1.5
    MSAA 2 2 2 0.8
    MSDA 2 2 3 0.8
    MSC 2 2 1 0.8
    MSDB 2 2 3 0.8
    MSAB 2 2 1 1.5
    MLRA 2 2 6 0.8
    MLA 2 2 1 0.8
    MLSA 2 2 1 0.8
    MLD 2 2 1 0.8
    MLSB 2 2 1 0.8
    MLRB 2 2 6 1.5
    MDR 2 1 1 1.5
    MRS 0.5 1 1 0
} {
    set aw [expr {$nf * ($l + 0.38) + 0.3}]
    place $name sg13_hv_nmos [expr {$x + $aw / 2.0}] $nmos_y $w $l $nf
    set x [expr {$x + $aw + $gap}]
}
set nmos_end $x

# PMOS wiring: exits go down to the tracks, sources up to the VDD rail
foreach {name drain gate} {
    MB1A gate ib_buf  MB0 ib_buf ib_buf  MB1B gate ib_buf  MAP copy copy  MAC ceiling lsp
    MLQA cd lsp  MLP lsp lsp  MLQB cd lsp  MSRA fast sp  MSP sp sp  MSQ cmp sp  MSRB fast sp
} {
    strips $name $drain rail $vdd_y
    gates $name -1 $gate
}
strips MB2 ib_buf rail $vdd_y
gates MB2 -1 en_hv
foreach name {MAQA MAQB} {
    strips $name gate ceiling 0
    gates $name -1 copy
}
foreach name {MB2 MF1} {
    stubs $name
}
widen MB2

# follower: sources down to the gate track and up to the well tap, drains to VSS on Metal4
gates MF1 -1 ea_out
foreach k {0 2 4} {
    set sx [strip MF1 $k]
    vwire metal4 $sx $pmos_y $vss_y
    rect metal3 [expr {$sx - 0.1}] [expr {$pmos_y - 0.36}] [expr {$sx + 0.1}] [expr {$pmos_y + 0.36}]
    stack $sx $pmos_y {via2 via3}
    via via3 $sx $vss_y
}
foreach k {1 3} {
    set sx [strip MF1 $k]
    drop $sx $follower_tap_y gate
    via via2 $sx $pmos_y
}

# NMOS wiring: exits go up to the tracks, sources down to the VSS rail
foreach {name drain gate} {
    MSAA copy isense  MSDA isense isense  MSC sp isense  MSDB isense isense  MSAB copy isense
    MLRA fast ib_lim  MLA lsp ib_lim  MLSA cmp ib_lim  MLD ib_lim ib_lim  MLSB cmp ib_lim
    MLRB fast ib_lim  MRS cz en_hv_b
} {
    strips $name $drain rail $vss_y
    gates $name 1 $gate
}
strips MCL cd ea_out 0
gates MCL 1 cmp
strips MDR fast cmp 0
gates MDR 1 fast
widen MRS

# wells and taps
rect nwell 0.97 [expr {$pmos_y - 3.12}] 6.03 [expr {$follower_tap_y + 0.8}]
tap hvnsd hvnsc 1.6 5.4 $follower_tap_y
hwire metal3 $follower_tap_y 1.6 5.4
rect nwell $well_left [expr {$pmos_y - 2.62}] [expr {$pmos_end + 0.62}] [expr {$vdd_y + 0.8}]
tap hvnsd hvnsc [expr {$well_left + 0.67}] [expr {$pmos_end - 0.05}] $vdd_y
hwire metal3 $vdd_y [expr {$well_left + 0.67}] [expr {$pmos_end - 0.05}] 0.6
tap hvpsd hvpsc 12.5 [expr {$nmos_end + 0.5}] $vss_y

# Passives at the right: RZ as one 8 um rhigh bar, then CC and CE
set bar_x [expr {$nmos_end + 1.0}]
set bar_y 12.85
set head [expr {8 / 2.0 + 0.24}]
box 0 0 0 0
magic::gencell sg13g2::rhigh RZ w 0.5 l 8 bar 0 guard 0 m 1 nx 1
centre RZ $bar_x $bar_y
foreach side {1 -1} {
    set hy [expr {$bar_y + $side * $head}]
    rect metal2 [expr {$bar_x - 0.18}] [expr {$hy - 0.25}] [expr {$bar_x + 0.18}] [expr {$hy + 0.25}]
}
drop $bar_x [expr {$bar_y + $head}] cmp
drop $bar_x [expr {$bar_y - $head}] cz

# capacitors: top plates reach their tracks through TopMetal1, bottom plates the VSS rail
proc capacitor {name side x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set half [expr {$side / 2.0 + 0.6}]
    centre $name [expr {$x + $half}] [expr {$y + $half}]
}
proc square {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
proc landing {x y} {
    square {metal3 metal4} $x $y
    stack $x $y {via3 via4}
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
proc ground {x plate_y} {
    rect metal5 [expr {$x - 0.5}] [expr {$::vss_y - 0.4}] [expr {$x + 0.5}] [expr {$plate_y + 0.5}]
    square metal4 $x $::vss_y
    stack $x $::vss_y {via3 via4}
}

set cc_land [expr {$bar_x + 1.6}]
set cc_x [expr {$cc_land + 1.0}]
capacitor CC 30 $cc_x 1.6
set cz_y [dict get $track_y cz]
rect metal6 [expr {$cc_land - 0.7}] [expr {$cz_y - 1.0}] [expr {$cc_x + 3.0}] [expr {$cz_y + 1.0}]
landing $cc_land $cz_y
land cz $cc_land
ground [expr {$cc_x + 10.0}] 1.6

set ce_x [expr {$cc_x + 32.5}]
capacitor CE 8.2 $ce_x 1.6
set ce_land [expr {$ce_x + 2.0}]
rect metal6 [expr {$ce_land - 1.0}] 10.0 [expr {$ce_land + 1.2}] [expr {[dict get $track_y ea_out] + 0.7}]
landing $ce_land [dict get $track_y ea_out]
land ea_out $ce_land
ground [expr {$ce_x + 4.7}] 1.6
set cell_end [expr {$ce_x + 10.0}]

# VSS rail on Metal3 from the follower's drains to CE
hwire metal3 $vss_y 1.2 $cell_end 0.6

# tracks
dict for {net xs} $track_x {
    set xs [lsort -real $xs]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$x2 - $x1 < 1.0} {
        set x1 [expr {$x1 - 0.5}]
        set x2 [expr {$x2 + 0.5}]
    }
    hwire metal2 [dict get $track_y $net] $x1 $x2
}

foreach {type x y} $cuts {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# THKOX drawn cell by cell leaves gaps between neighbouring devices, so the transistors are
# flattened into the top cell. Resistors and capacitors stay cells, because the step that adds
# nSD and EXTBlock to rhigh finds the bars by their cell names.
foreach name [array names device] {
    flatten -doinplace -nolabels $name
}

# ports, in the symbol's order
proc track_pin {net} {
    set xs [lsort -real [dict get $::track_x $net]]
    pin $net metal2 [lindex $xs 0] [dict get $::track_y $net]
}
pin VDD metal3 [expr {$well_left + 1.0}] $vdd_y
pin VSS metal3 1.5 $vss_y
foreach net {ea_out ib_buf ib_lim isense en_hv en_hv_b gate} {
    track_pin $net
}

select top cell
file mkdir build/layout
gds write build/layout/legwake_buffer.gds
quit -noprompt
