# Runs benches/conversion.sp at the corner that signoff sets, and prints error_mv and idd_ma.
# Beside it, block runs at the same corner give the real-number model its parameters, and the
# model's untrimmed result at the same input gives delta_mv.
# ARTSIG_VIN sets another input voltage (default 0.85 V, the mid-scale of the binding rows).

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure fit model hold} {
    source [file join $root benches lib $library.tcl]
}

foreach name {SIGNOFF_DIR SIGNOFF_VDDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "conversion: $name is not set; run this bench through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vddd $env(SIGNOFF_VDDD)
set vin 0.85
if {[info exists env(ARTSIG_VIN)]} {
    set vin $env(ARTSIG_VIN)
}

# Cycle 0 starts at 7.5 us and the result is out 128 us later, at the rise after cycle 255.
# ARTSIG_CYCLES stops the run after that many cycles, to time a slice of the deck.
set start_us 7.5
set end_us [expr {$start_us + 128.0}]
set stop [format %.3fu [expr {$end_us + 0.15}]]
set slice 0
if {[info exists env(ARTSIG_CYCLES)]} {
    set slice $env(ARTSIG_CYCLES)
    set stop [format %.3fu [expr {$start_us + 0.5 * $slice}]]
}

# LOGIC
# ngspice lowercases the deck, so the compiled logic is named relative to the run folder,
# where ngspice starts, rather than by a path that may hold capitals.
exec iverilog -g2012 -o [file join $dir artsig_logic.vvp] [file join $root rtl artsig_logic.sv]

# CMFB NODES
# An extracted integrator is flat, so its inner nets are named xota_cmc rather than xota.cmc.
set file [open [file join $dir cells.spice]]
set cells [read $file]
close $file
if {[catch {hold::cmc_nodes $cells} nodes]} {
    puts stderr "conversion: $nodes"
    exit 2
}
foreach stage {1 2} {
    set cmc($stage) [dict get $nodes $stage]
}

# PHASE ENDS
# CLK rises at the start + k 500 ns and falls 250 ns later.
set ends {}
set phase_ends {}
if {!$slice} {
    for {set edge 1} {$edge <= 512} {incr edge} {
        set time [format %.3fu [expr {$start_us + 0.25 * $edge - 0.003}]]
        lappend ends y1_end$edge y2_end$edge
        lappend phase_ends "meas tran y1_end$edge find y1 at=$time" "meas tran y2_end$edge find y2 at=$time"
    }
}

# DECK
set file [open [file join $root benches conversion.sp]]
set deck [read $file]
close $file
set deck [string map [list @PDK_ROOT@ $env(PDK_ROOT) @VIN@ $vin @VVP@ artsig_logic.vvp @TSTOP@ $stop \
    @START@ ${start_us}u @END@ ${end_us}u @READ@ [format %.3fu [expr {$end_us + 0.1}]] @CMC1@ $cmc(1) @CMC2@ $cmc(2) \
    @PHASE_ENDS@ [join $phase_ends \n]] $deck]

# OPERATING POINT
if {[catch {
    set log [hold::operating_point $dir operating_point [string map {@HOLD@ {}} $deck]]
    if {![regexp -line {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> hold_cpu]} {
        error "no analysis time in the log of the operating point"
    }
} message]} {
    puts stderr "conversion: $message"
    exit 1
}
set file [open [file join $dir conversion.cir] w]
puts -nonewline $file [string map {@HOLD@ {.include operating_point.spice}} $deck]
close $file

# RUN
# The conversion runs in the background while the block runs for the model take their turn, so
# they do not lengthen the slowest conversion. The shell writes the log, so the pipe stays
# empty, and closing the pipe waits for ngspice.
set started [clock milliseconds]
cd $dir
set conversion [open [list | sh -c {exec ngspice -b conversion.cir > conversion.log 2>&1 < /dev/null}] r]
if {!$slice} {
    set fitted [catch {
        set parameters [fit::block_runs $root $dir fit $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) 0]
    } fit_message]
}
set status [catch {close $conversion} message]
set file [open [file join $dir conversion.log]]
set log [read $file]
close $file
if {$status} {
    puts stderr "conversion: ngspice failed: $message"
    exit 1
}
# With every block node held, any stepping means that KLU missed the operating point handed to it.
set patterns {{(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)unable to open} {(?i)mismatched xspice/co-simulator}
    {(?i)stepping failed} {(?i)transient op started} {(?i)cannot create a new element}}
if {!$slice} {
    lappend patterns {(?i)^\s*error} {(?i)^(?!\s*warning).*failed}
}
foreach pattern $patterns {
    if {[regexp -line $pattern $log line]} {
        puts stderr "conversion: ngspice reported: $line"
        exit 1
    }
}

# KLU's operating point against the default solver's, which wrnodev hands over to 6 digits
if {[catch {hold::check $dir $log} hold_difference]} {
    puts stderr "conversion: $hold_difference"
    exit 1
}

# SLICE
# The measures of the whole conversion fail on a slice, so only the run itself is checked.
if {$slice} {
    foreach {name label} {cpu {Total analysis time \(seconds\)} iterations {Transient iterations} points {Transient timepoints}} {
        if {![regexp -line "$label = (\[0-9.eE+-\]+)" $log -> $name]} {
            puts stderr "conversion: no '$label' in the log of the slice"
            exit 1
        }
    }
    puts [format "slice of %d cycles: %.1f CPU-s, %.2f CPU-s per simulated us, %d Newton iterations, %d time points, %.1f CPU-s before it for the operating point" \
        $slice $cpu [expr {$cpu / ($start_us + 0.5 * $slice)}] $iterations $points $hold_cpu]
    exit 0
}

# FIGURES
set bits {}
for {set index 16} {$index >= 0} {incr index -1} {
    lappend bits r${index}_v
}
if {[catch {
    set values [measure::values $log [list idd_a iref_a y1_max y1_min y2_max y2_min done_v {*}$bits {*}$ends]]
    foreach signal {y1 y2} {
        set settled [lmap name $ends {
            if {![string match ${signal}_* $name]} continue
            dict get $values $name
        }]
        dict set values ${signal}_end_max [tcl::mathfunc::max {*}$settled]
        dict set values ${signal}_end_min [tcl::mathfunc::min {*}$settled]
    }
    if {![regexp -line {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]} {
        error "no analysis time in the log"
    }
    if {[dict get $values done_v] < 0.75 * $vddd} {
        error "done is low when the result is read, so the result is stale"
    }
    set levels {}
    foreach bit $bits {
        lappend levels [dict get $values $bit]
    }
    set code [measure::code $levels $vddd]
} message]} {
    puts stderr "conversion: $message"
    exit 1
}

# MODEL
# Untrimmed and without noise, since the transistors are silent in a transient
if {$fitted} {
    puts stderr "conversion: block runs for the model: $fit_message"
    exit 1
}
if {[catch {
    set parameters [dict merge [dict remove $parameters residual1 residual2] {noise_sample 0 noise_conversion 0}]
    set model_code [dict get [lindex [model::convert $parameters [list $vin] -dir [file join $dir model]] 0] result]
} message]} {
    puts stderr "conversion: model: $message"
    exit 1
}

set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "input %.4f V, result code %d, ideal code %.2f, model code %d, wall time %.0f s" \
    $vin $code [measure::ideal_code $vin] $model_code $seconds]
puts [format "model: b1 %.6f a1 %.6f c1 %.6f a2 %.6f leak1 %.3e step1 %.4f mV" \
    {*}[lmap name {b1 a1 c1 a2 leak1} {dict get $parameters $name}] [expr {1000 * [dict get $parameters step1]}]]
puts [format "peak y1 %.3f V and %.3f V, peak y2 %.3f V and %.3f V differential" \
    [dict get $values y1_max] [dict get $values y1_min] [dict get $values y2_max] [dict get $values y2_min]]
puts [format "settled y1 %.3f V and %.3f V, settled y2 %.3f V and %.3f V differential, at the phase ends" \
    [dict get $values y1_end_max] [dict get $values y1_end_min] [dict get $values y2_end_max] [dict get $values y2_end_min]]
puts [format "VREF current %.3f uA" [expr {-1e6 * [dict get $values iref_a]}]]
puts [format "ngspice analysis time %.0f CPU-s, %.1f CPU-s of it for the operating point" [expr {$cpu + $hold_cpu}] $hold_cpu]
puts [format "operating point of the KLU run within %.2g V of the default solver's at every node" $hold_difference]
puts [format "error_mv = %.4f" [measure::error_mv $code $vin]]
puts [format "idd_ma = %.4f" [expr {-1e3 * [dict get $values idd_a]}]]
puts [format "iref_ua = %.4f" [expr {-1e6 * [dict get $values iref_a]}]]
puts [format "delta_mv = %.4f" [expr {[measure::error_mv $model_code $vin] - [measure::error_mv $code $vin]}]]
