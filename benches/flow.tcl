set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}

# FRESH RUN
# Make would reuse earlier results, so every stage of the flow runs again from the RTL.
set work [file join $root build flow]
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
cd $work

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, as in a bare CI shell.
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} {
    set env(TERM) xterm
}

set log [file join $work make.log]
set start [clock milliseconds]
set status [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 >& $log
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000}]
if {$status} {
    catch {puts stderr [exec tail -n 30 $log]}
    fail "the flow stopped after $seconds s ($message), see $log"
}
puts "flow: $seconds s wall on 2 cores"

# FIGURES
set suffix [file join ihp-sg13g2 artsig_logic base]
set logs [file join $work logs $suffix]
set reports [file join $work reports $suffix]
if {[catch {
    set route [flow::route_violations \
        [flow::read_report [file join $logs 5_2_route.log]] \
        [flow::read_report [file join $reports 5_route_drc.rpt]]]
    set slack {}
    foreach corner {slow fast} {
        set worst [flow::corner_slack [flow::read_report [file join $reports 6_finish_$corner.rpt]] $corner]
        puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" \
            $corner [dict get $worst setup] [dict get $worst hold]]
        dict set slack $corner [expr {min([dict get $worst setup], [dict get $worst hold])}]
    }
} message]} {
    fail $message
}

puts [format "flow: %d router violations, %d antenna nets" [dict get $route drc] [dict get $route antenna]]
puts "route_violations = [expr {[dict get $route drc] + [dict get $route antenna]}]"
puts [format "slack_slow_ns = %.3f" [dict get $slack slow]]
puts [format "slack_fast_ns = %.3f" [dict get $slack fast]]
