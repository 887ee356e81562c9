set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib trim.tcl]

proc fail {message} {
    regsub -all {\s*\n\s*} [string trim $message] { } message
    puts stderr "trim: $message"
    exit 1
}

# OPTIONS
set results ""
set params ""
set count 8
if {[llength $argv] % 2 != 0} {
    fail "usage: tclsh tools/trim.tcl ?--results FILE | --params FILE? ?--count N?"
}
foreach {option value} $argv {
    switch -- $option {
        --results {set results $value}
        --params  {set params $value}
        --count   {set count $value}
        default   {fail "unknown option $option"}
    }
}
if {$results ne "" && $params ne ""} {
    fail "give --results or --params, not both"
}
if {![regexp {^[0-9]+$} $count] || [scan $count %d] < 1} {
    fail "count '$count' is not a positive integer"
}
set count [scan $count %d]

# CONVERSIONS
proc model_points {root params count} {
    set model [file join $root benches lib model.tcl]
    if {![file exists $model]} {
        error "no model driver at $model"
    }
    uplevel #0 [list source $model]

    # Every conversion goes in one run, because separate runs from the same seed would repeat the noise draws.
    set zero_vin 0.2
    set full_vin 1.5
    set inputs [concat [lrepeat $count $zero_vin] [lrepeat $count $full_vin]]
    if {[catch {model::convert [model::read_params $params] $inputs -offset 0 -gain $trim::unity} conversions]} {
        error "model: $conversions"
    }
    if {[llength $conversions] != [llength $inputs]} {
        error "model returned [llength $conversions] conversions for [llength $inputs] inputs"
    }

    set points [dict create zero_vin $zero_vin zero_codes {} full_vin $full_vin full_codes {}]
    foreach conversion $conversions vin $inputs {
        if {![dict exists $conversion vin] || ![dict exists $conversion result]} {
            error "model returned a conversion without vin or result: $conversion"
        }
        if {[dict get $conversion vin] != $vin} {
            error "model returned a conversion at [dict get $conversion vin] V where $vin V was asked for"
        }
        set point [expr {$vin == $zero_vin ? "zero_codes" : "full_codes"}]
        dict lappend points $point [dict get $conversion result]
    }
    return $points
}

if {$results ne ""} {
    set source $results
    set status [catch {trim::read_results $results} points]
} else {
    if {$params eq ""} {
        set params [file join $root model typical.params]
    }
    set source $params
    set status [catch {model_points $root $params $count} points]
}
if {$status != 0} {
    fail $points
}

# WORDS
if {[catch {
    trim::words [dict get $points zero_vin] [dict get $points zero_codes] \
        [dict get $points full_vin] [dict get $points full_codes] -count $count
} words]} {
    fail "$source: $words"
}

puts "trim words from $source, $count conversions a point"
puts [format "%-12s %9s %12s %10s %10s" point input mean ideal trimmed]
foreach point {zero full} name {zero-scale full-scale} {
    set mean [dict get $words ${point}_mean]
    set trimmed [trim::apply [expr {round($mean)}] [dict get $words offset_word] [dict get $words gain_word]]
    puts [format "%-12s %7.4f V %12.3f %10.1f %10d" $name [dict get $points ${point}_vin] \
              $mean [dict get $words ${point}_ideal] $trimmed]
}
set offset_word [dict get $words offset_word]
set gain_word [dict get $words gain_word]
puts [format "offset word  %6d  0x%05X" $offset_word [expr {$offset_word & 0x1FFFF}]]
puts [format "gain word    %6d  0x%04X" $gain_word $gain_word]
puts [format "gain         %.6f" [dict get $words gain]]
