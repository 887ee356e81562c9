# Two conversions back to back on the deck of benches/conversion.sp with START tied high: the
# first at VIN = VDD, the second at ARTSIG_VIN (default 0.2 V). The input source steps from VDD
# to ARTSIG_VIN just after ADVANCE rises in the last cycle of the first conversion.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure hold} {
    source [file join $root benches lib $library.tcl]
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        puts stderr "overrange: $name is not set; run this bench through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vddd $env(SIGNOFF_VDDD)
set vin 0.2
if {[info exists env(ARTSIG_VIN)]} {
    set vin $env(ARTSIG_VIN)
}

# TIMING
# Cycle 0 of the first conversion starts at 7.5 us. With START high the second conversion
# begins at the rise after cycle 255, so its result is out 128 us after the first one.
# ADVANCE rises with CLK at the start of cycle 255, and the source steps 10 ns later.
set start_us 7.5
set first_end_us [expr {$start_us + 128.0}]
set second_end_us [expr {$first_end_us + 128.0}]
set advance_us [expr {$start_us + 0.5 * 255}]
set switch_us [expr {$advance_us + 0.010}]
set stop [format %.3fu [expr {$second_end_us + 0.15}]]

# LOGIC
exec iverilog -g2012 -o [file join $dir artsig_logic.vvp] [file join $root rtl artsig_logic.sv]

# CMFB NODES
# The deck's .ic holds the CMFB gates; the names follow the netlist, as in benches/conversion.tcl.
set file [open [file join $dir cells.spice]]
set cells [read $file]
close $file
if {[catch {hold::cmc_nodes $cells} nodes]} {
    puts stderr "overrange: $nodes"
    exit 2
}
foreach stage {1 2} {
    set cmc($stage) [dict get $nodes $stage]
}

# DECK
# The conversion deck with its input source stepped, ADVANCE brought out, and the result read
# at the end of both conversions.
set file [open [file join $root benches conversion.sp]]
set deck [read $file]
close $file
set source "vin_source vin_board 0 {vin}"
if {[string first $source $deck] < 0} {
    puts stderr "overrange: the conversion deck has no line '$source'"
    exit 2
}
set stepped [format "vin_source vin_board 0 pwl(0 {vdd} %.4fu {vdd} %.4fu {vin})" $switch_us [expr {$switch_us + 0.001}]]
set advance "abridge_advance \[d_advance\] \[advance\] from_logic"
set deck [string map [list $source "$stepped\n$advance"] $deck]

set bits {}
for {set index 16} {$index >= 0} {incr index -1} {
    lappend bits r$index
}
set reads {}
foreach {label time} [list first $first_end_us second $second_end_us] {
    set at [format %.3fu [expr {$time + 0.1}]]
    lappend reads "meas tran ${label}_done find v(done) at=$at"
    foreach bit $bits {
        lappend reads "meas tran ${label}_$bit find v($bit) at=$at"
    }
}
lappend reads "meas tran advance_rise when v(advance)=[expr {$vddd / 2}] rise=1"
lappend reads "meas tran vin_first find v(vin) at=[format %.3fu [expr {$advance_us - 0.3}]]"
lappend reads "meas tran vin_second find v(vin) at=[format %.3fu [expr {$advance_us + 0.1}]]"

# The conversion deck's own reads of the first result stay, at the same time as the first of ours.
set deck [string map [list @PDK_ROOT@ $env(PDK_ROOT) @VIN@ $vin @VVP@ artsig_logic.vvp @TSTOP@ $stop \
    @START@ ${start_us}u @END@ [format %.3fu $second_end_us] @READ@ [format %.3fu [expr {$first_end_us + 0.1}]] \
    @CMC1@ $cmc(1) @CMC2@ $cmc(2) @PHASE_ENDS@ [join $reads \n]] $deck]
set deck [string map [list "save vdd#branch" "save advance vin vdd#branch"] $deck]

# OPERATING POINT
if {[catch {hold::operating_point $dir operating_point [string map {@HOLD@ {}} $deck]} message]} {
    puts stderr "overrange: $message"
    exit 1
}
set file [open [file join $dir overrange.cir] w]
puts -nonewline $file [string map {@HOLD@ {.include operating_point.spice}} $deck]
close $file

# RUN
cd $dir
if {[catch {exec sh -c {exec ngspice -b overrange.cir > overrange.log 2>&1 < /dev/null}} message]} {
    puts stderr "overrange: ngspice failed: $message"
    exit 1
}
set file [open [file join $dir overrange.log]]
set log [read $file]
close $file
foreach pattern {{(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)unable to open}
        {(?i)mismatched xspice/co-simulator} {(?i)stepping failed} {(?i)transient op started}
        {(?i)cannot create a new element} {(?i)^\s*error} {(?i)^(?!\s*warning).*failed}} {
    if {[regexp -line $pattern $log line]} {
        puts stderr "overrange: ngspice reported: $line"
        exit 1
    }
}

# KLU's operating point against the default solver's, which wrnodev hands over to 6 digits
if {[catch {hold::check $dir $log} hold_difference]} {
    puts stderr "overrange: $hold_difference"
    exit 1
}

# FIGURES
set names {advance_rise vin_first vin_second}
foreach label {first second} {
    lappend names ${label}_done
    foreach bit $bits {
        lappend names ${label}_$bit
    }
}
if {[catch {
    set values [measure::values $log $names]
    set advance_rise [expr {1e6 * [dict get $values advance_rise]}]
    if {$advance_rise < $advance_us - 0.005 || $advance_rise > $switch_us} {
        error [format "ADVANCE rose at %.4f us, not in the 5 ns before the input steps at %.4f us" $advance_rise $switch_us]
    }
    foreach label {first second} {
        if {[dict get $values ${label}_done] < 0.75 * $vddd} {
            error "done is low when the $label result is read"
        }
        set code($label) [measure::code [lmap bit $bits {dict get $values ${label}_$bit}] $vddd]
    }
    if {![regexp -line {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]} {
        error "no analysis time in the log"
    }
} message]} {
    puts stderr "overrange: $message"
    exit 1
}

puts [format "input %.3f V then %.4f V, ADVANCE at %.4f us, input stepped at %.4f us" $vdd $vin $advance_rise $switch_us]
puts [format "pin voltage %.4f V before ADVANCE and %.4f V 100 ns after it" [dict get $values vin_first] [dict get $values vin_second]]
puts [format "first code %d, second code %d, ideal code of the second %.2f" $code(first) $code(second) [measure::ideal_code $vin]]
puts [format "ngspice analysis time %.0f CPU-s, operating point of the KLU run within %.2g V of the default solver's" $cpu $hold_difference]
puts "first_code = $code(first)"
puts "second_code = $code(second)"
puts [format "second_error_mv = %.4f" [measure::error_mv $code(second) $vin]]
