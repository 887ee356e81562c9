package require tcltest
namespace import ::tcltest::*

set directory [file dirname [file normalize [info script]]]
set cases [file join $directory cases]
source [file join $directory .. benches lib trim.tcl]

proc words_of {file} {
    set points [trim::read_results [file join $::cases $file]]
    set words [trim::words [dict get $points zero_vin] [dict get $points zero_codes] \
                   [dict get $points full_vin] [dict get $points full_codes]]
    return [list [dict get $words offset_word] [dict get $words gain_word]]
}

# Untrimmed codes near those of the typical 0.2 and 1.5 V conversions. Worked apart from the
# library: means -14122 and 14150.125, gain 28288 / 28272.125 = 1.0005615, so 32786.40 and
# offset -14122 + 14144 / 1.0005615 = 14.0625.
set zero_codes {-14122 -14121 -14123 -14122 -14122 -14121 -14122 -14123}
set full_codes {14150 14151 14150 14149 14150 14150 14151 14150}

# KNOWN WORDS
test words-known {a known pair of points gives offset 14 and gain 32786} -body {
    set words [trim::words 0.2 $zero_codes 1.5 $full_codes]
    list [dict get $words offset_word] [dict get $words gain_word] \
        [format %.3f [dict get $words zero_mean]] [format %.3f [dict get $words full_mean]] \
        [format %.7f [dict get $words gain]] [format %.4f [dict get $words offset]]
} -result {14 32786 -14122.000 14150.125 1.0005615 14.0625}

test words-trimmed {the known words bring the rounded means onto the ideal codes} -body {
    list [trim::apply -14122 14 32786] [trim::apply 14150 14 32786]
} -result {-14144 14144}

test words-unity {ideal codes give offset 0 and gain 1.0} -body {
    set words [trim::words 0.2 [lrepeat 8 -14144] 1.5 [lrepeat 8 14144]]
    list [dict get $words offset_word] [dict get $words gain_word]
} -result {0 32768}

test words-count {-count 4 takes four codes a point} -body {
    set words [trim::words 0.2 [lrepeat 4 -14144] 1.5 [lrepeat 4 14144] -count 4]
    list [dict get $words offset_word] [dict get $words gain_word]
} -result {0 32768}

# FAULTS IN THE POINTS
test words-swapped {codes swapped between the points name the swap} -body {
    trim::words 0.2 $full_codes 1.5 $zero_codes
} -returnCodes error -result {full-scale mean -14122.0 is not above zero-scale mean 14150.125 (points swapped or converter dead)}

test words-dead {a converter stuck at one code fails} -body {
    trim::words 0.2 [lrepeat 8 0] 1.5 [lrepeat 8 0]
} -returnCodes error -match glob -result {full-scale mean 0.0 is not above zero-scale mean 0.0 *}

test words-seven {a point with 7 codes fails} -body {
    trim::words 0.2 $zero_codes 1.5 [lrange $full_codes 1 end]
} -returnCodes error -result {full-scale point has 7 codes, expected 8}

test words-not-integer {a code that is not an integer fails} -body {
    trim::words 0.2 [lreplace $zero_codes 2 2 -14123.5] 1.5 $full_codes
} -returnCodes error -result {zero-scale point: code '-14123.5' is not an integer}

test words-code-range {a code outside 17 bits fails} -body {
    trim::words 0.2 $zero_codes 1.5 [lreplace $full_codes 0 0 65536]
} -returnCodes error -result {full-scale point: code 65536 is outside -65536..65535}

test words-vin-range {an input above 1.5 V fails} -body {
    trim::words 0.2 $zero_codes 1.6 $full_codes
} -returnCodes error -result {input 1.6 V is outside the range 0.2 to 1.5 V}

test words-vin-order {a zero-scale input above the full-scale one fails} -body {
    trim::words 1.5 $zero_codes 0.2 $full_codes
} -returnCodes error -result {zero-scale input 1.5 V is not below full-scale input 0.2 V}

test words-gain-width {a gain above 2.0 does not fit the gain word} -body {
    trim::words 0.2 [lrepeat 8 -7000] 1.5 [lrepeat 8 7000]
} -returnCodes error -match glob -result {gain word 66210 (gain 2.0205*) does not fit 1..65535}

# Points at 0.2 and 0.25 V, 1088 ideal codes apart, with 10000 codes between the means:
# offset 0 + 14144 * 10000 / 1088 = 130000.
test words-offset-width {an offset beyond 17 bits does not fit the offset word} -body {
    trim::words 0.2 [lrepeat 8 0] 0.25 [lrepeat 8 10000]
} -returnCodes error -result {offset word 130000 does not fit -65536..65535}

# LOGIC ARITHMETIC
test apply-unity {gain 1.0 and offset 0 pass the code} -body {
    trim::apply 1000 0 32768
} -result 1000

test apply-offset {a negative offset word raises the code} -body {
    trim::apply 100 -20 32768
} -result 120

test apply-half {gain word 16384 halves} -body {
    list [trim::apply 1000 0 16384] [trim::apply -1000 0 16384]
} -result {500 -500}

test apply-half-round {halves round up on both sides of zero} -body {
    list [trim::apply 1001 0 16384] [trim::apply -1001 0 16384] \
        [trim::apply 1 0 49152] [trim::apply -1 0 49152]
} -result {501 -500 2 -1}

test apply-round {gain 1.25 rounds 3.75 to 4 and 2.5 to 3} -body {
    list [trim::apply 3 0 40960] [trim::apply 2 0 40960]
} -result {4 3}

test apply-limits {codes at the limits pass and one beyond saturates} -body {
    list [trim::apply 65535 0 32768] [trim::apply 65536 0 32768] \
        [trim::apply -65536 0 32768] [trim::apply -65537 0 32768]
} -result {65535 65535 -65536 -65536}

test apply-saturate {extreme words saturate at both ends} -body {
    list [trim::apply 33000 -33000 65535] [trim::apply -33000 33000 65535]
} -result {65535 -65536}

test apply-gain-range {a gain word beyond 16 bits fails} -body {
    trim::apply 0 0 65536
} -returnCodes error -result {gain word 65536 is outside 0..65535}

# RESULT FILES
test read-good {a result file in order gives the known words} -body {
    words_of trim_good.txt
} -result {14 32786}

test read-points {the lower voltage is the zero-scale point} -body {
    set points [trim::read_results [file join $cases trim_full_first.txt]]
    list [dict get $points zero_vin] [dict get $points full_vin] \
        [lrange [dict get $points zero_codes] 0 1] [llength [dict get $points full_codes]]
} -result {0.2 1.5 {-14122 -14121} 8}

test read-full-first {the full-scale point listed first gives the same words} -body {
    words_of trim_full_first.txt
} -result {14 32786}

test read-missing {a missing file fails} -body {
    trim::read_results [file join $cases trim_absent.txt]
} -returnCodes error -match glob -result {cannot read */trim_absent.txt: *no such file*}

test read-garbled {a code that is not a number fails with its line} -body {
    trim::read_results [file join $cases trim_garbled.txt]
} -returnCodes error -match glob -result {*/trim_garbled.txt:5: code '-141x2' is not an integer}

test read-fields {a line with three fields fails with its line} -body {
    trim::read_results [file join $cases trim_fields.txt]
} -returnCodes error -match glob -result {*/trim_fields.txt:14: expected VIN CODE, got 3 fields}

test read-third {a third voltage fails with its line} -body {
    trim::read_results [file join $cases trim_third_voltage.txt]
} -returnCodes error -match glob -result {*/trim_third_voltage.txt:20: third voltage 0.85 V after 0.2 and 1.5 V}

test read-one {a single voltage fails} -body {
    trim::read_results [file join $cases trim_one_voltage.txt]
} -returnCodes error -match glob -result {*/trim_one_voltage.txt: conversions at 0.2 V only, two voltages are needed}

test read-seven {a file with 7 codes at full scale fails} -body {
    words_of trim_seven_codes.txt
} -returnCodes error -result {full-scale point has 7 codes, expected 8}

test read-code-range {a file with a code out of range fails} -body {
    words_of trim_code_range.txt
} -returnCodes error -result {full-scale point: code 70000 is outside -65536..65535}

# SCRIPT
set script [file join $directory .. tools trim.tcl]

test script-results {the script prints the words of a result file} -body {
    set output [exec [info nameofexecutable] $script --results [file join $cases trim_good.txt]]
    list [regexp -line {^offset word +14  0x0000E$} $output] \
        [regexp -line {^gain word +32786  0x8012$} $output] \
        [regexp -line {^zero-scale +0\.2000 V +-14122\.000 +-14144\.0 +-14144$} $output] \
        [regexp -line {^full-scale +1\.5000 V +14150\.125 +14144\.0 +14144$} $output]
} -result {1 1 1 1}

test script-failure {the script exits non-zero with one line on a bad file} -body {
    set status [catch {exec [info nameofexecutable] $script --results [file join $cases trim_third_voltage.txt]} message]
    list $status [llength [split [string trim $message] \n]] [string match {trim: *third voltage*} $message]
} -result {1 1 1}

cleanupTests
