source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval fit {
    variable vref 1.5
    variable midscale 0.85
    variable period_ns 500
    variable read_ns 230   ;# late in p1, where both integrators hold
    variable reset_cycles 2

    # Bits of the ideal loop from reset, one list an input. Both keep y1 and y2 inside
    # their swing, and the 1.5 V run takes y1 to +1.05 V and the 0.2 V run to -0.92 V.
    variable runs {
        {0.2 {1 0 0 0 1 0 1 0 0}}
        {1.5 {1 0 0 1 1 1 1 1 0}}
    }
}

# A PWL list from {time_ns value} pairs
proc fit::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words [format %gn $time] $value
    }
    return [join $words " "]
}

# RST is high through the reset cycles and falls at the CLK fall of the first cycle of the
# conversion, so the clock generator resets the integrators in every p1 up to and including it.
proc fit::reset_points {} {
    variable period_ns
    variable reset_cycles
    set fall [expr {$reset_cycles * $period_ns + $period_ns / 2 + 1}]
    return [list 0 "{vddd}" $fall "{vddd}" [expr {$fall + 1}] 0]
}

# The bit holds +1 through the reset cycles, then takes b0, b1 ... 20 ns after the CLK rise of
# each cycle, early in p1.
proc fit::bit_points {count invert} {
    variable period_ns
    variable reset_cycles
    set points [list 0 [lindex [list "{vdd}" 0] $invert]]
    for {set k 0} {$k < $count} {incr k} {
        set change [expr {($reset_cycles + $k) * $period_ns + 20}]
        set level [lindex [list "{b$k*vdd}" "{(1-b$k)*vdd}"] $invert]
        lappend points $change [lindex $points end] [expr {$change + 2}] $level
    }
    return $points
}

proc fit::read_time {k} {
    variable period_ns
    variable reset_cycles
    variable read_ns
    return [expr {($reset_cycles + $k) * $period_ns + $read_ns}]
}

# Deck of both runs. ota1 and cmfb1 (ota2 and cmfb2) are the prefixes of the inner nets of
# OTA1 (OTA2) and its CMFB, which differ between the schematic and the flat extracted netlist.
proc fit::deck {template header cells ota1 cmfb1 max_step_ns {ota2 xint2.xota.} {cmfb2 xint2.xota.xcmfb.}} {
    variable runs
    variable reset_cycles
    variable period_ns
    set count [llength [lindex $runs 0 1]]
    set stop [expr {[read_time $count] + 10}]

    set parameters {}
    foreach bit [lindex $runs 0 1] index [iota $count] {
        lappend parameters "b$index=$bit"
    }
    set control {}
    foreach run $runs number [iota [llength $runs]] {
        lassign $run vin bits
        if {[llength $bits] != $count} {
            error "fit: every run needs $count bits"
        }
        if {$number > 0} {
            lappend control "alterparam vin_level=$vin"
            foreach bit $bits index [iota $count] {
                lappend control "alterparam b$index=$bit"
            }
            lappend control reset
        }
        lappend control [format "tran 1n %gn 0 %gn" $stop $max_step_ns]
        lappend control "let y1 = v(y1p) - v(y1n)" "let y2 = v(y2p) - v(y2n)"
        for {set k 0} {$k <= $count} {incr k} {
            set time [read_time $k]
            lappend control [format "meas tran y1_%d_%d find y1 at=%gn" $number $k $time]
            lappend control [format "meas tran y2_%d_%d find y2 at=%gn" $number $k $time]
        }
    }

    return [string map [list \
        @HEADER@ $header @CELLS@ $cells @VIN@ [lindex $runs 0 0] \
        @BITPARAMS@ ".param [join $parameters { }]" \
        @PDK_ROOT@ [pdk_root] @RST@ [pwl [reset_points]] \
        @BIT@ [pwl [bit_points $count 0]] @BITB@ [pwl [bit_points $count 1]] \
        @OTA1@ $ota1 @CMFB1@ $cmfb1 @OTA2@ $ota2 @CMFB2@ $cmfb2 @RUNS@ [join $control \n]] $template]
}

proc fit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "fit: PDK_ROOT is not set, so the kit's standard cells cannot be found"
    }
    return $::env(PDK_ROOT)
}

proc fit::iota {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

# y1 and y2 of every run from the log, as lists over the cycles of the conversion
proc fit::samples {log} {
    variable runs
    set count [llength [lindex $runs 0 1]]
    set names {}
    foreach number [iota [llength $runs]] {
        for {set k 0} {$k <= $count} {incr k} {
            lappend names y1_${number}_$k y2_${number}_$k
        }
    }
    set values [measure::values $log $names]
    set samples {}
    foreach number [iota [llength $runs]] {
        set y1 {}
        set y2 {}
        for {set k 0} {$k <= $count} {incr k} {
            lappend y1 [dict get $values y1_${number}_$k]
            lappend y2 [dict get $values y2_${number}_$k]
        }
        lappend samples [list $y1 $y2]
    }
    return $samples
}

# LEAST SQUARES
# Normal equations, solved by elimination with partial pivoting. rows is a list of regressor
# lists; a singular or badly conditioned set fails rather than giving a guess.
proc fit::solve {rows targets} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size || [llength $rows] != [llength $targets]} {
        error "fit: [llength $rows] equations for $size unknowns"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            set matrix($i,$j) $sum
        }
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        set matrix($i,$size) $sum
    }
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set scale [expr {max($scale, abs($matrix($i,$i)))}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($matrix($i,$column)) > abs($matrix($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$column)) <= 1e-12 * $scale} {
            error "fit: the equations do not determine unknown $column"
        }
        for {set j 0} {$j <= $size} {incr j} {
            lassign [list $matrix($column,$j) $matrix($pivot,$j)] a b
            set matrix($column,$j) $b
            set matrix($pivot,$j) $a
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {$matrix($i,$column) / $matrix($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($column,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {$matrix($i,$size) / $matrix($i,$i)}]
    }
    return $solution
}

# MODEL PARAMETERS
# Every step of both runs is fitted to the model's update
#   y1[k+1] - y1[k] = -leak1 y1[k] + b1 (VIN - 0.85 V) - a1 VREF v[k] + step1
#   y2[k+1] - y2[k] = -leak2 y2[k] + c1 y1[k] - a2 VREF v[k] + step2
# and the reset levels are the mean of y1[0] and y2[0]. The worst residual of each fit is
# returned with the parameters.
proc fit::parameters {samples} {
    variable runs
    variable vref
    variable midscale
    foreach name {rows1 targets1 rows2 targets2 reset1 reset2} {
        set $name {}
    }
    foreach run $runs sample $samples {
        lassign $run vin bits
        lassign $sample y1 y2
        if {[llength $y1] != [llength $bits] + 1 || [llength $y2] != [llength $bits] + 1} {
            error "fit: a run needs [expr {[llength $bits] + 1}] readings of y1 and y2"
        }
        lappend reset1 [lindex $y1 0]
        lappend reset2 [lindex $y2 0]
        foreach bit $bits k [iota [llength $bits]] {
            set v [expr {$bit ? 1.0 : -1.0}]
            set y1k [lindex $y1 $k]
            set y2k [lindex $y2 $k]
            lappend rows1 [list [expr {-$y1k}] [expr {$vin - $midscale}] [expr {-$vref * $v}] 1.0]
            lappend targets1 [expr {[lindex $y1 $k+1] - $y1k}]
            lappend rows2 [list [expr {-$y2k}] $y1k [expr {-$vref * $v}] 1.0]
            lappend targets2 [expr {[lindex $y2 $k+1] - $y2k}]
        }
    }
    lassign [solve $rows1 $targets1] leak1 b1 a1 step1
    lassign [solve $rows2 $targets2] leak2 c1 a2 step2
    set residual1 [worst_residual $rows1 $targets1 [list $leak1 $b1 $a1 $step1]]
    set residual2 [worst_residual $rows2 $targets2 [list $leak2 $c1 $a2 $step2]]
    return [dict create b1 $b1 a1 $a1 c1 $c1 a2 $a2 leak1 $leak1 leak2 $leak2 \
        step1 $step1 step2 $step2 \
        reset1 [mean $reset1] reset2 [mean $reset2] \
        residual1 $residual1 residual2 $residual2]
}

proc fit::worst_residual {rows targets coefficients} {
    set worst 0.0
    foreach row $rows target $targets {
        set value 0.0
        foreach x $row c $coefficients {
            set value [expr {$value + $x * $c}]
        }
        set worst [expr {max($worst, abs($value - $target))}]
    }
    return $worst
}

proc fit::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# BLOCK RUNS
# Runs a deck in dir and returns its log. ngspice's own failures fail the run; failed steps of
# an operating-point search (gmin or source stepping) are warnings of a search that went on.
proc fit::ngspice {dir name text} {
    set deck [file join $dir $name.cir]
    set file [open $deck w]
    puts -nonewline $file $text
    close $file
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.cir >& $name.log < /dev/null} message]
    cd $here
    set file [open [file join $dir $name.log]]
    set log [read $file]
    close $file
    if {$status} {
        error "$name: ngspice failed: $message"
    }
    foreach pattern {
        {(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)interrupted due to error}
        {(?i)unable to open} {(?i)^\s*error} {(?i)^(?!\s*warning).*failed}
    } {
        if {[regexp -line $pattern $log line]} {
            error "$name: ngspice reported: [string trim $line]"
        }
    }
    return $log
}

# A transient in place of a failed operating point drops the .ic of the RST latch, so the first
# steps would start outside reset and the fit would take them in.
proc fit::check_operating_point {name log} {
    if {[regexp -line {(?i)^\s*note: transient op started} $log]} {
        error "$name: the operating point fell back to a transient"
    }
}

# Prefixes of the inner nets of the OTA and its CMFB below an instance of an integrator. An
# extracted netlist is flat, so its nets read xota_cmc where the schematic has xota.cmc.
proc fit::ota_prefixes {cells instance block ota} {
    if {[regexp "(?w)^\\.subckt $block .*?^\\.ends" $cells body] && [regexp {\mxota_cmc\M} $body]} {
        return [list $instance.xota_ $instance.xota_xcmfb_]
    }
    if {[regexp "(?n)^\\.subckt $ota " $cells]} {
        return [list $instance.xota. $instance.xota.xcmfb.]
    }
    error "fit: no cmc node of [string toupper $ota] in the netlist of the cells"
}

proc fit::ota1_prefixes {cells instance} {
    return [ota_prefixes $cells $instance integrator1 ota1]
}

# The corner's header at 3.3 V and 27 C, with the same models, mismatch libraries and seed,
# for the conditions of the production trim.
proc fit::trim_header {header} {
    set lines {}
    foreach line [split $header \n] {
        switch -regexp -- $line {
            {^\.temp\s} { set line ".temp 27" }
            {^\.param\s+vdd\s*=} { set line ".param vdd=3.3" }
            {^\.param\s+vddd\s*=} { set line ".param vddd=1.2" }
        }
        lappend lines $line
    }
    foreach pattern {{^\.temp 27$} {^\.param vdd=3.3$} {^\.param vddd=1.2$}} {
        if {[llength [lsearch -all -regexp $lines $pattern]] != 1} {
            error "fit: the header has no single line for $pattern"
        }
    }
    return [join $lines \n]
}

proc fit::text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A plain signoff deck with the header and the cells included below its title line, and its
# probe names mapped by map.
proc fit::plain_deck {path header cells {map {}}} {
    set deck [text $path]
    set title [string range $deck 0 [string first \n $deck]]
    set body [string map $map [string range $deck [string first \n $deck] end]]
    return "$title.include $header\n.include $cells\n$body"
}

# The model's parameters at one condition: the integrator steps, the comparator's threshold and,
# with noise, the input-referred noise of the noise testbench's .noise estimate.
proc fit::block_runs {root dir name header cells {noise 1}} {
    lassign [ota1_prefixes [text $cells] xint1] ota1 cmfb1
    lassign [ota_prefixes [text $cells] xint2 integrator2 ota2] ota2 cmfb2
    set template [text [file join $root benches fit.sp]]
    set log [ngspice $dir ${name}_steps [deck $template $header $cells $ota1 $cmfb1 5 $ota2 $cmfb2]]
    check_operating_point ${name}_steps $log
    set parameters [parameters [samples $log]]

    set log [ngspice $dir ${name}_threshold [plain_deck [file join $root benches threshold.sp] $header $cells]]
    set threshold [dict get [measure::values $log threshold_mv] threshold_mv]
    if {abs($threshold) > 39.9} {
        error "$name: the comparator threshold lies outside the bisection's 40 mV"
    }
    dict set parameters comparator_offset [expr {$threshold / 1000.0}]

    if {$noise} {
        lassign [ota1_prefixes [text $cells] xdut] ota1 cmfb1
        set deck [plain_deck [file join $root benches noise.sp] $header $cells \
            [list xdut.xota.xcmfb. $cmfb1 xdut.xota. $ota1]]
        set log [ngspice $dir ${name}_noise $deck]
        set values [measure::values $log {sample_uv offset_band_uv}]
        dict set parameters noise_sample [expr {[dict get $values sample_uv] * 1e-6}]
        dict set parameters noise_conversion [expr {[dict get $values offset_band_uv] * 1e-6}]
    }
    return $parameters
}
