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

# WORST PICK, BOTH ORDERS
test worst-first {a larger negative value wins over a smaller positive one} -body {
    measure::worst {-0.8 0.3}
} -result -0.8

test worst-second {and in the other order} -body {
    measure::worst {0.3 -0.8}
} -result -0.8

# PARSING
set log "
Doing analysis at TEMP = 27.000000
idd_a               =  -4.512000e-04 from=  7.500000e-07 to=  1.287500e-04
iref_a              =  -1.600000e-06 from=  7.500000e-07 to=  1.287500e-04
done_level 1.2
result_bits 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1.2 0
"
test values-parse {meas lines give their values} -body {
    dict get [measure::values $log {idd_a iref_a}] idd_a
} -result -4.512000e-04

test tagged-parse {a tagged line gives its words} -body {
    measure::code [measure::tagged $log result_bits] 1.2
} -result 2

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

test tagged-missing {a missing tagged line fails} -body {
    measure::tagged "nothing here" result_bits
} -returnCodes error -match glob -result {expected one line*}

test code-short {too few bits fail} -body {
    measure::code [lrepeat 16 0.0] 1.2
} -returnCodes error -match glob -result {expected 17 result bits*}

test code-undecided {a bit at mid-supply fails} -body {
    measure::code [list {*}[lrepeat 16 0.0] 0.6] 1.2
} -returnCodes error -match glob -result {*neither 0 nor 1}

test code-garbled {a bit that is not a number fails} -body {
    measure::code [list {*}[lrepeat 16 0.0] nan] 1.2
} -returnCodes error -match glob -result {result bit is not a number*}

test worst-empty {an empty list fails} -body {
    measure::worst {}
} -returnCodes error -result {no numbers to pick a worst from}

cleanupTests
