# Untrimmed model codes at the inputs of a sweep table, beside the transistor codes of that table.
# tclsh tools/model_codes.tcl ?--params FILE? ?--table FILE? ?--limit MV?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib model.tcl]

proc fail {message} {
    puts stderr "model_codes: $message"
    exit 1
}

# OPTIONS
set options [dict create --params [file join $root model typical.params] \
    --table [file join $root doc sweep.txt] --limit ""]
if {[llength $argv] % 2} {
    fail "usage: tclsh tools/model_codes.tcl ?--params FILE? ?--table FILE? ?--limit MV?"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name"
    }
    dict set options $name $value
}
set limit [dict get $options --limit]
if {$limit ne "" && (![measure::is_number $limit] || $limit <= 0)} {
    fail "limit '$limit' is not a positive number of mV"
}

# TRANSISTOR CODES
# Rows of the sweep table start with the input and its code; lines starting with # are comments.
set table [dict get $options --table]
if {[catch {open $table} file]} {
    fail "cannot open $table"
}
set inputs {}
set codes {}
set origin ""
foreach line [split [read $file] \n] {
    if {[regexp {^#\s*(Generated .*)$} $line -> text]} {
        set origin $text
    }
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    lassign $line vin code
    if {![measure::is_number $vin] || ![string is entier -strict $code]} {
        fail "$table: garbled row '$line'"
    }
    lappend inputs $vin
    lappend codes $code
}
close $file
if {![llength $inputs]} {
    fail "$table holds no conversion"
}

# MODEL CODES
# Without noise, since the transistors are silent in a transient
set params [dict get $options --params]
if {[catch {
    set parameters [dict merge [model::read_params $params] {noise_sample 0 noise_conversion 0}]
    set conversions [model::convert $parameters $inputs]
} message]} {
    fail $message
}

# TABLE
puts "# model: $params"
puts "# transistors: $table[expr {$origin ne "" ? " ($origin)" : ""}]"
puts [format "%-6s %10s %10s %6s %9s" vin_v transistor model codes delta_mv]
set worst 0.0
set missed 0
foreach vin $inputs code $codes conversion $conversions {
    set model [dict get $conversion result]
    set delta [expr {[measure::error_mv $model $vin] - [measure::error_mv $code $vin]}]
    set worst [expr {max($worst, abs($delta))}]
    set mark ""
    if {$limit ne "" && abs($delta) > $limit} {
        set mark "  over $limit mV"
        incr missed
    }
    puts [format "%-6s %10d %10d %+6d %+9.4f%s" $vin $code $model [expr {$model - $code}] $delta $mark]
}
puts [format "model minus transistors: at most %.4f mV in magnitude over %d inputs" $worst [llength $inputs]]
if {$missed} {
    fail "$missed of [llength $inputs] inputs over $limit mV"
}
