#!/usr/bin/env tclsh
# Own check of LU.b and the wide-metal spacing rules: tclsh scripts/kit_rules.tcl ?FILE.gds ...?

source [file join [file dirname [info script]] require.tcl]
set checker [file join [file dirname [file normalize [info script]]] kit_rules.py]

# Figure and the key that kit_rules.py counts it under
set figures {
    lub_violations lub
    metal1_wide_space_violations metal1_wide
    metal1_wide10_space_violations metal1_wide10
    metal2to5_wide_space_violations metal2to5_wide
    metal2to5_wide10_space_violations metal2to5_wide10
    topmetal2_wide_space_violations topmetal2_wide
}

# Python with the klayout module
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
if {[auto_execok $python] eq ""} {
    fail "$python is not found, set PYTHON_EXE to a Python that has the klayout module"
}

# GDS files
set files $argv
if {[llength $files] == 0} {
    set files [lsort [glob -nocomplain build/layout/*.gds]]
    if {[llength $files] == 0} {
        fail "no GDS under build/layout, run make layout first"
    }
    foreach script [glob -nocomplain layout/*.tcl] {
        set target build/layout/[file rootname [file tail $script]].gds
        if {$target ni $files} {
            fail "$script has no $target, run make layout first"
        }
    }
}
foreach path $files {
    if {![file isfile $path]} {
        fail "no GDS at $path"
    }
}

set number {-?\d+\.\d+}
set totals {}
foreach {figure key} $figures {
    dict set totals $key 0
}

foreach path $files {
    set start [clock milliseconds]
    if {[catch {exec $python $checker $path 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        fail "the check of $path stopped:\n$output"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Parse, and hold the listed violations against the counts
    set cell ""
    set counts {}
    set listed {}
    set places {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^cell (\S+)$} $line -> name] && $cell eq ""} {
            set cell $name
        } elseif {[regexp {^count (\w+) (\d+)$} $line -> key count] && $cell ne ""
                  && [dict exists $totals $key] && ![dict exists $counts $key]} {
            dict set counts $key $count
        } elseif {[regexp "^violation (\\w+) (\\S+) (\\w+) ($number) ($number) ($number) ($number)(?: ($number) ($number))?$" \
                       $line -> key rule layer left bottom right top space run]
                  && [dict exists $totals $key]} {
            dict incr listed $key
            set where "$cell $rule on $layer from ($left, $bottom) to ($right, $top) um"
            if {$key eq "lub"} {
                lappend places "$where, N+ beyond 20 um of a substrate tie"
            } elseif {$space ne ""} {
                lappend places "$where, space $space um over a $run um run"
            } else {
                fail "no space given for $rule in $path: $line"
            }
        } else {
            fail "unexpected output of the check of $path: \"$line\""
        }
    }
    foreach {figure key} $figures {
        if {![dict exists $counts $key]} {
            fail "the check of $path gave no count for $key"
        }
        set found [expr {[dict exists $listed $key] ? [dict get $listed $key] : 0}]
        if {$found != [dict get $counts $key]} {
            fail "the check of $path counted [dict get $counts $key] for $key but listed $found"
        }
        dict incr totals $key [dict get $counts $key]
    }

    puts "kit_rules: $cell from $path in [format %.2f $seconds] s"
    foreach place $places {
        puts "kit_rules: $place"
    }
}

foreach {figure key} $figures {
    puts "$figure = [dict get $totals $key]"
}
