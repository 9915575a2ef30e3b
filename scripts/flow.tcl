#!/usr/bin/env tclsh
# Stock OpenROAD flow of the sequencer, then its final slack and routing violations:
# tclsh scripts/flow.tcl ?-cores N?

source [file join [file dirname [info script]] require.tcl]

proc read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One number of the flow's metrics file
proc metric {path key} {
    set found [regexp -all -inline "\"$key\": (\[^,\n\]*)" [read_text $path]]
    if {[llength $found] != 2} {
        error "$path gives $key [expr {[llength $found] / 2}] times"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value] || ![regexp {^-?[0-9]} $value]} {
        error "$path gives $key as $value"
    }
    return $value
}

# A section of the final report, from below its title to the next rule
proc section {path title} {
    set text [read_text $path]
    set heading "\nfinish $title\n"
    set start [string first $heading $text]
    if {$start < 0 || [string first $heading $text [expr {$start + 1}]] >= 0} {
        error "$path does not hold exactly one section $title"
    }
    set body [string range $text [expr {$start + [string length $heading]}] end]
    if {![regexp {^-+\n} $body rule]} {
        error "section $title of $path is garbled"
    }
    set body [string range $body [string length $rule] end]
    set end [string first "\n=====" $body]
    if {$end >= 0} {
        set body [string range $body 0 $end]
    }
    return $body
}

# Worst setup and hold slack (ns) over the corners, from the final metrics, checked against the
# final report, which rounds them to 10 ps
proc worst_slacks {report metrics} {
    set setup [metric $metrics finish__timing__setup__ws]
    set hold [metric $metrics finish__timing__hold__ws]

    set body [string trim [section $report report_worst_slack]]
    if {![regexp {^worst slack max (-?[0-9.]+)$} $body -> reported]} {
        error "unparsed report_worst_slack in $report: $body"
    }
    if {abs($reported - $setup) > 0.0051} {
        error "$report gives worst setup slack $reported, $metrics $setup"
    }

    set body [section $report "report_checks -path_delay min"]
    set slacks {}
    foreach {-> value} [regexp -all -inline -line {^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)$} $body] {
        lappend slacks $value
    }
    if {[llength $slacks] == 0} {
        error "no slack in the hold paths of $report"
    }
    set reported [tcl::mathfunc::min {*}$slacks]
    if {abs($reported - $hold) > 0.0051} {
        error "$report gives worst hold slack $reported, $metrics $hold"
    }
    return [list $setup $hold]
}

# Violations in the detailed router's DRC report, held against the count in its log
proc route_violations {report log} {
    set text [read_text $report]
    set listed [regexp -all -line {^\s*violation type:} $text]
    if {$listed == 0 && [string trim $text] ne ""} {
        error "unparsed DRC report $report"
    }

    set text [read_text $log]
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {[llength $counts] == 0} {
        error "$log gives no count of violations"
    }
    set counted [lindex $counts end]
    if {$counted != $listed} {
        error "$log counts $counted violations, $report lists $listed"
    }
    return $listed
}

proc main {argv} {
    global env
    require_kit
    require_tool make openroad yosys

    set cores 1
    foreach {option value} $argv {
        switch -- $option {
            -cores {set cores $value}
            default {fail "unknown option $option"}
        }
    }
    if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
        fail "FLOW_HOME must point at OpenROAD-flow-scripts' flow folder"
    }

    # Work folder, outside FLOW_HOME
    set work [file normalize build/flow]
    file delete -force $work
    file mkdir $work
    set variant $work/ihp-sg13g2/legwake_seq
    set folders [list \
        WORK_HOME=$work \
        RESULTS_DIR=$variant/results \
        LOG_DIR=$variant/logs \
        REPORTS_DIR=$variant/reports \
        OBJECTS_DIR=$variant/objects]

    set start [clock seconds]
    set log $work/flow.log
    set command [list make -C $work -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file normalize flow/config.mk] NUM_CORES=$cores {*}$folders finish]
    if {[catch {exec {*}$command >& $log} message]} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        fail "the flow stopped, see $log:\n[join [lrange $lines end-15 end] \n]"
    }
    puts "flow: [expr {[clock seconds] - $start}] s"

    if {[catch {
        lassign [worst_slacks $variant/reports/6_finish.rpt $variant/logs/6_report.json] setup hold
        set violations [route_violations $variant/reports/5_route_drc.rpt $variant/logs/5_2_route.log]
    } message]} {
        fail $message
    }
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "violations = $violations"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    main $argv
}
