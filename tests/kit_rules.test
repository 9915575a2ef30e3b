# Tests of scripts/kit_rules.tcl on the layouts of tests/cases/kit_rules_layouts.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts kit_rules.tcl]
set layouts [file join $root build kit_rules]

# Scratch folder outside the repository
set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary legwake_kit_rules_[pid]]
file delete -force $scratch
file mkdir $scratch

# Test layouts, written afresh so that no stale GDS is read
file delete -force $layouts
set written [catch {
    exec [info nameofexecutable] [file join $root tests cases kit_rules_layouts.tcl] $layouts 2>@1
} message]

# Helpers

proc gds {name} {
    file join $::layouts $name.gds
}

# Run the command, returning exit status, stdout and stderr
proc cli {args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach path [list $out $err] {
        set channel [open $path r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

# Figures and listed violations of a successful run
proc run {args} {
    lassign [cli {*}$args] status out err
    if {$status != 0} {
        error "exit $status: $err"
    }
    set figures {}
    set places {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^kit_rules: \S+ from \S+ in [0-9.]+ s$} $line]} {
            continue
        } elseif {[regexp {^kit_rules: (\S+) (\S+) on (.*)$} $line -> cell rule place]} {
            lappend places [list $cell $rule $place]
        } else {
            error "unexpected line: \"$line\""
        }
    }
    if {[llength [dict keys $figures]] != 6} {
        error "six figures expected, got \"$figures\""
    }
    list $figures $places
}

# Non-zero figures of one test layout
proc counts {name} {
    lassign [run [gds $name]] figures
    dict filter $figures value {[1-9]*}
}

# Rule and place of each violation of one test layout
proc places {name} {
    lassign [run [gds $name]] figures places
    lmap entry $places {lrange $entry 1 2}
}

# A failing run must exit non-zero, print no figure and explain itself on stderr
proc refused {args} {
    lassign [cli {*}$args] status out err
    if {$status == 0 || [regexp -line {^\w+ = } $out] || $err eq ""} {
        return "status $status, stdout \"$out\", stderr \"$err\""
    }
    return refused
}

# A stand-in for Python that prints the given lines and exits with the given status
proc stand_in {name status lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    foreach line $lines {
        puts $channel "echo '$line'"
    }
    puts $channel "exit $status"
    close $channel
    file attributes $path -permissions 0755
    return $path
}

test layouts-1 {test layouts are written} -body {
    list $written $message
} -result {0 {}}

# LU.b

test lub-1 {far end of an N+ strip 19.5 um from the tie} -body {
    counts lub_near
} -result {}

test lub-2 {far end 20.5 um from the tie, near end 10 um} -body {
    places lub_far
} -result {{LU.b {Activ from (22.000, 0.500) to (22.500, 1.500) um, N+ beyond 20 um of a substrate tie}}}

test lub-3 {thick-oxide N+ is held to the same distance} -body {
    counts lub_thick_far
} -result {lub_violations 1}

test lub-4 {19.5 um at 30 degrees} -body {
    counts lub_angle_near
} -result {}

test lub-5 {20.5 um at 30 degrees} -body {
    counts lub_angle_far
} -result {lub_violations 1}

test lub-6 {20.5 um on the left, 19.5 um on the right} -body {
    places lub_left_far
} -result {{LU.b {Activ from (-21.500, 0.500) to (-21.000, 1.500) um, N+ beyond 20 um of a substrate tie}}}

test lub-7 {19.5 um on the left, 20.5 um on the right} -body {
    places lub_right_far
} -result {{LU.b {Activ from (21.000, 0.500) to (21.500, 1.500) um, N+ beyond 20 um of a substrate tie}}}

test lub-8 {middle of a guard ring 19.5 um from its inner edge} -body {
    counts lub_ring_near
} -result {}

test lub-9 {middle of a guard ring 20.5 um from its inner edge} -body {
    counts lub_ring_far
} -result {lub_violations 1}

test lub-10 {N+ in NWell is no substrate N+} -body {
    counts lub_ntap
} -result {}

test lub-11 {P+ in NWell is no tie} -body {
    counts lub_pmos_only
} -result {lub_violations 1}

test lub-12 {P+ far from the tie is a tie itself} -body {
    counts lub_pplus
} -result {}

test lub-13 {N+ with no tie in the cell} -body {
    counts lub_no_tie
} -result {lub_violations 1}

# Metal1

test metal1-1 {0.35 um line, 0.22 um space over 1.2 um} -body {
    counts m1_space_22
} -result {}

test metal1-2 {0.35 um line, 0.21 um space over 1.2 um} -body {
    places m1_space_21
} -result {{M1.e {Metal1 from (0.350, 1.000) to (0.560, 2.200) um, space 0.210 um over a 1.200 um run}}}

test metal1-3 {0.30 um line is not wide} -body {
    counts m1_width_30
} -result {}

test metal1-4 {run of exactly 1 um} -body {
    counts m1_run_10
} -result {}

test metal1-5 {0.21 um on the left, 0.22 um on the right} -body {
    places m1_left_21
} -result {{M1.e {Metal1 from (-0.210, 1.000) to (0.000, 2.200) um, space 0.210 um over a 1.200 um run}}}

test metal1-6 {0.22 um on the left, 0.21 um on the right} -body {
    places m1_right_21
} -result {{M1.e {Metal1 from (0.350, 1.000) to (0.560, 2.200) um, space 0.210 um over a 1.200 um run}}}

test metal1-7 {0.21 um on both sides} -body {
    counts m1_both_21
} -result {metal1_wide_space_violations 2}

test metal1-8 {two wide lines 0.21 um apart make one gap} -body {
    counts m1_wide_pair
} -result {metal1_wide_space_violations 1}

test metal1-9 {the Metal1 pair drawn on Metal2} -body {
    counts m1_on_metal2
} -result {}

test metal1-10 {10.5 um line, 0.6 um space over 12 um} -body {
    counts m1_wide10_60
} -result {}

test metal1-11 {10.5 um line, 0.59 um space over 12 um} -body {
    counts m1_wide10_59
} -result {metal1_wide10_space_violations 1}

# Metal2 to Metal5

test metaln-1 {0.40 um lines, 0.24 um space over 1.2 um} -body {
    counts mn_space_24
} -result {}

test metaln-2 {0.40 um lines, 0.23 um space over 1.2 um, on each layer} -body {
    lmap entry [places mn_space_23] {list [lindex $entry 0] [lindex $entry 1 0]}
} -result {{M2.e Metal2} {M3.e Metal3} {M4.e Metal4} {M5.e Metal5}}

test metaln-3 {0.39 um lines are not wide} -body {
    counts mn_width_39
} -result {}

test metaln-4 {run of exactly 1 um} -body {
    counts mn_run_10
} -result {}

test metaln-5 {0.23 um on the left, 0.24 um on the right} -body {
    places mn_left_23
} -result {{M3.e {Metal3 from (-0.230, 1.000) to (0.000, 2.200) um, space 0.230 um over a 1.200 um run}}}

test metaln-6 {0.24 um on the left, 0.23 um on the right} -body {
    places mn_right_23
} -result {{M3.e {Metal3 from (0.400, 1.000) to (0.630, 2.200) um, space 0.230 um over a 1.200 um run}}}

test metaln-7 {10.5 um lines, 0.6 um space over 12 um} -body {
    counts mn_wide10_60
} -result {}

test metaln-8 {10.5 um lines, 0.59 um space over 12 um} -body {
    counts mn_wide10_59
} -result {metal2to5_wide10_space_violations 4}

test metaln-9 {10.0 um lines are not wide enough} -body {
    counts mn_wide10_width
} -result {}

test metaln-10 {run of 9.9 um} -body {
    counts mn_wide10_run
} -result {}

# TopMetal2

test topmetal2-1 {5.5 um line, 5.0 um space over 52 um} -body {
    counts tm2_space_50
} -result {}

test topmetal2-2 {5.5 um line, 4.9 um space over 52 um} -body {
    places tm2_space_49
} -result {{TM2.bR {TopMetal2 from (5.500, 1.000) to (10.400, 53.000) um, space 4.900 um over a 52.000 um run}}}

test topmetal2-3 {5.0 um line is not wide} -body {
    counts tm2_width_5
} -result {}

test topmetal2-4 {run of 49.5 um} -body {
    counts tm2_run_49
} -result {}

# Several cells

test cells-1 {figures add up over the cells} -body {
    lindex [run [gds lub_far] [gds mn_space_23] [gds m1_left_21]] 0
} -result {lub_violations 1 metal1_wide_space_violations 1 metal1_wide10_space_violations 0 metal2to5_wide_space_violations 4 metal2to5_wide10_space_violations 0 topmetal2_wide_space_violations 0}

test cells-2 {every GDS under build/layout when none is given} -setup {
    set here [pwd]
    set project [file join $scratch project]
    file mkdir $project/layout $project/build/layout
    close [open $project/layout/lub_far.tcl w]
    file copy [gds lub_far] [gds m1_space_21] $project/build/layout
    cd $project
} -body {
    lindex [run] 0
} -cleanup {
    cd $here
    file delete -force $project
} -result {lub_violations 1 metal1_wide_space_violations 1 metal1_wide10_space_violations 0 metal2to5_wide_space_violations 0 metal2to5_wide10_space_violations 0 topmetal2_wide_space_violations 0}

# Inputs that can't be checked

test bad-1 {no such GDS} -body {
    refused [gds missing]
} -result refused

test bad-2 {garbled GDS} -body {
    refused [gds garbled]
} -result refused

test bad-3 {truncated GDS} -body {
    refused [gds truncated]
} -result refused

test bad-4 {two top cells} -body {
    refused [gds two_tops]
} -result refused

test bad-5 {no shape on a checked layer} -body {
    refused [gds no_checked_layer]
} -result refused

test bad-6 {a bad GDS among good ones} -body {
    refused [gds lub_near] [gds garbled]
} -result refused

test bad-7 {no GDS under build/layout} -setup {
    set here [pwd]
    cd $scratch
} -body {
    refused
} -cleanup {
    cd $here
} -result refused

test bad-8 {a layout script whose GDS is missing} -setup {
    set here [pwd]
    set project [file join $scratch project]
    file mkdir $project/layout $project/build/layout
    close [open $project/layout/lub_far.tcl w]
    close [open $project/layout/lub_near.tcl w]
    file copy [gds lub_far] $project/build/layout
    cd $project
} -body {
    refused
} -cleanup {
    cd $here
    file delete -force $project
} -result refused

# A broken checker

proc with_python {path body} {
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set ::env(PYTHON_EXE) $path
    try {
        uplevel 1 $body
    } finally {
        set ::env(PYTHON_EXE) $saved
    }
}

test checker-1 {no Python} -body {
    with_python [file join $scratch no_python] {refused [gds lub_near]}
} -result refused

test checker-2 {checker stops} -body {
    with_python [stand_in stops 1 {{No module named klayout}}] {refused [gds lub_near]}
} -result refused

test checker-3 {checker prints nothing} -body {
    with_python [stand_in silent 0 {}] {refused [gds lub_near]}
} -result refused

test checker-4 {checker prints garbage} -body {
    with_python [stand_in garbled 0 {{cell x} {count lub one}}] {refused [gds lub_near]}
} -result refused

test checker-5 {count without its violation} -body {
    set lines {{cell x} {count lub 1} {count metal1_wide 0} {count metal1_wide10 0}
        {count metal2to5_wide 0} {count metal2to5_wide10 0} {count topmetal2_wide 0}}
    with_python [stand_in unlisted 0 $lines] {refused [gds lub_near]}
} -result refused

test checker-6 {a count left out} -body {
    set lines {{cell x} {count lub 0} {count metal1_wide 0} {count metal1_wide10 0}
        {count metal2to5_wide 0} {count metal2to5_wide10 0}}
    with_python [stand_in short 0 $lines] {refused [gds lub_near]}
} -result refused

file delete -force $scratch
cleanupTests
