# Tests of the figures and error budget of scripts/datasheet.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Run logs

set log {
Circuit: * run at tt, 3.3 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 41
vout_min_v          =  1.181743e+00 at=  2.000000e-02
offset_mv = -3.306
line_1ma_mv = 0.377
Note: Simulation executed from .control section
}

test figures-1 {names and values of meas and echo lines, other lines ignored} -body {
    datasheet::figures $log test
} -result {vout_min_v 1.181743 offset_mv -3.306 line_1ma_mv 0.377}

test figures-2 {a failed measure stops the table} -body {
    datasheet::figures "offset_mv = -3.3\n\nError: measure  vout_2v7_1ma_v  find(AT) : out of interval\n" test
} -returnCodes error -match glob -result {test:3: Error: measure*out of interval}

test figures-3 {an echo left without a value} -body {
    datasheet::figures "offset_mv = -3.3\nline_1ma_mv = \n" test
} -returnCodes error -match glob -result {*line_1ma_mv has no number*}

test figures-4 {a garbled value} -body {
    datasheet::figures "offset_mv = -3.3.1\n" test
} -returnCodes error -match glob -result {*offset_mv has no number*}

test figures-5 {not a number and infinity} -body {
    list [catch {datasheet::figures "offset_mv = nan\n" test}] \
        [catch {datasheet::figures "offset_mv = -inf\n" test}]
} -result {1 1}

test figures-6 {a log with no figure} -body {
    datasheet::figures "Note: Simulation executed from .control section\n" test
} -returnCodes error -match glob -result {*no figures*}

test figures-7 {a missing log} -body {
    datasheet::read_log [file join $root build no_such_folder run.log]
} -returnCodes error -match glob -result {*missing*}

# Sample standard deviation

test sigma-1 {known answer, n - 1 in the denominator} -body {
    near [datasheet::sigma {1 2 3 4 5}] 1.5811388 1e-6
} -result 1

test sigma-2 {twice the spread gives twice the sigma} -body {
    near [datasheet::sigma {2 4 6 8 10}] 3.1622777 1e-6
} -result 1

test sigma-3 {negative values near an offset} -body {
    near [datasheet::sigma {-1.21 -1.19 -1.2}] 0.01 1e-9
} -result 1

test sigma-4 {one value is refused} -body {
    datasheet::sigma {1.2}
} -returnCodes error -match glob -result {*two values or more*}

test sigma-5 {a garbled value is refused} -body {
    datasheet::sigma {1.2 1,19 1.21}
} -returnCodes error -match glob -result {*not a number*}

# Budget terms

set nominal {offset_mv -3.0 load_regulation_mv -10.0 line_1ma_mv 0.5 line_20ma_mv -1.5}
set outputs {1.195 1.2 1.205}

test budget-1 {known terms in mV, sum of magnitudes} -body {
    set terms [datasheet::budget $nominal $outputs]
    list [dict get $terms offset_mv] [near [dict get $terms random_mv] 15.0 1e-6] \
        [dict get $terms load_mv] [dict get $terms line_mv] [near [dict get $terms sum_mv] 29.5 1e-6]
} -result {-3.0 1 -10.0 -1.5 1}

test budget-2 {the larger line term, in the other order, keeps its sign} -body {
    dict get [datasheet::budget [dict merge $nominal {line_1ma_mv -2.0 line_20ma_mv 1.0}] $outputs] line_mv
} -result -2.0

test budget-3 {a positive offset adds its magnitude} -body {
    set terms [datasheet::budget [dict merge $nominal {offset_mv 4.0}] $outputs]
    list [dict get $terms offset_mv] [near [dict get $terms sum_mv] 30.5 1e-6]
} -result {4.0 1}

test budget-4 {a missing term is refused} -body {
    datasheet::budget [dict remove $nominal line_20ma_mv] $outputs
} -returnCodes error -match glob -result {*no line_20ma_mv*}

test budget-5 {a mismatch run of one sample is refused} -body {
    datasheet::budget $nominal {1.2}
} -returnCodes error -match glob -result {*two values or more*}

cleanupTests
