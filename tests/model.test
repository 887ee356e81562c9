package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib model.tcl]

set work [model::fresh_folder]

# A value inside its window reads as ok, one outside it as itself.
proc within {value low high} {
    if {$value >= $low && $value <= $high} {
        return ok
    }
    return $value
}

proc results {conversions} {
    lmap conversion $conversions {dict get $conversion result}
}

proc code_error {conversion} {
    expr {[dict get $conversion result] - [measure::ideal_code [dict get $conversion vin]]}
}

# Untrimmed code of the architecture equations at the design values, in the model's order of operations.
proc equations_code {vin} {
    set y1 0.0
    set y2 0.0
    set sum1 0
    set sum2 0
    set u [expr {$vin - 0.85}]
    for {set i 0} {$i < 256} {incr i} {
        set v [expr {$i == 0 || $y2 > 0.0 ? 1 : -1}]
        incr sum1 $v
        if {$i < 255} {
            incr sum2 [expr {(255 - $i) * $v}]
        }
        set y1_next [expr {$y1 + 0.3 * $u - 0.3 * 1.5 * $v}]
        set y2 [expr {$y2 + 0.5 * $y1 - 0.3 * 1.5 * $v}]
        set y1 $y1_next
    }
    expr {$sum2 + 2 * $sum1}
}

set ends {0.2 0.85 1.5}
set nominal [model::convert {} $ends]

# DESIGN VALUES
test nominal-codes {0.2, 0.85 and 1.5 V land within 4 codes of -14144, 0 and 14144} -body {
    lmap conversion $nominal {within [code_error $conversion] -4 4}
} -result {ok ok ok}

test nominal-equations {untrimmed results equal the architecture equations exactly} -body {
    set inputs {0.2 0.3333 0.77 0.85 1.0001 1.5}
    expr {[results [model::convert {} $inputs]] eq [lmap vin $inputs {equations_code $vin}]}
} -result 1

test nominal-order {two inputs in a row come back in their order} -body {
    set conversions [model::convert {} {0.2 1.5}]
    list {*}[lmap conversion $conversions {format %.3f [dict get $conversion vin]}] \
        {*}[lmap conversion $conversions {within [code_error $conversion] -4 4}]
} -result {0.200 1.500 ok ok}

test nominal-swing {y1 peaks within 1.2 V and above 0.5 V at the ends of the range} -body {
    lmap conversion [list [lindex $nominal 0] [lindex $nominal 2]] {
        set peak [expr {max(-[dict get $conversion y1_min], [dict get $conversion y1_max])}]
        within $peak 0.5 1.2
    }
} -result {ok ok}

test nominal-params-file {a parameter file of the design values gives the same results} -body {
    set file [file join $work design.params]
    model::write_params $file {b1 0.3 a1 0.3 c1 0.5 a2 0.3 seed 1}
    expr {[results [model::convert [model::read_params $file] $ends]] eq [results $nominal]}
} -result 1

# ERRORS OF THE INTEGRATORS
set near_midscale {0.85 0.8503 0.8507 0.851 0.8514}

test step1-midscale {STEP1 of 0.3 mV moves results near 0.85 V up by 21.8 codes} -body {
    set before [results [model::convert {} $near_midscale]]
    set after [results [model::convert {step1 0.0003} $near_midscale]]
    set moved [expr {([tcl::mathop::+ {*}$after] - [tcl::mathop::+ {*}$before]) / 5.0}]
    within $moved 19.5 24.0
} -result ok

test b1-full-scale {B1 up by 1 % moves the 1.5 V result up by 141 codes} -body {
    set moved [expr {[dict get [lindex [model::convert {b1 0.303} {1.5}] 0] result] \
                     - [dict get [lindex $nominal 2] result]}]
    within $moved 131 151
} -result ok

# TRIM
test trim-offset {offset 100 takes 100 codes off every untrimmed result} -body {
    set trimmed [results [model::convert {} $ends -offset 100]]
    expr {$trimmed eq [lmap code [results $nominal] {expr {$code - 100}}]}
} -result 1

test trim-gain {gain 16384 halves every untrimmed result, rounded to nearest} -body {
    set trimmed [results [model::convert {} $ends -gain 16384]]
    expr {$trimmed eq [lmap code [results $nominal] {expr {($code * 16384 + 16384) >> 15}}]}
} -result 1

# NOISE
set noisy {noise_sample 0.001 noise_conversion 0.001 seed 1}

test noise-repeats {the same seed repeats a noisy result} -body {
    set first [results [model::convert $noisy {0.85 0.85}]]
    set second [results [model::convert $noisy {0.85 0.85}]]
    expr {$first eq $second}
} -result 1

test noise-seed {another seed changes a noisy result} -body {
    set first [results [model::convert $noisy {0.85 0.85}]]
    set other [results [model::convert [dict replace $noisy seed 2] {0.85 0.85}]]
    expr {$first ne $other}
} -result 1

test noise-off {without noise the seed leaves every figure unchanged} -body {
    expr {[model::convert {seed 2} $ends] eq $nominal}
} -result 1

# FAILURES OF A RUN
model::compile {} [file join $work run.vvp]

test run-missing-inputs {a missing inputs file fails} -body {
    model::simulate [file join $work run.vvp] [file join $work none.txt] 0 32768
} -returnCodes error -match glob -result {model run failed: model: error: cannot open *none.txt}

test run-garbled-inputs {a line of the inputs file that is not a voltage fails} -body {
    set file [file join $work garbled.txt]
    set channel [open $file w]
    puts $channel "0.85\n0.9 V"
    close $channel
    model::simulate [file join $work run.vvp] $file 0 32768
} -returnCodes error -match glob -result {model run failed: model: error: *garbled.txt:2: not a voltage}

test run-no-inputs {an empty input list fails} -body {
    model::convert {} {}
} -returnCodes error -result {no inputs to convert}

test run-unknown-parameter {an unknown parameter fails} -body {
    model::convert {b3 0.3} {0.85}
} -returnCodes error -result {unknown parameter 'b3'}

test run-garbled-parameter {a parameter that is not a number fails} -body {
    model::convert {b1 0.3x} {0.85}
} -returnCodes error -result {value of b1 is not a finite number: '0.3x'}

test run-unknown-option {an unknown option fails} -body {
    model::convert {} {0.85} -trim 1
} -returnCodes error -match glob -result {unknown option '-trim'*}

test run-work-folder {-dir keeps the run's files, and the default folder is removed} -body {
    set before [glob -nocomplain -directory [file dirname $work] artsig_model_[pid]_*]
    model::convert {} {0.85}
    set after [glob -nocomplain -directory [file dirname $work] artsig_model_[pid]_*]
    model::convert {} {0.85} -dir [file join $work kept]
    list [expr {$after eq $before}] [file exists [file join $work kept inputs.txt]]
} -result {1 1}

# PRINTOUT OF THE RUNNER
set line {conversion 0 vin 0.850000 result 3 y1_min -0.450000 y1_max 0.450000 y2_min -0.450000 y2_max 0.450000}

test parse-conversion {a conversion line gives its figures} -body {
    dict get [lindex [model::parse "$line\nmodel: 1 conversions\n" {0.85}] 0] result
} -result 3

test parse-garbled {a garbled conversion line fails} -body {
    model::parse "[string map {0.450000 nan} $line]\nmodel: 1 conversions\n" {0.85}
} -returnCodes error -match glob -result {garbled line from the model run:*}

test parse-missing {a missing conversion fails} -body {
    model::parse "$line\nmodel: 1 conversions\n" {0.85 1.5}
} -returnCodes error -result {expected 2 conversions, got 1}

test parse-unfinished {a run without its closing line fails} -body {
    model::parse "$line\n" {0.85}
} -returnCodes error -result {the model run did not finish}

test parse-wrong-input {a conversion at another input than asked for fails} -body {
    model::parse "$line\nmodel: 1 conversions\n" {0.86}
} -returnCodes error -result {conversion 0 ran at 0.850000 V instead of 0.86 V}

# PARAMETER FILES
proc params_file {name text} {
    set file [file join $::work $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

test params-read {comments and blank lines are skipped} -body {
    model::read_params [params_file comments.params "# design values\n\nb1 0.3   # input gain\nseed 4\n"]
} -result {b1 0.3 seed 4}

test params-round-trip {a written parameter file reads back the same} -body {
    set file [file join $work round.params]
    model::write_params $file {step1 -3e-4 comparator_offset 0.002 seed 9}
    model::read_params $file
} -result {step1 -3e-4 comparator_offset 0.002 seed 9}

test params-garbled {a line without a value fails with its file and line} -body {
    model::read_params [params_file garbled.params "b1 0.3\na1\n"]
} -returnCodes error -match glob -result {*garbled.params:2: expected 'name value', got 'a1'}

test params-unknown {an unknown name fails with its file and line} -body {
    model::read_params [params_file unknown.params "b1 0.3\n\ngain1 0.3\n"]
} -returnCodes error -match glob -result {*unknown.params:3: unknown parameter 'gain1'}

test params-not-finite {a value that is not a finite number fails} -body {
    model::read_params [params_file infinite.params "leak1 inf\n"]
} -returnCodes error -match glob -result {*infinite.params:1: value of leak1 is not a finite number: 'inf'}

test params-seed {a seed that is not an integer fails} -body {
    model::read_params [params_file seed.params "seed 1.5\n"]
} -returnCodes error -match glob -result {*seed.params:1: seed is not a 32-bit integer: '1.5'}

test params-twice {a name given twice fails} -body {
    model::read_params [params_file twice.params "b1 0.3\nb1 0.31\n"]
} -returnCodes error -match glob -result {*twice.params:2: b1 is given twice}

test params-write-unknown {writing an unknown name fails} -body {
    model::write_params [file join $work bad.params] {b3 0.3}
} -returnCodes error -result {unknown parameter 'b3'}

file delete -force $work
cleanupTests
