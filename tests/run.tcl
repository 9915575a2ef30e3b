#!/usr/bin/env tclsh
# Run every tests/*.test file: tclsh tests/run.tcl ?tcltest options?

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv
exit [tcltest::runAllTests]
