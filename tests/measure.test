package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib measure.tcl]

# KNOWN ANSWERS
test ideal-code-full-scale {1.5 V is 0.65 V above mid-scale} -body {
    format %.3f [measure::ideal_code 1.5]
} -result 14144.000

test error-one-code {22 codes above mid-scale at 0.85 V is 1.011 mV} -body {
    format %.4f [measure::error_mv 22 0.85]
} -result 1.0110

test error-sign {a result below the ideal code gives a negative error} -body {
    format %.4f [measure::error_mv -22 0.85]
} -result -1.0110

test error-off-midscale {code 14144 at 1.5 V is exact} -body {
    format %.4f [measure::error_mv 14144 1.5]
} -result 0.0000

set one 1.2
set zero 0.0
test code-positive {bits 0..0101 most significant first read as 5} -body {
    measure::code [list {*}[lrepeat 14 $zero] $one $zero $one] 1.2
} -result 5

test code-order {the same bits least significant first are not 5} -body {
    measure::code [list $one $zero $one {*}[lrepeat 14 $zero]] 1.2
} -result -49152

test code-negative {all ones is -1} -body {
    measure::code [lrepeat 17 $one] 1.2
} -result -1

test code-threshold {levels near the rails still decode at 1.08 V} -body {
    measure::code [list {*}[lrepeat 15 0.05] 1.03 0.04] 1.08
} -result 2

# PARSING
set log "
Doing analysis at TEMP = 27.000000
idd_a               =  -4.512000e-04 from=  7.500000e-07 to=  1.287500e-04
iref_a              =  -1.600000e-06 from=  7.500000e-07 to=  1.287500e-04
r2_v                =  1.198000e+00
r1_v                =  4.100000e-03
r0_v                =  1.200000e+00
"
test values-parse {meas lines give their values} -body {
    dict get [measure::values $log {idd_a iref_a}] idd_a
} -result -4.512000e-04

test bits-parse {bit measures in the order asked for decode as 5} -body {
    set values [measure::values $log {r2_v r1_v r0_v}]
    set levels [lrepeat 14 0.0]
    foreach bit {r2_v r1_v r0_v} {
        lappend levels [dict get $values $bit]
    }
    measure::code $levels 1.2
} -result 5

# MISSING OR GARBLED INPUT
test values-missing {a missing measure fails} -body {
    measure::values $log {idd_a y1_max}
} -returnCodes error -result {no value for y1_max}

test values-garbled {a measure that is not a number fails} -body {
    measure::values "idd_a = failed\n" {idd_a}
} -returnCodes error -match glob -result {value of idd_a is not a number*}

test values-twice {a measure printed twice fails} -body {
    measure::values "idd_a = 1\nidd_a = 2\n" {idd_a}
} -returnCodes error -result {idd_a is printed twice}

test values-failed-measure {a measure that ngspice reports as failed is missing} -body {
    measure::values "r0_v                failed\n" {r0_v}
} -returnCodes error -result {no value for r0_v}

test code-short {too few bits fail} -body {
    measure::code [lrepeat 16 0.0] 1.2
} -returnCodes error -match glob -result {expected 17 result bits*}

test code-undecided {a bit at mid-supply fails} -body {
    measure::code [list {*}[lrepeat 16 0.0] 0.6] 1.2
} -returnCodes error -match glob -result {*neither 0 nor 1}

test code-garbled {a bit that is not a number fails} -body {
    measure::code [list {*}[lrepeat 16 0.0] nan] 1.2
} -returnCodes error -match glob -result {result bit is not a number*}

cleanupTests
