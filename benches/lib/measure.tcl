namespace eval measure {
    variable vref 1.5
    variable midscale 0.85
    variable full_code 32640
    variable result_bits 17
}

# A finite decimal number, as ngspice prints one; nan and inf are refused.
proc measure::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Values that ngspice prints as "name = value" or "name value"; every name asked for must be there once.
proc measure::values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![is_number $value]} {
            error "value of $name is not a number: '$value'"
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value for $name"
        }
    }
    return $found
}

# Signed result code from bit voltages, most significant bit first.
proc measure::code {voltages supply} {
    variable result_bits
    if {[llength $voltages] != $result_bits} {
        error "expected $result_bits result bits, got [llength $voltages]"
    }
    set code 0
    foreach voltage $voltages {
        if {![is_number $voltage]} {
            error "result bit is not a number: '$voltage'"
        }
        if {$voltage > 0.25 * $supply && $voltage < 0.75 * $supply} {
            error "result bit at $voltage V is neither 0 nor 1"
        }
        set code [expr {2 * $code + ($voltage >= 0.5 * $supply)}]
    }
    if {$code >= 1 << ($result_bits - 1)} {
        incr code [expr {-(1 << $result_bits)}]
    }
    return $code
}

proc measure::ideal_code {vin} {
    variable vref
    variable midscale
    variable full_code
    return [expr {($vin - $midscale) * $full_code / $vref}]
}

# Result minus the ideal code of the input, in mV at the input.
proc measure::error_mv {code vin} {
    variable vref
    variable full_code
    return [expr {($code - [ideal_code $vin]) * $vref / $full_code * 1000.0}]
}

# The value of largest magnitude, with its sign
proc measure::largest {values} {
    if {![llength $values]} {
        error "no values to compare"
    }
    set largest [lindex $values 0]
    foreach value $values {
        if {![is_number $value]} {
            error "not a number: '$value'"
        }
        if {abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}
