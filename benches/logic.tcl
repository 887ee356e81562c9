set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic: SIGNOFF_DIR is not set; run this bench through signoff"
    exit 2
}
set dir $env(SIGNOFF_DIR)
set started [clock milliseconds]

proc count {log label} {
    if {![regexp -line "^logic_bench: $label: (\\d+)\$" $log -> value]} {
        error "no '$label' line in the bench's output"
    }
    return $value
}

if {[catch {
    # COMPILE
    set sources [lmap file {benches/logic.sv model/artsig_model.sv rtl/artsig_logic.sv} {
        file join $root $file
    }]
    set program [file join $dir logic.vvp]
    exec iverilog -g2012 -s logic_bench -o $program {*}$sources 2>@1

    # SIMULATE
    # exec fails on a non-zero exit, which $fatal gives.
    set log [exec vvp -n $program 2>@1]
    set file [open [file join $dir logic.log] w]
    puts $file $log
    close $file
    puts $log

    if {![regexp -line {^logic_bench: finished$} $log]} {
        error "the bench did not reach its end"
    }
    set checks [count $log checks]
    set failures [count $log failures]
    set unknown [count $log "unknown after reset"]
    if {$checks == 0} {
        error "the bench made no checks"
    }
} message]} {
    puts stderr "logic: $message"
    exit 1
}

# FIGURES
puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts [format "logic bench wall time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
