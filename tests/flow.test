package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. flow reports.tcl]

# ROUTING
proc route_log {counts antennas} {
    set text "\[INFO DRT-0194\] Start detail routing.\n"
    foreach count $counts {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    foreach count $antennas {
        append text "\[INFO ANT-0002\] Found $count net violations.\n"
        append text "\[INFO ANT-0001\] Found $count pin violations.\n"
    }
    return $text
}

proc drc_report {count} {
    set text ""
    for {set index 0} {$index < $count} {incr index} {
        append text "violation type: Metal Spacing\n"
        append text "\tsrcs: net:result\[3\] net:VDD\n"
        append text "\tbbox = (266.0000, 196.4200) - (266.1800, 196.4600) on Layer Metal3\n"
    }
    return $text
}

test route-clean {the last of several router counts is taken} -body {
    flow::route_violations [route_log {158 1 0} {0}] ""
} -result {drc 0 antenna 0}

test route-left {two markers left after the last iteration} -body {
    flow::route_violations [route_log {30 2} {0}] [drc_report 2]
} -result {drc 2 antenna 0}

test route-order {the last count wins in either order} -body {
    list [dict get [flow::route_violations [route_log {0 3} {0}] [drc_report 3]] drc] \
         [dict get [flow::route_violations [route_log {3 0} {0}] ""] drc]
} -result {3 0}

test antenna-last {antenna nets from the last check after routing} -body {
    list [dict get [flow::route_violations [route_log {0} {4 0}] ""] antenna] \
         [dict get [flow::route_violations [route_log {0} {0 4}] ""] antenna]
} -result {0 4}

test route-report-disagrees {a DRC report that holds another count fails} -body {
    flow::route_violations [route_log {0} {0}] [drc_report 1]
} -returnCodes error -match glob -result {*counts 0 violations and its DRC report holds 1}

test route-no-count {a log without the router's count fails} -body {
    flow::route_violations [route_log {} {0}] ""
} -returnCodes error -match glob -result {no count of router violations*}

test route-no-antenna-check {a log without the antenna check fails} -body {
    flow::route_violations [route_log {0} {}] ""
} -returnCodes error -match glob -result {no count of antenna violations*}

test route-garbled {a count that is no number fails} -body {
    flow::route_violations [string map {"= 0." "= many."} [route_log {0} {0}]] ""
} -returnCodes error -match glob -result {count of router violations is not a number*}

test report-missing {a report that is not there fails} -body {
    flow::read_report [file join [temporaryDirectory] no_such_report.rpt]
} -returnCodes error -match glob -result {report * is missing}

# SLACK
proc path {type corner slack {state MET}} {
    return "Startpoint: done\$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: done (output port clocked by clk)
Path Group: clk
Path Type: $type
Corner: $corner

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000   clock clk (rise edge)
                              0.371   data arrival time
---------------------------------------------------------------------------
                              0.260   data required time
                             -0.371   data arrival time
---------------------------------------------------------------------------
                      $slack   slack ($state)


"
}

test slack-known {setup and hold of one corner} -body {
    flow::corner_slack "[path min fast 0.111][path max fast 48.029]" fast
} -result {setup 48.029 hold 0.111}

test slack-worst-order {the smaller slack of a type wins in either order} -body {
    list [flow::corner_slack "[path min slow 1.110][path min slow 0.332][path max slow 147.9][path max slow 45.26]" slow] \
         [flow::corner_slack "[path min slow 0.332][path min slow 1.110][path max slow 45.26][path max slow 147.9]" slow]
} -result {{setup 45.26 hold 0.332} {setup 45.26 hold 0.332}}

test slack-types-apart {a hold slack is never taken for setup} -body {
    flow::corner_slack "[path max slow 0.250][path min slow 3.000]" slow
} -result {setup 0.250 hold 3.000}

test slack-negative {a violated path keeps its sign} -body {
    flow::corner_slack "[path min fast -0.042 VIOLATED][path max fast 12.5]" fast
} -result {setup 12.5 hold -0.042}

test slack-other-corner {a path of another corner fails} -body {
    flow::corner_slack "[path min fast 0.111][path max slow 45.26]" fast
} -returnCodes error -match glob -result {a path of corner slow*}

test slack-no-corner {a path that names no corner fails} -body {
    flow::corner_slack [string map {"Corner: fast\n" ""} "[path min fast 0.111][path max fast 48.029]"] fast
} -returnCodes error -match glob -result {a slack without*}

test slack-no-hold {a report without hold paths fails} -body {
    flow::corner_slack [path max fast 48.029] fast
} -returnCodes error -match glob -result {no hold path*}

test slack-no-paths {an empty report fails} -body {
    flow::corner_slack "No paths found.\n" fast
} -returnCodes error -match glob -result {no setup path*}

test slack-garbled {a slack that is no number fails} -body {
    flow::corner_slack "[path min fast nan][path max fast 48.029]" fast
} -returnCodes error -match glob -result {slack is not a number*}

cleanupTests
