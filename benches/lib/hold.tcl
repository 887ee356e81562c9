# Operating point of a transient deck found by the default solver, handed to a KLU run as .ic.
# KLU's own gmin and source stepping fail on the whole converter at typical, while the default
# solver finds the point by dynamic gmin stepping. With every node inside the blocks held, the
# KLU run's operating point converges at once on the same point.

namespace eval hold {}

# The deck up to its control section, with a control section that takes the operating point
# of a transient (so the deck's .ic holds as in the run itself) and writes every node voltage.
proc hold::deck {deck output} {
    if {![regexp -indices -line {(?i)^\s*\.control\M} $deck where]} {
        error "hold: the deck has no control section"
    }
    set circuit [string range $deck 0 [expr {[lindex $where 0] - 1}]]
    return "$circuit.control\nset num_threads=1\ntran 1f 2f\nwrnodev $output\nrusage time\n.endc\n.end\n"
}

# .ic lines of the nodes inside subcircuit instances, from what wrnodev wrote. Top-level nodes
# are left to the operating point, since KLU cannot hold a node that only a source or a bridge
# drives (it has no diagonal element to hold it by).
proc hold::ic_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value]} {
            error "hold: not a node voltage: '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "hold: the voltage of $node is not a number: '$value'"
        }
        if {[string first . $node] >= 0} {
            lappend lines ".ic v($node)=$value"
        }
    }
    if {![llength $lines]} {
        error "hold: no node voltage inside a block"
    }
    return [join $lines \n]
}

# Runs the operating-point deck of DECK in DIR, writes the held nodes to NAME.spice there, and
# returns the log. A fallback to a transient op fails, because it would hand over a state
# that no operating point gave.
proc hold::operating_point {dir name deck} {
    set file [open [file join $dir $name.cir] w]
    puts -nonewline $file [deck $deck $name.nodes]
    close $file
    set here [pwd]
    cd $dir
    file delete $name.nodes
    set status [catch {exec ngspice -b $name.cir >& $name.log < /dev/null} message]
    cd $here
    set file [open [file join $dir $name.log]]
    set log [read $file]
    close $file
    if {$status} {
        error "hold: ngspice failed on the operating point: $message"
    }
    foreach pattern {{(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)interrupted due to error}
            {(?i)unable to open} {(?i)^\s*error} {(?i)transient op started}} {
        if {[regexp -line $pattern $log line]} {
            error "hold: ngspice reported on the operating point: [string trim $line]"
        }
    }
    if {[catch {open [file join $dir $name.nodes]} file]} {
        error "hold: no node voltages were written"
    }
    set text [read $file]
    close $file
    set file [open [file join $dir $name.spice] w]
    puts $file [ic_lines $text]
    close $file
    return $log
}

# Node voltages of the table that ngspice prints at the start of a transient
proc hold::initial_solution {log} {
    set start [string first "Initial Transient Solution" $log]
    if {$start < 0} {
        error "hold: no initial transient solution in the log"
    }
    set voltages [dict create]
    set lines [lrange [split [string range $log $start end] \n] 5 end]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            break
        }
        lassign $fields name value
        if {[string first # $name] < 0} {
            dict set voltages $name $value
        }
    }
    if {![dict size $voltages]} {
        error "hold: the initial transient solution holds no node voltage"
    }
    return $voltages
}

# The largest difference in V between the node voltages of two runs' initial solutions, with
# its node; every node of the first must be in the second.
proc hold::largest_difference {first second} {
    set one [initial_solution $first]
    set two [initial_solution $second]
    set largest 0.0
    set where ""
    dict for {name value} $one {
        if {![dict exists $two $name]} {
            error "hold: node $name is missing from the second run"
        }
        set difference [expr {abs($value - [dict get $two $name])}]
        if {$where eq "" || $difference > $largest} {
            set largest $difference
            set where $name
        }
    }
    return [list $largest $where]
}

# The node of each OTA's cmc in the cells' netlist, flat (xota_cmc) in an extracted integrator
# and hierarchical (xota.cmc) in a schematic one
proc hold::cmc_nodes {cells} {
    set lower [string tolower $cells]
    set nodes {}
    foreach stage {1 2} {
        set body ""
        set first [string first ".subckt integrator$stage " $lower]
        if {$first >= 0} {
            set body [string range $cells $first [string first ".ends" $lower $first]]
        }
        if {[regexp {\mxota_cmc\M} $body]} {
            dict set nodes $stage xdut.xintegrator$stage.xota_cmc
        } elseif {[regexp "(?n)^\\.subckt ota$stage " $cells]} {
            dict set nodes $stage xdut.xintegrator$stage.xota.cmc
        } else {
            error "no cmc node of OTA$stage in the netlist of the cells"
        }
    }
    return $nodes
}

# The largest difference of the KLU run's first solution from the default solver's, which fails
# above 0.1 mV
proc hold::check {dir log} {
    set file [open [file join $dir operating_point.log]]
    set hold_log [read $file]
    close $file
    lassign [hold::largest_difference $hold_log $log] difference node
    if {$difference > 1e-4} {
        error [format "the operating point of the run is %.3g V off the default solver's at %s" $difference $node]
    }
    return $difference
}
