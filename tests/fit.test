package require tcltest
namespace import ::tcltest::*

set directory [file dirname [file normalize [info script]]]
source [file join $directory .. benches lib fit.tcl]

# A log of readings made by the model's own update, with the bits and inputs of the fit deck
proc synthetic_log {parameters} {
    set lines {}
    foreach run $fit::runs number {0 1} {
        lassign $run vin bits
        set y1 [dict get $parameters reset1]
        set y2 [dict get $parameters reset2]
        lappend lines "y1_${number}_0 = $y1" "y2_${number}_0 = $y2"
        foreach bit $bits k [fit::iota [llength $bits]] {
            set v [expr {$bit ? 1.0 : -1.0}]
            set next [expr {(1 - [dict get $parameters leak1]) * $y1 + [dict get $parameters b1] * ($vin - 0.85)
                - [dict get $parameters a1] * 1.5 * $v + [dict get $parameters step1]}]
            set y2 [expr {(1 - [dict get $parameters leak2]) * $y2 + [dict get $parameters c1] * $y1
                - [dict get $parameters a2] * 1.5 * $v + [dict get $parameters step2]}]
            set y1 $next
            lappend lines [format "y1_%d_%d = %.15e" $number [expr {$k + 1}] $y1]
            lappend lines [format "y2_%d_%d = %.15e" $number [expr {$k + 1}] $y2]
        }
    }
    return [join $lines \n]
}

proc rounded {parameters names} {
    lmap name $names {format %.6g [dict get $parameters $name]}
}

set known {b1 0.3012 a1 0.2991 c1 0.5021 a2 0.2987 leak1 2e-4 leak2 -9e-4
    step1 1.5e-4 step2 -3e-5 reset1 1e-3 reset2 -2e-3}
set names {b1 a1 c1 a2 leak1 leak2 step1 step2 reset1 reset2}

# KNOWN ANSWERS
test parameters-known {readings made by known parameters give them back} -body {
    rounded [fit::parameters [fit::samples [synthetic_log $known]]] $names
} -result {0.3012 0.2991 0.5021 0.2987 0.0002 -0.0009 0.00015 -3e-05 0.001 -0.002}

test parameters-residual {exact readings leave no residual} -body {
    set fitted [fit::parameters [fit::samples [synthetic_log $known]]]
    expr {[dict get $fitted residual1] < 1e-12 && [dict get $fitted residual2] < 1e-12}
} -result 1

test parameters-signs {an input gain and DAC gain of the other sign come back with that sign} -body {
    set flipped [dict merge $known {b1 -0.3 a1 -0.3}]
    rounded [fit::parameters [fit::samples [synthetic_log $flipped]]] {b1 a1}
} -result {-0.3 -0.3}

test parameters-runs-apart {a step at 1.5 V is not mistaken for one at 0.2 V} -body {
    # A larger input gain and a smaller constant step give the same step at 1.5 V but not at 0.2 V.
    set other [dict merge $known {b1 0.31 step1 -0.00435}]
    rounded [fit::parameters [fit::samples [synthetic_log $other]]] {b1 step1}
} -result {0.31 -0.00435}

test solve-known {two equations in two unknowns} -body {
    lmap value [fit::solve {{1 2} {3 4}} {5 6}] {format %.6f $value}
} -result {-4.000000 4.500000}

test solve-least-squares {three points on a line with a known fit} -body {
    lmap value [fit::solve {{0 1} {1 1} {2 1}} {0 1 3}] {format %.6f $value}
} -result {1.500000 -0.166667}

test residual-worst-either-order {the worst residual is found wherever it stands} -body {
    list [fit::worst_residual {{1} {1} {1}} {1 1.5 0.8} {1}] [fit::worst_residual {{1} {1} {1}} {0.8 1.5 1} {1}] \
        [fit::worst_residual {{1} {1}} {0.4 1.2} {1}]
} -result {0.5 0.5 0.6}

# DECK
set template [fit::text [file join $directory .. benches fit.sp]]
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set env(PDK_ROOT) /kit
set deck [fit::deck $template head.spice cells.spice xint1.xota_ xint1.xota_xcmfb_ 5]

test deck-placeholders {every placeholder is filled} -body {
    regexp {@[A-Z0-9]+@} $deck
} -result 0

test deck-runs {two transients, the second at 1.5 V} -body {
    list [regexp -all -line {^tran } $deck] [regexp -line {^alterparam vin_level=1.5$} $deck] \
        [regexp -all -line {^meas tran y[12]_[01]_\d+ find } $deck]
} -result {2 1 40}

test deck-read-times {the last reading is late in p1 of cycle 9 of the conversion} -body {
    regexp -line {^meas tran y1_1_9 find y1 at=(\S+)$} $deck -> time
    set time
} -result 5730n

test deck-reset {RST is released at the CLK fall of the first cycle of the conversion} -body {
    regexp -line {^vreset reset_source 0 pwl\((.*)\)$} $deck -> points
    set points
} -result {0n {vddd} 1251n {vddd} 1252n 0}

test deck-clock {the integrators take every phase from the clock generator, driven through kit buffers} -body {
    list [regexp -all -line {^v\S+ \S+ 0 pulse\(} $deck] \
        [regexp -line {^xclk_buffer clk clk_source vddd 0 sg13g2_buf_4$} $deck] \
        [regexp -line {^xrst_buffer rst reset_source vddd 0 sg13g2_buf_1$} $deck] \
        [regexp -line {^xclockgen vdd vss vddd clk rst p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb p1c clockgen$} $deck] \
        [regexp -line {^\.include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice$} $deck]
} -result {1 1 1 1 1}

test deck-no-kit {a deck without PDK_ROOT fails, since the kit buffers need the kit} -body {
    unset env(PDK_ROOT)
    fit::deck $template head.spice cells.spice xint1.xota_ xint1.xota_xcmfb_ 5
} -cleanup {
    set env(PDK_ROOT) /kit
} -returnCodes error -result {fit: PDK_ROOT is not set, so the kit's standard cells cannot be found}

test deck-ota1-names {the inner nets of OTA1 take the netlist's prefix} -body {
    list [regexp {lcmfb1 cmset1 xint1.xota_cmc } $deck] [regexp {v\(xint1.xota_xcmfb_ybp\)} $deck]
} -result {1 1}

test prefixes-extracted {a flat integrator1 names its nets with underscores} -body {
    fit::ota1_prefixes ".subckt integrator1 a b\nc1 xota_cmc 0 1f\n.ends" xint1
} -result {xint1.xota_ xint1.xota_xcmfb_}

test prefixes-schematic {a schematic integrator1 has the OTA below it} -body {
    fit::ota1_prefixes ".subckt ota1 a b\n.ends\n" xdut
} -result {xdut.xota. xdut.xota.xcmfb.}

test prefixes-missing {a netlist without OTA1 fails} -body {
    fit::ota1_prefixes ".subckt bias a b\n.ends\n" xint1
} -returnCodes error -result {fit: no cmc node of OTA1 in the netlist of the cells}

if {$kit eq ""} {
    unset env(PDK_ROOT)
} else {
    set env(PDK_ROOT) $kit
}

# TRIM CONDITIONS
set header "* slow sample 3\n.lib models.lib mos_ss_mismatch\n.option seed=3 reltol=1e-4\n.temp -20\n.param vdd=3.0\n.param vddd=1.08"

test trim-header {the trim header keeps models and seed at 3.3 V and 27 C} -body {
    fit::trim_header $header
} -result "* slow sample 3\n.lib models.lib mos_ss_mismatch\n.option seed=3 reltol=1e-4\n.temp 27\n.param vdd=3.3\n.param vddd=1.2"

test trim-header-missing {a header without a temperature fails} -body {
    fit::trim_header [string map {".temp -20\n" ""} $header]
} -returnCodes error -match glob -result {fit: the header has no single line for *temp*}

# MISSING OR GARBLED INPUT
test samples-missing {a missing reading fails} -body {
    fit::samples [string map {"y2_1_9 =" "y2_1_9x ="} [synthetic_log $known]]
} -returnCodes error -result {no value for y2_1_9}

test samples-garbled {a reading that is not a number fails} -body {
    fit::samples [regsub -line {^y1_0_4 = .*$} [synthetic_log $known] {y1_0_4 = nan}]
} -returnCodes error -match glob -result {value of y1_0_4 is not a number*}

test operating-point-fallback {a transient in place of the operating point fails the run} -body {
    fit::check_operating_point fit_steps "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
} -returnCodes error -result {fit_steps: the operating point fell back to a transient}

test operating-point-gmin {an operating point found by gmin stepping passes} -body {
    fit::check_operating_point fit_steps "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
} -result {}

test solve-singular {equations that do not fix every unknown fail} -body {
    fit::solve {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {fit: the equations do not determine unknown *}

test solve-short {fewer equations than unknowns fail} -body {
    fit::solve {{1 2 3}} {1}
} -returnCodes error -result {fit: 1 equations for 3 unknowns}

test largest-either-order {the value of largest magnitude keeps its sign, wherever it stands} -body {
    list [measure::largest {0.2 -0.7 0.5}] [measure::largest {0.5 -0.7 0.2}] [measure::largest {-0.3 0.6}]
} -result {-0.7 -0.7 0.6}

test largest-garbled {a value that is not a number fails} -body {
    measure::largest {0.2 nan}
} -returnCodes error -result {not a number: 'nan'}

cleanupTests
