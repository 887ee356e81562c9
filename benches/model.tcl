# Bench model: the real-number model with parameters from block runs at the corner and sample,
# trimmed at 3.3 V and 27 C as a production tester trims it, and converted over the input range.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure fit model trim} {
    source [file join $root benches lib $library.tcl]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set; run this bench through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set seed 0
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}
set started [clock milliseconds]

if {[catch {
    # BLOCK RUNS
    # The trim is made once, at 3.3 V and 27 C on the same process corner and mismatch sample.
    # Where the corner itself is at those conditions, its runs serve for both.
    set cells $env(SIGNOFF_NETLIST)
    set corner [fit::block_runs $root $dir corner $env(SIGNOFF_HEADER) $cells]
    if {$env(SIGNOFF_VDD) == 3.3 && $env(SIGNOFF_TEMP) == 27} {
        set production $corner
    } else {
        set header [file join $dir trim_header.spice]
        set file [open $header w]
        puts $file [fit::trim_header [fit::text $env(SIGNOFF_HEADER)]]
        close $file
        set production [fit::block_runs $root $dir trim $header $cells]
    }
    foreach name {corner production} {
        set $name [dict remove [set $name] residual1 residual2]
        dict set $name seed [expr {1000 + $seed}]
    }
    model::write_params [file join $dir parameters.txt] $corner
    model::write_params [file join $dir trim_parameters.txt] $production

    # TRIM
    set zero 0.2
    set full 1.5
    set inputs [concat [lrepeat 8 $zero] [lrepeat 8 $full]]
    set codes [lmap conversion [model::convert $production $inputs -dir [file join $dir trim]] {
        dict get $conversion result
    }]
    set words [trim::words $zero [lrange $codes 0 7] $full [lrange $codes 8 15]]
    set offset_word [dict get $words offset_word]
    set gain_word [dict get $words gain_word]

    # TRIMMED CONVERSIONS
    # Every 50 mV over the input range, back to back, each with its own draw of the noise
    set inputs {}
    for {set step 0} {$step <= 26} {incr step} {
        lappend inputs [expr {0.2 + 0.05 * $step}]
    }
    set conversions [model::convert $corner $inputs -offset $offset_word -gain $gain_word \
        -dir [file join $dir sweep]]
    set errors {}
    set y1 {}
    set y2 {}
    foreach conversion $conversions {
        lappend errors [measure::error_mv [dict get $conversion result] [dict get $conversion vin]]
        lappend y1 [dict get $conversion y1_min] [dict get $conversion y1_max]
        lappend y2 [dict get $conversion y2_min] [dict get $conversion y2_max]
    }
    set worst [measure::largest $errors]
    set y1_peak [measure::largest $y1]
    set y2_peak [measure::largest $y2]

    # UNTRIMMED CONVERSIONS
    # Without noise, since the transistors are silent in a transient
    set quiet [dict merge $corner {noise_sample 0 noise_conversion 0}]
    set untrimmed [model::convert $quiet {0.2 0.85 1.5} -dir [file join $dir untrimmed]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# FIGURES
foreach {label parameters} [list corner $corner trim $production] {
    puts [format "%s: b1 %.6f a1 %.6f c1 %.6f a2 %.6f leak1 %.3e leak2 %.3e" $label \
        {*}[lmap name {b1 a1 c1 a2 leak1 leak2} {dict get $parameters $name}]]
    puts [format "%s: step1 %.4f mV step2 %.4f mV reset1 %.4f mV reset2 %.4f mV threshold %.3f mV" $label \
        {*}[lmap name {step1 step2 reset1 reset2 comparator_offset} {expr {1000 * [dict get $parameters $name]}}]]
    puts [format "%s: noise %.1f uV a sample, %.1f uV held for a conversion" $label \
        [expr {1e6 * [dict get $parameters noise_sample]}] [expr {1e6 * [dict get $parameters noise_conversion]}]]
}
puts [format "trim words: offset %d, gain %d (%.6f), from means %.3f at %.1f V and %.3f at %.1f V" \
    $offset_word $gain_word [expr {$gain_word / 32768.0}] \
    [dict get $words zero_mean] $zero [dict get $words full_mean] $full]
foreach conversion $untrimmed {
    puts [format "untrimmed %.2f V: code %d, error %.4f mV" [dict get $conversion vin] \
        [dict get $conversion result] [measure::error_mv [dict get $conversion result] [dict get $conversion vin]]]
}
puts [format "offset_mv = %.4f" [expr {1000 * [dict get $corner step1] / [dict get $corner b1]}]]
puts [format "trim_offset_mv = %.4f" [expr {1000 * [dict get $production step1] / [dict get $production b1]}]]
puts [format "y1_peak_v = %.4f" $y1_peak]
puts [format "y2_peak_v = %.4f" $y2_peak]
foreach index {0 2} {
    set conversion [lindex $untrimmed $index]
    puts [format "untrimmed_end_mv = %.4f" [measure::error_mv [dict get $conversion result] [dict get $conversion vin]]]
}
puts [format "trimmed error of largest magnitude %.4f mV" $worst]
puts [format "worst_error_mv = %.4f" [expr {abs($worst)}]]
puts [format "model bench wall time %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
