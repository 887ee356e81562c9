source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable names {
        b1 a1 c1 a2 leak1 leak2 step1 step2 reset1 reset2
        comparator_offset noise_sample noise_conversion seed
    }
    variable folders 0
}

# PARAMETERS
proc model::check_value {name value} {
    variable names
    if {$name ni $names} {
        error "unknown parameter '$name'"
    }
    if {$name eq "seed"} {
        if {![string is entier -strict $value] || $value < -(1 << 31) || $value >= 1 << 31} {
            error "seed is not a 32-bit integer: '$value'"
        }
    } elseif {![measure::is_number $value]} {
        error "value of $name is not a finite number: '$value'"
    }
}

# An iverilog -P option for every parameter, at full precision.
proc model::defines {params} {
    set defines {}
    dict for {name value} $params {
        check_value $name $value
        if {$name eq "seed"} {
            set value [format %d $value]
        } else {
            set value [format %.10g $value]
        }
        lappend defines -P artsig_model_run.[string toupper $name]=$value
    }
    return $defines
}

proc model::read_params {file} {
    set channel [open $file r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> name value]} {
            error "$file:$number: expected 'name value', got '$line'"
        }
        if {[catch {check_value $name $value} message]} {
            error "$file:$number: $message"
        }
        if {[dict exists $params $name]} {
            error "$file:$number: $name is given twice"
        }
        dict set params $name $value
    }
    return $params
}

proc model::write_params {file params} {
    dict for {name value} $params {
        check_value $name $value
    }
    set channel [open $file w]
    try {
        dict for {name value} $params {
            puts $channel "$name $value"
        }
    } finally {
        close $channel
    }
}

# RUNS
proc model::fresh_folder {} {
    variable folders
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    } else {
        set base /tmp
    }
    while {[file exists [set folder [file join $base artsig_model_[pid]_[incr folders]]]]} {}
    file mkdir $folder
    return $folder
}

proc model::compile {params simulation} {
    variable root
    set sources [list \
        [file join $root model artsig_model_run.sv] \
        [file join $root model artsig_model.sv] \
        [file join $root rtl artsig_logic.sv]]
    set command [list iverilog -g2012 -Wall -s artsig_model_run {*}[defines $params] -o $simulation {*}$sources]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "model compilation failed: $output"
    }
}

proc model::simulate {simulation inputs_file offset gain} {
    set failed [catch {exec vvp -n $simulation +inputs=$inputs_file +offset=$offset +gain=$gain 2>@1} output]
    if {[regexp -line {^model: error.*$} $output line]} {
        error "model run failed: $line"
    }
    if {$failed} {
        error "model run failed: $output"
    }
    return $output
}

# One dict a conversion from the runner's printout, checked against the inputs asked for.
proc model::parse {output inputs} {
    set conversions {}
    set total ""
    foreach line [split [string trimright $output \n] \n] {
        if {[regexp {^model: (\d+) conversions$} $line -> total]} {
            continue
        }
        set fields {vin result y1_min y1_max y2_min y2_max}
        set pattern {^conversion (\d+) vin (\S+) result (-?\d+) y1_min (\S+) y1_max (\S+) y2_min (\S+) y2_max (\S+)$}
        if {![regexp $pattern $line -> index {*}$fields]} {
            error "garbled line from the model run: '$line'"
        }
        foreach field $fields {
            if {![measure::is_number [set $field]]} {
                error "garbled line from the model run: '$line'"
            }
        }
        if {$index != [llength $conversions]} {
            error "conversion $index is out of order"
        }
        if {$index >= [llength $inputs]} {
            error "conversion $index has no input"
        }
        set asked [lindex $inputs $index]
        if {abs($vin - $asked) > 1e-6} {
            error "conversion $index ran at $vin V instead of $asked V"
        }
        set conversion [dict create]
        foreach field $fields {
            dict set conversion $field [set $field]
        }
        lappend conversions $conversion
    }

    if {$total eq ""} {
        error "the model run did not finish"
    }
    if {[llength $conversions] != [llength $inputs] || $total != [llength $inputs]} {
        error "expected [llength $inputs] conversions, got [llength $conversions]"
    }
    return $conversions
}

proc model::convert {params inputs args} {
    if {[llength $args] % 2} {
        error "options come in pairs: $args"
    }
    set options [dict create -offset 0 -gain 32768 -dir ""]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option '$option', expected -offset, -gain or -dir"
        }
        dict set options $option $value
    }
    set offset [dict get $options -offset]
    set gain [dict get $options -gain]
    if {![string is entier -strict $offset] || $offset < -65536 || $offset > 65535} {
        error "offset is not a 17-bit signed word: '$offset'"
    }
    if {![string is entier -strict $gain] || $gain < 0 || $gain > 65535} {
        error "gain is not a 16-bit word: '$gain'"
    }
    if {[llength $inputs] == 0} {
        error "no inputs to convert"
    }
    foreach vin $inputs {
        if {![measure::is_number $vin]} {
            error "input is not a voltage: '$vin'"
        }
    }
    defines $params

    set folder [dict get $options -dir]
    set fresh [expr {$folder eq ""}]
    if {$fresh} {
        set folder [fresh_folder]
    } else {
        file mkdir $folder
    }

    try {
        set simulation [file join $folder artsig_model_run.vvp]
        set inputs_file [file join $folder inputs.txt]
        compile $params $simulation

        set channel [open $inputs_file w]
        foreach vin $inputs {
            puts $channel [format %.10g $vin]
        }
        close $channel

        return [parse [simulate $simulation $inputs_file $offset $gain] $inputs]
    } finally {
        if {$fresh} {
            file delete -force $folder
        }
    }
}
