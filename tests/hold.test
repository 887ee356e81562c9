package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib hold.tcl]

set written {* Intermediate Transient Solution
* Circuit: test
* Recorded at simulation time: 2e-15
.ic v(vdd) = 3.3
.ic v(xdut.xintegrator1.xota_cmc) = 0.8
.ic v(clk_source) = 1.2
.ic v(xdut.p1b) = -1.2e-09
}

# KNOWN ANSWERS
test block-nodes-only {nodes inside instances are held, top-level nodes are not} -body {
    hold::ic_lines $written
} -result ".ic v(xdut.xintegrator1.xota_cmc)=0.8\n.ic v(xdut.p1b)=-1.2e-09"

test deck-cut {the control section is replaced by the operating-point run} -body {
    hold::deck "title\nr1 a 0 1k\n.control\ntran 1n 1u\n.endc\n.end\n" nodes.txt
} -result "title\nr1 a 0 1k\n.control\nset num_threads=1\ntran 1f 2f\nwrnodev nodes.txt\nrusage time\n.endc\n.end\n"

# MISSING OR GARBLED INPUT
test no-block-node {a file with top-level nodes only fails} -body {
    hold::ic_lines "* header\n.ic v(vdd) = 3.3\n"
} -returnCodes error -match glob -result {*no node voltage inside a block*}

test empty {an empty file fails} -body {
    hold::ic_lines ""
} -returnCodes error -match glob -result {*no node voltage*}

test garbled-line {a line that is not a node voltage fails} -body {
    hold::ic_lines ".ic v(xdut.a) 0.8\n"
} -returnCodes error -match glob -result {*not a node voltage*}

test not-a-number {nan fails} -body {
    hold::ic_lines ".ic v(xdut.a) = nan\n"
} -returnCodes error -match glob -result {*not a number*}

test no-control {a deck without a control section fails} -body {
    hold::deck "title\nr1 a 0 1k\n.end\n" nodes.txt
} -returnCodes error -match glob -result {*no control section*}

# INITIAL SOLUTIONS
proc solution {rows} {
    set text "Circuit: test\n\nInitial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n"
    foreach {name value} $rows {
        append text [format "%-30s %s\n" $name $value]
    }
    return "$text\nReference value :  0.00000e+00\n"
}

test solution-read {node voltages are read and branch currents skipped} -body {
    hold::initial_solution [solution {vdd 3.3 xdut.a 0.8 vdd#branch -0.0003}]
} -result {vdd 3.3 xdut.a 0.8}

test difference-known {the largest difference and its node} -body {
    hold::largest_difference [solution {a 1.0 b 2.0 c 3.0}] [solution {a 1.0 b 2.5 c 2.9}]
} -result {0.5 b}

test difference-order {the same runs in the other order give the same answer} -body {
    hold::largest_difference [solution {a 1.0 b 2.5 c 2.9}] [solution {a 1.0 b 2.0 c 3.0}]
} -result {0.5 b}

test difference-sign {a node that falls counts as much as one that rises} -body {
    hold::largest_difference [solution {a 1.0 b 2.0}] [solution {a 0.3 b 2.1}]
} -result {0.7 a}

test difference-missing-node {a node missing from the second run fails} -body {
    hold::largest_difference [solution {a 1.0 b 2.0}] [solution {a 1.0}]
} -returnCodes error -match glob -result {*node b is missing*}

test solution-missing {a log without the table fails} -body {
    hold::initial_solution "Circuit: test\nno table here\n"
} -returnCodes error -match glob -result {*no initial transient solution*}

test solution-empty {a table without rows fails} -body {
    hold::initial_solution [solution {}]
} -returnCodes error -match glob -result {*holds no node voltage*}

# CMFB NODES
test cmc-extracted {a flat extracted integrator names its cmc xota_cmc} -body {
    hold::cmc_nodes ".subckt integrator1 a b\nc1 xota_cmc 0 1f\n.ends\n.subckt integrator2 a b\nc2 xota_cmc 0 1f\n.ends\n"
} -result {1 xdut.xintegrator1.xota_cmc 2 xdut.xintegrator2.xota_cmc}

test cmc-schematic {a schematic integrator names its cmc through the OTA's subcircuit} -body {
    hold::cmc_nodes ".subckt ota1 a b\n.ends\n.subckt ota2 a b\n.ends\n.subckt integrator1 a b\nxota a b ota1\n.ends\n.subckt integrator2 a b\nxota a b ota2\n.ends\n"
} -result {1 xdut.xintegrator1.xota.cmc 2 xdut.xintegrator2.xota.cmc}

test cmc-missing {a netlist without OTA2's node fails} -body {
    hold::cmc_nodes ".subckt integrator1 a b\nc1 xota_cmc 0 1f\n.ends\n"
} -returnCodes error -match glob -result {*no cmc node of OTA2*}

# CHECK OF THE HAND-OVER
test check-close {a run within 0.1 mV of the default solver passes} -setup {
    set folder [makeDirectory hold_check]
    makeFile [solution {a 1.0 b 2.0}] operating_point.log $folder
} -body {
    format %.5f [hold::check $folder [solution {a 1.00005 b 2.0}]]
} -cleanup {
    removeDirectory hold_check
} -result 0.00005

test check-far {a run 0.2 mV off the default solver fails and names the node} -setup {
    set folder [makeDirectory hold_check]
    makeFile [solution {a 1.0 b 2.0}] operating_point.log $folder
} -body {
    hold::check $folder [solution {a 1.0 b 2.0002}]
} -cleanup {
    removeDirectory hold_check
} -returnCodes error -match glob -result {*off the default solver's at b*}

test check-no-log {a missing log of the default solver fails} -body {
    hold::check [makeDirectory hold_check_empty] [solution {a 1.0}]
} -cleanup {
    removeDirectory hold_check_empty
} -returnCodes error -match glob -result {*operating_point.log*}

cleanupTests
