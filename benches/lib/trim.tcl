source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable vin_min 0.2
    variable vin_max 1.5
    variable unity 32768        ;# gain word of 1.0, Q1.15
    variable code_min -65536
    variable code_max 65535
    variable raw_min -131072    ;# the logic's raw is 18 bits
    variable raw_max 131071
}

# Tcl 8.6 reads a leading zero as octal, so codes and voltages are converted by scan.
proc trim::integer {text} {
    if {![regexp {^[-+]?[0-9]+$} $text]} {
        error "'$text' is not an integer"
    }
    return [scan $text %d]
}

proc trim::voltage {text} {
    if {![measure::is_number $text]} {
        error "voltage '$text' is not a number"
    }
    return [scan $text %g]
}

proc trim::mean {name codes count} {
    variable code_min
    variable code_max
    if {[llength $codes] != $count} {
        error "$name point has [llength $codes] codes, expected $count"
    }
    set sum 0
    foreach text $codes {
        if {[catch {integer $text} code]} {
            error "$name point: code $code"
        }
        if {$code < $code_min || $code > $code_max} {
            error "$name point: code $code is outside $code_min..$code_max"
        }
        incr sum $code
    }
    return [expr {double($sum) / $count}]
}

# WORDS
proc trim::words {zero_vin zero_codes full_vin full_codes args} {
    variable vin_min
    variable vin_max
    variable unity
    variable code_min
    variable code_max

    set count 8
    foreach {option value} $args {
        if {$option ne "-count" || [llength $args] != 2} {
            error "usage: trim::words zero_vin zero_codes full_vin full_codes ?-count N?"
        }
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
            error "count '$value' is not a positive integer"
        }
        set count [scan $value %d]
    }

    set zero_mean [mean zero-scale $zero_codes $count]
    set full_mean [mean full-scale $full_codes $count]

    set zero_vin [voltage $zero_vin]
    set full_vin [voltage $full_vin]
    foreach vin [list $zero_vin $full_vin] {
        if {$vin < $vin_min || $vin > $vin_max} {
            error "input $vin V is outside the range $vin_min to $vin_max V"
        }
    }
    if {$zero_vin >= $full_vin} {
        error "zero-scale input $zero_vin V is not below full-scale input $full_vin V"
    }
    if {$full_mean <= $zero_mean} {
        error "full-scale mean $full_mean is not above zero-scale mean $zero_mean\
               (points swapped or converter dead)"
    }

    set zero_ideal [measure::ideal_code $zero_vin]
    set full_ideal [measure::ideal_code $full_vin]
    set gain [expr {($full_ideal - $zero_ideal) / ($full_mean - $zero_mean)}]
    set offset [expr {$zero_mean - $zero_ideal / $gain}]
    set gain_word [expr {round($gain * $unity)}]
    set offset_word [expr {round($offset)}]

    if {$gain_word < 1 || $gain_word > 65535} {
        error "gain word $gain_word (gain $gain) does not fit 1..65535"
    }
    if {$offset_word < $code_min || $offset_word > $code_max} {
        error "offset word $offset_word does not fit $code_min..$code_max"
    }

    return [dict create offset_word $offset_word gain_word $gain_word \
                zero_mean $zero_mean full_mean $full_mean gain $gain offset $offset \
                zero_ideal $zero_ideal full_ideal $full_ideal]
}

# LOGIC ARITHMETIC
# Rounding adds half and shifts, so exact halves go up (-1.5 gives -1), unlike round().
proc trim::apply {raw offset_word gain_word} {
    variable code_min
    variable code_max
    variable raw_min
    variable raw_max

    set raw [integer $raw]
    set offset_word [integer $offset_word]
    set gain_word [integer $gain_word]
    if {$raw < $raw_min || $raw > $raw_max} {
        error "raw $raw is outside $raw_min..$raw_max"
    }
    if {$offset_word < $code_min || $offset_word > $code_max} {
        error "offset word $offset_word is outside $code_min..$code_max"
    }
    if {$gain_word < 0 || $gain_word > 65535} {
        error "gain word $gain_word is outside 0..65535"
    }

    set rounded [expr {(($raw - $offset_word) * $gain_word + 16384) >> 15}]
    if {$rounded > $code_max} {
        return $code_max
    }
    if {$rounded < $code_min} {
        return $code_min
    }
    return $rounded
}

# RESULT FILE
proc trim::read_results {file} {
    set status [catch {
        set channel [open $file]
        try {read $channel} finally {close $channel}
    } text options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set text [lindex $code end]
        }
        error "cannot read $file: $text"
    }

    set voltages {}
    set codes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$file:$number: expected VIN CODE, got [llength $fields] fields"
        }
        lassign $fields vin_text code_text
        if {[catch {voltage $vin_text} vin]} {
            error "$file:$number: $vin"
        }
        if {[catch {integer $code_text} code]} {
            error "$file:$number: code $code"
        }

        set index [lsearch -real -exact $voltages $vin]
        if {$index < 0} {
            if {[llength $voltages] == 2} {
                error "$file:$number: third voltage $vin V after [join $voltages { and }] V"
            }
            lappend voltages $vin
            set index [expr {[llength $voltages] - 1}]
        }
        dict lappend codes $index $code
    }

    if {[llength $voltages] == 0} {
        error "$file: no conversions"
    }
    if {[llength $voltages] == 1} {
        error "$file: conversions at $vin V only, two voltages are needed"
    }
    set zero [expr {[lindex $voltages 0] < [lindex $voltages 1] ? 0 : 1}]
    set full [expr {1 - $zero}]
    return [dict create zero_vin [lindex $voltages $zero] zero_codes [dict get $codes $zero] \
                full_vin [lindex $voltages $full] full_codes [dict get $codes $full]]
}
