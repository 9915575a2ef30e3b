# Tests of the report readers of scripts/flow.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
source [file join $root scripts flow.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# Known answers, from a run of the flow

test flow-slack-1 {worst slacks of a final report and its metrics} -body {
    worst_slacks [case finish.rpt] [case report.json]
} -result {9.35183 0.118375}

test flow-route-1 {a clean route} -body {
    route_violations [case route_drc.rpt] [case route.log]
} -result 0

test flow-route-2 {a route stopped with one short} -body {
    route_violations [case route_drc_one.rpt] [case route_one.log]
} -result 1

# Broken, missing or disagreeing reports must fail

test flow-slack-2 {garbled worst slack} -body {
    worst_slacks [case bad/finish_garbled.rpt] [case report.json]
} -returnCodes error -match glob -result {unparsed report_worst_slack*}

test flow-slack-3 {no hold paths in the report} -body {
    worst_slacks [case bad/finish_no_hold.rpt] [case report.json]
} -returnCodes error -match glob -result {*does not hold exactly one section report_checks -path_delay min}

test flow-slack-4 {setup slack of the metrics against the report} -body {
    worst_slacks [case finish.rpt] [case bad/report_disagrees.json]
} -returnCodes error -match glob -result {*worst setup slack 9.35*}

test flow-slack-5 {hold slack of the metrics against the report} -body {
    worst_slacks [case finish.rpt] [case bad/report_hold_disagrees.json]
} -returnCodes error -match glob -result {*worst hold slack 0.12*}

test flow-slack-6 {a metric given twice} -body {
    worst_slacks [case finish.rpt] [case bad/report_twice.json]
} -returnCodes error -match glob -result {*finish__timing__hold__ws 2 times}

test flow-slack-7 {a metric that is no number} -body {
    worst_slacks [case finish.rpt] [case bad/report_nan.json]
} -returnCodes error -match glob -result {*finish__timing__hold__ws as "nan"}

test flow-slack-8 {a truncated metrics file} -body {
    worst_slacks [case finish.rpt] [case bad/report_truncated.json]
} -returnCodes error -match glob -result {*finish__timing__setup__ws 0 times}

test flow-slack-9 {missing reports} -body {
    list [catch {worst_slacks [case none.rpt] [case report.json]} first] \
        [catch {worst_slacks [case finish.rpt] [case none.json]} second] $first $second
} -match glob -result {1 1 {no report *none.rpt} {no report *none.json}}

test flow-route-3 {garbled DRC report} -body {
    route_violations [case bad/route_drc_garbled.rpt] [case route.log]
} -returnCodes error -match glob -result {unparsed DRC report*}

test flow-route-4 {a log without the router's count} -body {
    route_violations [case route_drc.rpt] [case bad/route_uncounted.log]
} -returnCodes error -match glob -result {*gives no count of violations}

test flow-route-5 {report and log that disagree} -body {
    route_violations [case route_drc_one.rpt] [case route.log]
} -returnCodes error -match glob -result {*counts 0 violations, *lists 1}

test flow-route-6 {missing reports} -body {
    list [catch {route_violations [case none.rpt] [case route.log]}] \
        [catch {route_violations [case route_drc.rpt] [case none.log]}]
} -result {1 1}

cleanupTests
