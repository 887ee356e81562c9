package require tcltest
namespace import ::tcltest::*

# The measure of benches/hold.sp, run by ngspice on series RLC circuits in place of the
# integrators. Each RLC has fn = 159 MHz and a known damping, so a step of it peaks at
# 1 + exp(-pi zeta / sqrt(1 - zeta^2)) of its settled value.

set directory [file dirname [file normalize [info script]]]
set bench [file join $directory .. benches hold.sp]

proc control_block {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no control block in $path"
    }
    return $block
}

# A step of amplitude (V) at time (ns) through an RLC of damping zeta
proc rlc {node time amplitude zeta} {
    set resistance [expr {200.0 * $zeta}]
    return [list \
        "v$node s$node 0 pwl(0 0 ${time}n 0 [expr {$time + 0.1}]n $amplitude)" \
        "r$node s$node l$node $resistance" \
        "l$node l$node $node 100n" \
        "c$node $node 0 10p"]
}

# y1p and y2p step in the differential window, y1n and y2n in the common-mode one
proc run_measure {circuit} {
    global bench
    set folder [makeDirectory hold_step_measure]
    set deck [file join $folder deck.sp]
    set file [open $deck w]
    puts $file "hold measure on RLC steps"
    puts $file [join $circuit \n]
    puts $file [control_block $bench]
    puts $file ".end"
    close $file
    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(peak_pct_\w+) = (\S+)} $line -> name value]} {
            dict set figures $name [format %.1f $value]
        }
    }
    return $figures
}

set circuit [concat \
    [rlc y1p 150 0.1 0.5] [rlc y1n 450 0.1 0.7] [rlc y2p 150 -0.2 0.3] [rlc y2n 450 0.2 1.0]]

# KNOWN ANSWERS
test peaks-known {zeta 0.5, 0.3, 0.7 and 1.0 peak at 116.3, 137.2, 104.6 and 100 %} -body {
    set figures [run_measure $circuit]
    list [dict get $figures peak_pct_y1dm] [dict get $figures peak_pct_y2dm] \
        [dict get $figures peak_pct_y1cm] [dict get $figures peak_pct_y2cm]
} -result {116.3 137.2 104.6 100.0}

test peaks-sign {a falling differential step and a rising one of the same damping read alike} -body {
    set rising [concat [rlc y1p 150 0.1 0.3] [rlc y1n 450 0.1 0.7] [rlc y2p 150 0.2 0.3] [rlc y2n 450 0.2 1.0]]
    set falling [concat [rlc y1p 150 -0.1 0.3] [rlc y1n 450 0.1 0.7] [rlc y2p 150 -0.2 0.3] [rlc y2n 450 0.2 1.0]]
    list [dict get [run_measure $rising] peak_pct_y1dm] [dict get [run_measure $falling] peak_pct_y1dm]
} -result {137.2 137.2}

# MISSING INPUT
test missing-node {without y2n no figure of the common mode of y2 is printed} -body {
    set figures [run_measure [concat [rlc y1p 150 0.1 0.5] [rlc y1n 450 0.1 0.7] [rlc y2p 150 -0.2 0.3]]]
    dict exists $figures peak_pct_y2cm
} -result 0

cleanupTests
