#!/usr/bin/env tclsh
# Writes benches/stress.sp from the leaf-cell netlists and the top level.

set root [file dirname [file dirname [file normalize [info script]]]]

# bench nets of the top-level ports, as in "x1 vdd 0 vddl vref en vout vout pg legwake"
set bench_nets {VDD vdd VSS 0 VDDL vddl VREF vref EN en VOUT vout SENSE vout PG pg}

proc read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# leaf cells: ports, MOS devices and the kit's resistors and capacitors
set cells {}
set devices {}
foreach path [lsort [glob [file join $root build xschem *.spice]]] {
    set cell {}
    foreach line [read_lines $path] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell [lrange $words 2 end]
            dict set devices $cell {}
        } elseif {$cell eq "" || ![string match x* $first]} {
            continue
        } elseif {[regexp {^sg13_hv_([np])mos$} [lindex $words 5] -> type]} {
            set length ""
            foreach word [lrange $words 6 end] {
                regexp {^l=(.*)$} $word -> length
            }
            dict lappend devices $cell \
                [list [lindex $words 0] {d g s b} [lrange $words 1 4] ${type}mos "l=$length"]
        } elseif {[lindex $words 4] in {rhigh rppd}} {
            dict lappend devices $cell \
                [list [lindex $words 0] {p m b} [lrange $words 1 3] [lindex $words 4] ""]
        } elseif {[lindex $words 3] eq "cap_cmim"} {
            dict lappend devices $cell \
                [list [lindex $words 0] {p m} [lrange $words 1 2] cmim ""]
        }
    }
}

# Nets that join only resistors, such as the middle of a chain, are merged away when a drawn
# cell's extraction merges the chain, so the stress of a chain is taken between its ends.
set chain_nets {}
dict for {cell list} $devices {
    set counts {}
    set resistor_only {}
    foreach device $list {
        lassign $device name pins nets type
        foreach net $nets {
            dict incr counts $net
            if {$type in {rhigh rppd}} {
                dict incr resistor_only $net
            }
        }
    }
    set ports [dict get $cells $cell]
    dict for {net count} $resistor_only {
        if {$count == [dict get $counts $net] && $net ni $ports} {
            lappend chain_nets $cell/$net
        }
    }
}

# top level: ports and cell instances
set top_ports {}
set instances {}
foreach line [read_lines [file join $root top legwake.spice]] {
    set words [regexp -inline -all {\S+} $line]
    if {[llength $words] == 0} continue
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [lindex $words 1] eq "legwake"} {
        set top_ports [lrange $words 2 end]
    } elseif {[string match x* $first] && [dict exists $cells [lindex $words end]]} {
        lappend instances [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]
    }
}

# net of a cell pin as the bench sees it: 0, a bench net or a path below x1
proc bench_net {instance nets cell net} {
    global cells top_ports bench_nets
    set position [lsearch -exact [dict get $cells $cell] $net]
    if {$position < 0} {
        return [string tolower "x1.$instance.$net"]
    }
    set top_net [lindex $nets $position]
    if {[lsearch -exact $top_ports $top_net] >= 0} {
        return [dict get $bench_nets $top_net]
    }
    return [string tolower "x1.$top_net"]
}

# ngspice's control language has no two-argument max
proc larger {target other} {
    return "let $target = $target + ($other - $target)*($other gt $target)"
}

proc difference {a b} {
    if {$b eq "0"} {return "abs(v($a))"}
    if {$a eq "0"} {return "abs(v($b))"}
    return "abs(v($a) - v($b))"
}

# per-device measures: every pair of terminals, and for MOS devices the three of the datasheet
set saved {}
set body {}
set count 0
foreach {instance nets cell} $instances {
    foreach device [dict get $devices $cell] {
        lassign $device name pins cell_nets type size
        set terminals {}
        foreach pin $pins net $cell_nets {
            if {"$cell/$net" in $chain_nets} {
                continue
            }
            set net [bench_net $instance $nets $cell $net]
            dict set terminals $pin $net
            if {$net ne "0" && [lsearch -exact $saved $net] < 0} {
                lappend saved $net
            }
        }
        set prefix [string tolower "${instance}_$name"]
        lappend body "" "* [string tolower $instance.$name] $type $size"
        if {$type in {nmos pmos}} {
            foreach {kind a b} {vgs g s vgd g d vds d s} {
                lappend body "let stress = [difference [dict get $terminals $a] [dict get $terminals $b]]"
                lappend body "meas tran ${prefix}_${kind}_v max stress"
                lappend body [larger stress_${kind}_max_v ${prefix}_${kind}_v]
            }
        }
        set pairs {}
        set seen {}
        foreach a [dict keys $terminals] {
            foreach b [dict keys $terminals] {
                set key [lsort [list [dict get $terminals $a] [dict get $terminals $b]]]
                if {[lindex $key 0] ne [lindex $key 1] && $key ni $seen} {
                    lappend seen $key
                    lappend pairs [difference {*}$key]
                }
            }
        }
        if {[llength $pairs] > 0} {
            lappend body "let stress = [lindex $pairs 0]"
            foreach pair [lrange $pairs 1 end] {
                lappend body "let pair = $pair" [larger stress pair]
            }
            lappend body "meas tran ${prefix}_any_v max stress"
            lappend body [larger stress_any_max_v ${prefix}_any_v]
        }
        incr count
    }
}

set save_line "save"
foreach net $saved {
    append save_line " v($net)"
}

set deck [list \
    "Legwake device voltage stress at 3.6 V, generated by benches/stress_gen.tcl from the cell netlists" \
    "" \
    ".include \$ROOT/top/legwake.spice" \
    "" \
    ".param esr=0.05" \
    "" \
    "* supplies: VDD at the top of its range at every corner" \
    "vdd vdd 0 pwl(0 0 20u 3.6)" \
    "vlog vddl 0 pwl(0 0 20u {vlogic})" \
    "vref vref_src 0 1.2" \
    "rref vref_src vref 1k" \
    "cvrefpad vref 0 1p" \
    "" \
    "* EN driver at the VDDL level: enable at 50 us, shutdown at 400 us" \
    "ven_cmd en_cmd 0 pwl(0 0 50u 0 50.001u 1 400u 1 400.001u 0)" \
    "ben en_drv 0 v=v(vddl)*v(en_cmd)" \
    "rdrv en_drv en 100" \
    "cenpad en 0 1p" \
    "" \
    "* SENSE tied to VOUT at the capacitor" \
    "x1 vdd 0 vddl vref en vout vout pg legwake" \
    "cout vout cesr 1u" \
    "resr cesr 0 {esr}" \
    "cpg pg 0 1p" \
    "" \
    "* 1 mA resistive load throughout, 19 mA more from 250 us to 350 us" \
    "rload vout 0 1.2k" \
    "vset set 0 pwl(0 0 250u 0 251u 19m 350u 19m 351u 0)" \
    "bload vout 0 i=v(set)*min(1, max(v(vout), 0)/0.5)" \
    "" \
    ".control" \
    "set num_threads=1" \
    $save_line \
    "tran 0.1u 500u 0 0.3u" \
    "" \
    "* largest |Vgs|, |Vgd| and |Vds| of each MOS device, and the largest voltage between any two" \
    "* terminals of each of the $count devices" \
    "let stress_vgs_max_v = 0" \
    "let stress_vgd_max_v = 0" \
    "let stress_vds_max_v = 0" \
    "let stress_any_max_v = 0"]
set deck [concat $deck $body [list \
    "" \
    "* largest of each kind" \
    "echo \"stress_vgs_max_v = \$&stress_vgs_max_v\"" \
    "echo \"stress_vgd_max_v = \$&stress_vgd_max_v\"" \
    "echo \"stress_vds_max_v = \$&stress_vds_max_v\"" \
    "echo \"stress_any_max_v = \$&stress_any_max_v\"" \
    "meas tran supply_max_v max v(vdd)" \
    "let over = (stress_any_max_v - supply_max_v)*1e3" \
    "echo \"stress_over_vdd_mv = \$&over\"" \
    ".endc" \
    ".end"]]

set handle [open [file join $root benches stress.sp] w]
puts $handle [join $deck \n]
close $handle
puts "benches/stress.sp: $count devices"
