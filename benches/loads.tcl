set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "loads: $name is not set; run this bench through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)

# Runs: input, source resistance, capacitance on the pin. The 100 kOhm runs with 10 pF stand for
# a filtered channel and settle in about 10 cycles; the runs with no capacitor show the settling.
set runs {
    {0.2 1k 10p} {0.5 1k 10p} {0.85 1k 10p} {1.2 1k 10p} {1.5 1k 10p}
    {0.2 100k 10p} {1.5 100k 10p}
    {0.2 20k 1f} {1.5 20k 1f} {0.2 30k 1f} {1.5 30k 1f} {0.2 50k 1f} {1.5 50k 1f}
}
set count 40
set window {8 40}
set frequency 2e6

# SPLIT VREF
# Every element of integrator1 on vref gets a port of its own, named by the net on its other
# side, so an ammeter can stand in each branch. Couplings of wires to vref share one.
set cells [fit::text $env(SIGNOFF_NETLIST)]
set start [string first "\n.subckt integrator1 " "\n$cells"]
set finish [string first "\n.ends" $cells $start]
if {$start < 0 || $finish < 0} {
    puts stderr "loads: no integrator1 in the netlist of the cells"
    exit 2
}
set whole [list $start]
set body [list [expr {[string first \n $cells $start] + 1}] $finish]
set header [string range $cells [lindex $whole 0] [expr {[lindex $body 0] - 2}]]
set lines {}
set branches {}
set capacitance [dict create]
foreach line [split [string range $cells {*}$body] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match {[Cc]*} [lindex $fields 0]] && [llength $fields] == 4} {
        lassign $fields name a b value
        foreach {net other} [list $a $b $b $a] {
            dict lappend capacitance $net [list $other [expr {[string map {f e-15 p e-12} $value]}]]
        }
    }
    if {[lsearch -exact $fields vref] < 0} {
        lappend lines $line
        continue
    }
    switch -glob -- [lindex $fields 0] {
        [Cc]* {
            set branch coupling
        }
        [Xx]* {
            lassign $fields name drain gate source bulk model
            if {![string match sg13_hv_* $model] || $gate eq "vref" || $bulk eq "vref"} {
                puts stderr "loads: vref on an element that has no branch: $line"
                exit 2
            }
            set branch [expr {$drain eq "vref" ? $source : $drain}]
        }
        default {
            puts stderr "loads: vref on an element that has no branch: $line"
            exit 2
        }
    }
    if {$branch ni $branches} {
        lappend branches $branch
    }
    set index [lsearch -exact $fields vref]
    lappend lines [join [lreplace $fields $index $index vref_$branch] " "]
}
set branches [lsort $branches]
set split "[string trimright $header] [join [lmap branch $branches {set _ vref_$branch}] { }]\n[join $lines \n]"
set cells [string replace $cells [lindex $whole 0] [expr {[lindex $body 1]}] $split]
set path [file join $dir cells_split.spice]
set file [open $path w]
puts -nonewline $file $cells
close $file

# IDEAL LOOP
# y1 += 0.3 (VIN - 0.85 V) - 0.45 V v and y2 += 0.5 y1 - 0.45 V v, with v = +1 in the reset cycle
proc ideal_bits {vin count} {
    set y1 0.0
    set y2 0.0
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set v [expr {$k == 0 || $y2 > 0 ? 1 : -1}]
        lappend bits [expr {$v > 0}]
        set y2 [expr {$y2 + 0.5 * $y1 - 0.45 * $v}]
        set y1 [expr {$y1 + 0.3 * ($vin - 0.85) - 0.45 * $v}]
    }
    return $bits
}

# DECK
proc cycle_ns {k} {
    return [expr {($fit::reset_cycles + $k) * $fit::period_ns}]
}
set from [format %gn [cycle_ns [lindex $window 0]]]
set to [format %gn [cycle_ns [lindex $window 1]]]
set control [list "save [join [lmap branch $branches {set _ vam_$branch#branch}] { }] vinsense#branch vrefsrc#branch vin vins xint1.bp"]
foreach run $runs number [fit::iota [llength $runs]] {
    lassign $run vin rsource cpin
    set bits [ideal_bits $vin $count]
    if {$number == 0} {
        set parameters [lmap bit $bits index [fit::iota $count] {set _ b$index=$bit}]
    } else {
        lappend control "alterparam vin_level=$vin" "alterparam rsource=$rsource" "alterparam cpin=$cpin"
        foreach bit $bits index [fit::iota $count] {
            lappend control "alterparam b$index=$bit"
        }
        lappend control reset
    }
    lappend control [format "tran 1n %gn 0 5n" [expr {[cycle_ns $count] + 10}]]
    foreach branch $branches {
        lappend control "meas tran i_${branch}_$number avg vam_$branch#branch from=$from to=$to"
    }
    lappend control "meas tran iin_$number avg vinsense#branch from=$from to=$to"
    lappend control "meas tran iref_$number avg vrefsrc#branch from=$from to=$to"
    # The top plates open 242 ns into the cycle, which fixes the sample; the kick follows the rise of p1d.
    foreach k {36 37 38 39} {
        set start [cycle_ns $k]
        lappend control [format "meas tran sampled_%d_%d find v(xint1.bp) at=%gn" $number $k [expr {$start + 241}]]
        lappend control [format "meas tran before_%d_%d find v(vin) at=%gn" $number $k [expr {$start - 2}]]
        lappend control [format "meas tran low_%d_%d min v(vin) from=%gn to=%gn" $number $k $start [expr {$start + 40}]]
        lappend control [format "meas tran high_%d_%d max v(vin) from=%gn to=%gn" $number $k $start [expr {$start + 40}]]
    }
}
lappend control "rusage time"

set template [fit::text [file join $root benches loads.sp]]
set deck [string map [list \
    @HEADER@ $env(SIGNOFF_HEADER) @CELLS@ $path @VIN@ [lindex $runs 0 0] @RSOURCE@ [lindex $runs 0 1] @CPIN@ [lindex $runs 0 2] \
    @BITPARAMS@ ".param [join $parameters { }]" \
    @P1R@ [fit::pwl [fit::reset_points {{vdd}} 0]] @P1RB@ [fit::pwl [fit::reset_points 0 {{vdd}}]] \
    @BIT@ [fit::pwl [fit::bit_points $count 0]] @BITB@ [fit::pwl [fit::bit_points $count 1]] \
    @AMMETERS@ [join [lmap branch $branches {set _ "vam_$branch vref vref_$branch 0"}] \n] \
    @BRANCHES@ [join [lmap branch $branches {set _ vref_$branch}] { }] \
    @OTA1@ [lindex [fit::ota1_prefixes $cells xint1] 0] @CMFB1@ [lindex [fit::ota1_prefixes $cells xint1] 1] \
    @SAVES@ [join $control \n]] $template]

set started [clock milliseconds]
if {[catch {fit::ngspice $dir loads $deck} log]} {
    puts stderr "loads: $log"
    exit 1
}

# FIGURES
set names {}
foreach number [fit::iota [llength $runs]] {
    foreach branch $branches {
        lappend names i_${branch}_$number
    }
    lappend names iin_$number iref_$number
    foreach k {36 37 38 39} {
        lappend names sampled_${number}_$k before_${number}_$k low_${number}_$k high_${number}_$k
    }
}
if {[catch {measure::values $log $names} values]} {
    puts stderr "loads: $values"
    exit 1
}

puts "VREF current of integrator1 by branch, in nA, averaged over cycles $window of the conversion (1 kOhm source):"
puts [format "%-18s %s" branch [join [lmap run [lrange $runs 0 4] {format %8s [lindex $run 0]V}] " "]]
set totals {}
foreach branch [concat $branches total] {
    set row {}
    foreach number {0 1 2 3 4} {
        if {$branch eq "total"} {
            set current [tcl::mathop::+ {*}[lmap name $branches {dict get $values i_${name}_$number}]]
        } else {
            set current [dict get $values i_${branch}_$number]
        }
        lappend row [format %8.1f [expr {1e9 * $current}]]
    }
    puts [format "%-18s %s" $branch [join $row " "]]
}
puts [format "%-18s %s" "whole VREF source" [join [lmap number {0 1 2 3 4} {
    format %8.1f [expr {-1e9 * [dict get $values iref_$number]}]}] " "]]

# Charge each branch moves in a cycle through its wiring and junctions, from the extracted netlist
puts "Capacitance of each net that VREF charges, to every other net, in fF (largest three):"
foreach branch $branches {
    if {$branch eq "coupling"} {
        continue
    }
    set total 0
    set pairs {}
    foreach pair [dict get $capacitance $branch] {
        lassign $pair other value
        set total [expr {$total + $value}]
        dict incr pairs $other 0
        dict set pairs $other [expr {[dict get $pairs $other] + $value}]
    }
    set largest [lrange [lsort -stride 2 -index 1 -real -decreasing $pairs] 0 5]
    puts [format "%-18s %7.1f  %s" $branch [expr {1e15 * $total}] [join [lmap {other value} $largest {
        format "%s %.1f" $other [expr {1e15 * $value}]}] ", "]]
}

puts "Input pin, average current and the sample at the end of p1:"
set currents {}
foreach run $runs number [fit::iota [llength $runs]] {
    lassign $run vin rsource cpin
    set current [dict get $values iin_$number]
    set sampled 0.0
    set kick 0.0
    foreach k {36 37 38 39} {
        set sampled [expr {$sampled + [dict get $values sampled_${number}_$k] / 4.0}]
        set before [dict get $values before_${number}_$k]
        foreach extreme {low high} {
            set step [expr {[dict get $values ${extreme}_${number}_$k] - $before}]
            if {abs($step) > abs($kick)} {
                set kick $step
            }
        }
    }
    if {$rsource eq "1k"} {
        lappend currents $vin $current
    }
    puts [format "%.2f V through %s with %s on the pin: %8.2f nA, sample %+8.3f mV from the source, kick %+6.2f mV" \
        $vin $rsource $cpin [expr {1e9 * $current}] [expr {1e3 * ($sampled - $vin)}] [expr {1e3 * $kick}]]
}

# Input current against VIN by least squares: slope 1 / Req, zero at v0
set n [expr {[llength $currents] / 2}]
set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
foreach {x y} $currents {
    set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
}
set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
set zero [expr {-($sy - $slope * $sx) / $n / $slope}]
puts [format "equivalent input resistance %.3f MOhm (Cs = %.1f fF at %.0f MHz), current zero at %.3f V" \
    [expr {1e-6 / $slope}] [expr {1e15 * $slope / $frequency}] [expr {$frequency / 1e6}] $zero]
puts [format "vref_ua = %.3f" [expr {-1e6 * [dict get $values iref_2]}]]
puts [format "input_resistance_mohm = %.3f" [expr {1e-6 / $slope}]]
puts [format "ngspice wall time %.0f s for %d runs" [expr {([clock milliseconds] - $started) / 1000.0}] [llength $runs]]
