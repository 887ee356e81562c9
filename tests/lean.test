package require tcltest
namespace import ::tcltest::*

set directory [file dirname [file normalize [info script]]]
set cases [file join $directory cases]
set lean [file join $directory .. layout lean.tcl]
set scratch [makeDirectory lean]

proc lean {case} {
    set target [file join $::scratch $case]
    exec [info nameofexecutable] $::lean [file join $::cases $case] $target
    set input [open $target]
    set text [read $input]
    close $input
    return $text
}

proc device {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

# junction area of each node in um^2, bulk terminals left out
proc node_areas {text} {
    set scale {p 1.0 "" 1e12}
    array set area {}
    foreach line [split $text "\n"] {
        if {![regexp {sg13_hv_[np]mos} $line]} continue
        lassign $line name drain gate source bulk
        regexp {\sad=([0-9.]+)(p?)} $line -> ad unit_d
        regexp {\sas=([0-9.]+)(p?)} $line -> as unit_s
        foreach {node value unit} [list $drain $ad $unit_d $source $as $unit_s] {
            if {$node eq $bulk} continue
            if {![info exists area($node)]} { set area($node) 0.0 }
            set area($node) [expr {$area($node) + $value * [dict get $scale $unit]}]
        }
    }
    set result {}
    foreach node [lsort [array names area]] { lappend result $node [format %.2f $area($node)] }
    return $result
}

# KNOWN NETLIST
# Worked by hand: X0 takes 4 fingers of 25 um, so w 100 um and its shares times 4 (22, 150,
# 24, 160); X1 takes 2 (13, 90, 32, 324). Node fold carries 22 + 13 + 3 = 38 um^2 and tail 24.
test lean-merged-nmos {a merged NMOS becomes one device of 4 gates with 4 shares} -body {
    device [lean lean_merged.spice] X0
} -result {X0 fold gate tail vss sg13_hv_nmos ad=22.0p pd=150.0u as=24p ps=160u w=100u l=1u ng=4}

test lean-merged-pmos {a merged PMOS keeps its units while it scales} -body {
    device [lean lean_merged.spice] X1
} -result {X1 fold bias vdd vdd sg13_hv_pmos ad=13.0p pd=90u as=32p ps=0.324m w=60u l=3u ng=2}

test lean-single {a single device across a continuation line is kept as it was} -body {
    device [lean lean_merged.spice] X2
} -result {X2 out bias fold vdd sg13_hv_pmos ad=2p pd=12u as=3p ps=18u w=10u l=1u}

test lean-node-areas {each node carries the sum of its shares once} -body {
    node_areas [lean lean_merged.spice]
} -result {fold 38.00 out 2.00 tail 24.00}

test lean-dummies {shorted MOS and capacitor dummies are dropped, the rest kept} -body {
    set text [lean lean_merged.spice]
    list [device $text X3] [device $text X5] [device $text X4] [device $text C0]
} -result {{} {} {X4 fold out cap_cmim l=3u w=3u} {C0 fold vss 1.25f}}

# FAULTS IN THE INPUT
test lean-zero-source {a device with as=0, which the kit would fill in, fails} -body {
    lean lean_zero_source.spice
} -returnCodes error -match glob -result {*X1 has ad=0, so its node would be counted twice*}

test lean-garbled {a junction area that is not a number fails} -body {
    lean lean_garbled.spice
} -returnCodes error -match glob -result {*X0 has as='p', not a number*}

test lean-no-junctions {a device without junctions fails} -body {
    lean lean_no_junctions.spice
} -returnCodes error -match glob -result {*X0 has no ad*}

test lean-missing {a missing netlist fails} -body {
    lean lean_absent.spice
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
