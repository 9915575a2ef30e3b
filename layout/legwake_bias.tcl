# Legwake bias and current-limit reference, drawn from the kit's device generators (um)

source [file join [file dirname [info script]] .. scripts paint.tcl]

# Cuts are painted after every wire, because a wire painted over a cut replaces it. Each cut
# gets 0.3 um squares of both metals; a lone stack gets 0.4 um squares for the minimum area.
set cuts {}
proc via {cut x y {size 0.3}} {
    lappend ::cuts $cut $x $y $size
}

proc stack {x y cuts {size 0.3}} {
    foreach cut $cuts {
        via $cut $x $y $size
    }
}

proc paint_cuts {} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach {cut x y size} $::cuts {
        set half [expr {$size / 2.0}]
        foreach metal [dict get $metals $cut] {
            rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    foreach {cut x y size} $::cuts {
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# Transistors are placed by the lower-left corner of their diffusion. pad is the side of the
# gate contact (top or bottom). The generators put the diffusion 0.18 um (0.37 um under a bottom
# contact) above an NMOS cell's edge and 0.62 um inside a PMOS cell's n-well.
proc transistor {name type x y w l pad args} {
    set top [expr {$pad eq "top"}]
    set options [list w $w l $l nf 1 guard 0 m 1 viagate 0 topc $top botc [expr {!$top}] {*}$args]
    if {$type eq "nmos"} {
        place $name sg13_hv_nmos $x [expr {$y - ($top ? 0.18 : 0.37)}] {*}$options
    } else {
        place $name sg13_hv_pmos [expr {$x - 0.62}] [expr {$y - 0.62}] {*}$options
    }
    set ::device($name) [list $x $y $w $l $pad]
}

# strip centres, gate centre and the middle of the gate contact
proc strip {name side} {
    lassign $::device($name) x y w l
    return [expr {$side eq "left" ? $x + 0.15 : $x + $l + 0.53}]
}

proc gate_x {name} {
    lassign $::device($name) x y w l
    return [expr {$x + ($l + 0.68) / 2.0}]
}

proc pad_y {name} {
    lassign $::device($name) x y w l pad
    return [expr {$pad eq "top" ? $y + $w + 0.22 : $y - 0.22}]
}

proc middle {name} {
    lassign $::device($name) x y w
    return [expr {$y + $w / 2.0}]
}

# a strip taken on metal2 to a metal3 track
proc to_track {name side track} {
    set x [strip $name $side]
    vwire metal2 $x [middle $name] $track 0.2
    via via2 $x $track
}

# a source strip taken on metal1 to a tap bar
proc to_tap {name side edge} {
    vwire metal1 [strip $name $side] [middle $name] $edge
}

# a gate contact taken through via1 and metal2 to a metal3 track
proc gate_to_track {name track} {
    set x [gate_x $name]
    set y [pad_y $name]
    via via1 $x $y
    vwire metal2 $x $y $track 0.2
    via via2 $x $track
}

# A dummy is tied at its gate contact's end: one metal1 plate over the contact and the strip
# ends, down (or up) to the tap bar.
proc tie_dummy {name edge} {
    lassign $::device($name) x y w l pad
    set right [expr {$x + $l + 0.68}]
    if {$pad eq "bottom"} {
        rect metal1 $x $edge $right [expr {$y + 0.5}]
    } else {
        rect metal1 $x [expr {$y + $w - 0.5}] $right $edge
    }
}

# Tap bar: 0.3 um of metal1 on 0.4 um of diffusion, contacts 0.46 um clear of the ends. The
# diffusion is wider than the metal because a lone bar's thick-oxide region must be 0.86 um
# wide (TGO.f), and Magic grows it by 0.27 um on each side.
proc tap_bar {diffusion contact x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $diffusion $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
        rect $contact [expr {$x1 + 0.46}] [expr {$y1 + 0.07}] [expr {$x2 - 0.46}] [expr {$y2 - 0.07}]
    } else {
        rect $diffusion [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
        rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.46}] [expr {$x2 - 0.07}] [expr {$y2 - 0.46}]
    }
}

proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

load legwake_bias
snap internal

# Rows from the bottom: resistors, NMOS in a substrate frame, PMOS and MPS in one n-well.
# Metal3 runs across, metal2 and metal4 run up and down.
set nrow 6.0
set prow 21.5
set vss_bottom 4.85
set vss_top 15.85
set vdd_top 25.15

# metal3 tracks over the NMOS rows
set degen_y 7.0
set vref_y 7.0
set buf_y 7.7
set rlim_y 7.7
set start_y 9.1
set enb_y 9.8
set nbias_y 10.5
set pbias_y 11.2
set lp_y 11.2
set lt_y 11.9
set ld_y 12.6
set lo_y 13.3

# metal3 tracks above the n-well
set en_top 26.2
set pbias_top 26.9
set ld_top 26.9
set nbias_top 27.6
set lo_top 27.6
set ea_top 28.3
set lp_top 28.3
set pg_top 29.0
set lim_top 29.0

# Resistors: straight rppd bars, laid along x. RL1 and RL2 are joined at the left end; R1 lies
# under the core. Contacts sit 0.15 um inside each bar's end.
set bar {w 0.5 bar 0 guard 0 m 1 nx 1 vias 0}
foreach {name length x y} {RL2 202 3.5 0.55 RL1 202 2.5 1.95 R1 60 18.89 3.35} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name l $length {*}$bar
    select cell $name
    rotate 90
    move to [um $x] [um $y]
    select clear
    set ends($name) [list [expr {$x + 0.15}] [expr {$x + $length + 0.71}] [expr {$y + 0.25}]]
}
lassign $ends(RL1) rl1_left rl1_right rl1_y
lassign $ends(RL2) rl2_left rl2_right rl2_y
lassign $ends(R1) r1_left r1_right r1_y

# rmid, RL2 to ground, R1 to ground
vwire metal1 $rl1_left $rl2_y $rl1_y
hwire metal1 $rl2_y $rl1_left $rl2_left
vwire metal1 $rl2_right $rl2_y $vss_bottom
vwire metal1 $r1_right $r1_y $vss_bottom

# substrate frame of the NMOS rows
set left 1.0
set right 206.9
tap_bar hvpsd hvpsc $left [expr {$vss_bottom - 0.15}] $right [expr {$vss_bottom + 0.15}]
tap_bar hvpsd hvpsc $left [expr {$vss_top - 0.15}] $right [expr {$vss_top + 0.15}]
tap_bar hvpsd hvpsc $left [expr {$vss_bottom - 0.15}] [expr {$left + 0.3}] [expr {$vss_top + 0.15}]
tap_bar hvpsd hvpsc [expr {$right - 0.3}] [expr {$vss_bottom - 0.15}] $right [expr {$vss_top + 0.15}]

# Start-up NMOS: MNEN, MNK, MNSD, MNS
transistor MNEN nmos 4.5 $nrow 0.5 0.6 top viasrc 0
transistor MNK nmos 6.7 $nrow 2 1 top
transistor MNSD nmos 8.9 $nrow 0.5 0.6 top viasrc 0
transistor MNS nmos 11.1 $nrow 1 1 top
foreach name {MNEN MNK MNSD} {
    to_tap $name right $vss_bottom
}
to_track MNEN left $nbias_y
gate_to_track MNEN $enb_y
via via3 [gate_x MNEN] $enb_y 0.4
to_track MNK left $start_y
gate_to_track MNK $nbias_y
to_track MNSD left $start_y
gate_to_track MNSD $enb_y
via via3 [gate_x MNSD] $enb_y 0.4
to_track MNS left $pbias_y
to_track MNS right $nbias_y
gate_to_track MNS $start_y

# Core NMOS: MN1 in the middle of the four MN2 fingers, MNBUF beside them, dummies between
set core {DC1 MN2A MN2B MN1 MN2C MN2D DC2 MNBUF DC3}
set x 14.0
foreach name $core {
    if {[string match DC* $name]} {
        transistor $name nmos $x $nrow 8 4 bottom
        tie_dummy $name $vss_bottom
    } else {
        transistor $name nmos $x $nrow 8 4 top
    }
    set x [expr {$x + 5.4}]
}
foreach name {MN2A MN2B MN2C MN2D} {
    via via2 [strip $name left] $pbias_y
    via via2 [strip $name right] $degen_y
}
via via2 [strip MN1 left] $nbias_y
via via2 [strip MNBUF left] $buf_y
to_tap MN1 right $vss_bottom
to_tap MNBUF right $vss_bottom

# core gate line, taken to nbias between MN2B and MN1
set gate_y [pad_y MN2A]
hwire metal1 $gate_y [gate_x MN2A] [gate_x MNBUF] 0.16
set x [expr {([strip MN2B right] + [strip MN1 left]) / 2.0}]
via via1 $x $gate_y
vwire metal2 $x $gate_y $nbias_y 0.2
via via2 $x $nbias_y

# degen: MN2 sources to R1, through the gap beside DC1
set x [expr {([strip DC1 right] + [strip MN2A left]) / 2.0}]
if {abs($x - $r1_left) > 0.001} {
    error "R1's contact at $r1_left is not under the gap at $x"
}
via via1 $x $r1_y
vwire metal2 $x $r1_y $degen_y 0.2
via via2 $x $degen_y

# ib_lim NMOS: tail, pair between dummies, shutdown clamp, follower
transistor MLT nmos 65.0 $nrow 4 4 top
transistor DL1 nmos 70.6 $nrow 2 1 bottom
transistor MLA nmos 73.2 $nrow 2 1 top
transistor MLB nmos 75.8 $nrow 2 1 top
transistor DL2 nmos 78.4 $nrow 2 1 bottom
transistor MLS nmos 81.2 $nrow 0.5 1 top viasrc 0
transistor MLF nmos 84.0 $nrow 4 1 top
tie_dummy DL1 $vss_bottom
tie_dummy DL2 $vss_bottom
to_tap MLT right $vss_bottom
to_tap MLS right $vss_bottom
to_track MLT left $lt_y
gate_to_track MLT $nbias_y
to_track MLA left $ld_y
to_track MLA right $lt_y
gate_to_track MLA $vref_y
to_track MLB left $lt_y
to_track MLB right $lo_y
gate_to_track MLB $rlim_y
to_track MLS left $lo_y
gate_to_track MLS $enb_y
via via3 [gate_x MLS] $enb_y 0.4
to_track MLF left $lp_y
via via2 [strip MLF right] $rlim_y
gate_to_track MLF $lo_y

# rlim from the follower to RL1's free end
via via1 $rl1_right $rl1_y
vwire metal2 $rl1_right $rl1_y $rlim_y 0.2
via via2 $rl1_right $rlim_y

# NMOS tracks
hwire metal3 $start_y 1.4 [gate_x MNS]
# en_hv_b and en_hv run on metal4, clear of the bias tracks: on metal3 beside nbias and pbias
# their edges pushed those nodes 0.1 V past the rails at enable. en_hv drops to metal3 where
# the bias verticals cross.
hwire metal4 $enb_y 2.0 [gate_x MLS]
hwire metal3 $nbias_y [strip MNEN left] [gate_x MLT]
hwire metal3 $pbias_y [strip MNS left] [strip MN2D left]
hwire metal3 $degen_y $r1_left [strip MN2D right]
hwire metal3 $buf_y [strip MNBUF left] 54.0
hwire metal3 $vref_y 70.8 [gate_x MLA]
hwire metal3 $rlim_y [gate_x MLB] $rl1_right
hwire metal3 $lt_y [strip MLT left] [strip MLB left]
hwire metal3 $ld_y 62.5 [strip MLA left]
hwire metal3 $lo_y 63.2 101.9
hwire metal3 $lp_y 63.9 [strip MLF left]

# n-well of the PMOS rows and of MPS, tied by taps along the top and at both ends
rect nwell 0.53 17.38 207.17 [expr {$vdd_top + 0.82}]
tap_bar hvnsd hvnsc 1.2 [expr {$vdd_top - 0.15}] 206.5 [expr {$vdd_top + 0.15}]
tap_bar hvnsd hvnsc 1.2 18.0 1.5 [expr {$vdd_top + 0.15}]
tap_bar hvnsd hvnsc 206.2 18.0 206.5 [expr {$vdd_top + 0.15}]

# MPS, 200 um long under the PMOS rows. Its gate contact runs along its bottom and is strapped
# down to the substrate frame.
transistor MPS pmos 3.0 19.0 0.5 200 bottom viasrc 0
foreach x {20.0 100.0 190.0} {
    vwire metal1 $x [pad_y MPS] $vss_top
}
hwire metal1 [middle MPS] [strip MPS right] 206.35

# MPS's drain down to the start track, and MPEN
transistor MPEN pmos 6.0 $prow 0.5 1 bottom viasrc 0
vwire metal2 [strip MPS left] [middle MPS] $start_y 0.2
via via2 [strip MPS left] $start_y

to_tap MPEN right $vdd_top
to_track MPEN left $pbias_top
gate_to_track MPEN $en_top
via via3 [gate_x MPEN] $en_top 0.4

# Core PMOS: MP1, MP2, MPEA and MPPG fingers interleaved for a common centroid, dummies at the
# ends. Every left strip is a drain, every right strip a source.
set fingers {DP1 MP1A MPEAA MP2A MPEAB MPPG MP2B MP1B MP2C MP1C MPEAC DP2}
set x 15.0
foreach name $fingers {
    if {[string match DP* $name]} {
        transistor $name pmos $x $prow 2 2 top
        tie_dummy $name $vdd_top
    } else {
        transistor $name pmos $x $prow 2 2 bottom
        to_tap $name right $vdd_top
    }
    set x [expr {$x + 3.6}]
}
foreach {pattern track} [list MP1* $nbias_top MP2* $pbias_top MPEA* $ea_top MPPG $pg_top] {
    foreach name [lsearch -all -inline $fingers $pattern] {
        to_track $name left $track
    }
}
set gate_y [pad_y MP1A]
hwire metal1 $gate_y [gate_x MP1A] [gate_x MPEAC] 0.16
set x [expr {([strip MPEAA right] + [strip MP2A left]) / 2.0}]
via via1 $x $gate_y
vwire metal2 $x $gate_y $pbias_top 0.2
via via2 $x $pbias_top

# ib_lim PMOS: the amplifier's load and the output mirror, each between dummies
set x 65.0
foreach {name w} {DLP1 1 MLC 1 MLD 1 DLP2 1 DLP3 2 MLPA 2 MLO 2 MLPB 2 DLP4 2} {
    if {[string match DLP* $name]} {
        transistor $name pmos $x $prow $w 2 top
        tie_dummy $name $vdd_top
    } else {
        transistor $name pmos $x $prow $w 2 bottom
        to_tap $name right $vdd_top
    }
    set x [expr {$x + 3.6}]
}
transistor MLE pmos 97.4 $prow 0.5 0.5 bottom viasrc 0
to_tap MLE right $vdd_top
to_track MLC left $ld_top
to_track MLD left $lo_top
to_track MLPA left $lp_top
to_track MLPB left $lp_top
to_track MLO left $lim_top
to_track MLE left $lp_top

foreach {first last before after track} {MLC MLD MLC MLD ld_top MLPA MLPB MLPA MLO lp_top} {
    set gate_y [pad_y $first]
    hwire metal1 $gate_y [gate_x $first] [gate_x $last] 0.16
    set x [expr {([strip $before right] + [strip $after left]) / 2.0}]
    via via1 $x $gate_y
    vwire metal2 $x $gate_y [set $track] 0.2
    via via2 $x [set $track]
}

# MLE's gate contact is carried out to the right
set y [pad_y MLE]
hwire metal1 $y [gate_x MLE] 99.5 0.16
via via1 99.5 $y
vwire metal2 99.5 $y $en_top 0.2
via via2 99.5 $en_top

# tracks above the n-well
hwire metal4 $en_top [gate_x MPEN] 12.4
via via3 12.4 $en_top 0.4
hwire metal3 $en_top 12.4 14.3
via via3 14.3 $en_top 0.4
hwire metal4 $en_top 14.3 61.8
via via3 61.8 $en_top 0.4
hwire metal3 $en_top 61.8 64.6
via via3 64.6 $en_top 0.4
hwire metal4 $en_top 64.6 99.5
via via3 99.5 $en_top 0.4
hwire metal3 $pbias_top [strip MPEN left] [strip MP2C left]
hwire metal3 $nbias_top 13.7 [strip MP1C left]
hwire metal3 $ea_top [strip MPEAA left] [strip MPEAC left]
hwire metal3 $pg_top [strip MPPG left] 31.0
hwire metal3 $ld_top 62.5 [expr {([strip MLC right] + [strip MLD left]) / 2.0}]
hwire metal3 $lo_top 63.2 [strip MLD left]
hwire metal3 $lp_top 63.9 [strip MLE left]
hwire metal3 $lim_top [strip MLO left] 88.5

# metal4 between the NMOS tracks and the tracks above the n-well
foreach {x low high} [list 13.0 $pbias_y $pbias_top 13.7 $nbias_y $nbias_top \
        62.5 $ld_y $ld_top 63.2 $lo_y $lo_top 63.9 $lp_y $lp_top] {
    vwire metal4 $x $low $high
    via via3 $x $low
    via via3 $x $high
}

# CL: 10 um square cmim over the empty right part, bottom plate to ground, top plate through
# a TopMetal1 tab and a metal5 island down to lo
set cap_x 104.4
set cap_y 3.0
place CL cap_cmim $cap_x $cap_y w 10 l 10 m 1
set centre_y [expr {$cap_y + 5.6}]
stack 110.0 $vss_bottom {via1 via2 via3 via4} 0.4
rect metal6 101.2 [expr {$centre_y - 0.82}] [expr {$cap_x + 1.0}] [expr {$centre_y + 0.82}]
rect metal5 101.4 [expr {$centre_y - 0.5}] 103.8 [expr {$lo_y + 0.2}]
rect via5 102.7 [expr {$centre_y - 0.31}] 103.32 [expr {$centre_y + 0.31}]
stack 101.9 $lo_y {via3 via4} 0.4

# CS: 8.2 um square cmim over the left end of the PMOS rows, bottom plate to the VDD tap bar, top
# plate through a TopMetal1 tab and a metal5 island to a metal4 drop onto the start track
set cs_x 3.5
set cs_y 19.6
place CS cap_cmim $cs_x $cs_y w 8.2 l 8.2 m 1
set cs_centre [expr {$cs_y + 4.7}]
stack 4.5 $vdd_top {via1 via2 via3 via4} 0.4
rect metal6 0.6 [expr {$cs_centre - 0.82}] [expr {$cs_x + 1.0}] [expr {$cs_centre + 0.82}]
rect metal5 0.9 [expr {$cs_centre - 0.6}] 1.9 [expr {$cs_centre + 0.6}]
rect via5 1.1 [expr {$cs_centre - 0.31}] 1.72 [expr {$cs_centre + 0.31}]
via via4 1.4 $cs_centre 0.4
vwire metal4 1.4 $start_y $cs_centre
via via3 1.4 $start_y 0.4

paint_cuts

# The transistors are flattened so that Magic draws one thick-oxide region over each row and
# its frame. Resistors and the capacitor stay cells, which scripts/resistor_layers.py finds by
# name.
foreach name [array names device] {
    flatten -doinplace -nolabels $name
}

# ports
port_label VDD metal1 1.35 24.0
port_label VSS metal1 1.15 10.0
port_label VREF metal3 71.0 $vref_y
port_label en_hv metal4 [gate_x MPEN] $en_top
port_label en_hv_b metal4 2.0 $enb_y
port_label ib_ea metal3 [strip MPEAA left] $ea_top
port_label ib_pg metal3 30.8 $pg_top
port_label ib_buf metal3 53.8 $buf_y
port_label ib_lim metal3 88.3 $lim_top

select top cell
file mkdir build/layout
gds write build/layout/legwake_bias.gds
quit -noprompt
