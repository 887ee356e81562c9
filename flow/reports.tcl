namespace eval flow {}

proc flow::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc flow::read_report {path} {
    if {![file readable $path]} {
        error "report $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The count in the last line of the log that matches pattern, whose one group is the count.
# A sentence's full stop is dropped.
proc flow::last_count {text pattern what} {
    set counts [regexp -all -inline -line $pattern $text]
    if {![llength $counts]} {
        error "no count of $what in the log"
    }
    set count [string trimright [lindex $counts end] .]
    if {![string is digit -strict $count]} {
        error "count of $what is not a number: '$count'"
    }
    return [scan $count %d]
}

# ROUTING
# Violations after detailed routing: the router's last count, which its DRC report must bear
# out, and the nets that the antenna check after routing still finds.
proc flow::route_violations {log drc_report} {
    set drc [last_count $log {DRT-0199\]\s+Number of violations = (\S+)} "router violations"]
    set markers [regexp -all -line {^\s*violation type:} $drc_report]
    if {$markers != $drc} {
        error "the router counts $drc violations and its DRC report holds $markers"
    }
    set antenna [last_count $log {ANT-0002\]\s+Found (\S+) net violations} "antenna violations"]
    return [dict create drc $drc antenna $antenna]
}

# SLACK
# Worst setup and hold slack of a report_checks -path_delay min_max report, in its own unit.
# Every path must be of the corner named.
proc flow::corner_slack {text corner} {
    set type ""
    set named 0
    set worst [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)} $line -> type]} {
            if {$type ni {min max}} {
                error "unknown path type '$type'"
            }
            set named 0
            continue
        }
        if {[regexp {^\s*Corner:\s*(\S+)} $line -> name]} {
            if {$name ne $corner} {
                error "a path of corner $name in the report of corner $corner"
            }
            set named 1
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)} $line -> slack]} {
            continue
        }
        if {$type eq "" || !$named} {
            error "a slack without its path type and corner"
        }
        if {![is_number $slack]} {
            error "slack is not a number: '$slack'"
        }
        if {![dict exists $worst $type] || $slack < [dict get $worst $type]} {
            dict set worst $type $slack
        }
        set type ""
    }
    foreach {type check} {max setup min hold} {
        if {![dict exists $worst $type]} {
            error "no $check path for corner $corner"
        }
    }
    return [dict create setup [dict get $worst max] hold [dict get $worst min]]
}
