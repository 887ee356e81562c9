# Prints the README's CPU table from the run folders of a sign-off run: ngspice's own analysis
# time of every run, summed over the samples and `at` values of a bench at each corner.
# Usage: tclsh doc/cputime.tcl build/signoff/artsig

set spec [file join [lindex $argv 0] spec]
if {![file isdirectory $spec]} {
    puts stderr "cputime: no run folders under $spec"
    exit 1
}

set corners {typical slow fast}
set total {}
set runs {}
set benches {}

# RUNS
foreach benchdir [lsort [glob -nocomplain -type d [file join $spec *]]] {
    set bench [file tail $benchdir]
    foreach rundir [glob -nocomplain -type d [file join $benchdir *]] {
        set corner ""
        foreach name $corners {
            if {[file tail $rundir] eq $name || [string match "${name}_*" [file tail $rundir]]} {
                set corner $name
            }
        }
        if {$corner eq ""} {
            continue
        }
        set seconds ""
        foreach log [glob -nocomplain [file join $rundir *.log]] {
            set file [open $log]
            set text [read $file]
            close $file
            regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds
        }
        if {$seconds eq ""} {
            puts stderr "cputime: no analysis time in $rundir"
            exit 1
        }
        if {$bench ni $benches} {
            lappend benches $bench
        }
        dict incr runs "$bench $corner"
        set key "$bench $corner"
        dict set total $key [expr {([dict exists $total $key] ? [dict get $total $key] : 0.0) + $seconds}]
    }
}

# TABLE
puts "| bench | runs a corner | typical | slow | fast |"
puts "|---|---|---|---|---|"
foreach bench $benches {
    set counts {}
    set cells {}
    foreach corner $corners {
        set key "$bench $corner"
        if {[dict exists $total $key]} {
            lappend counts [dict get $runs $key]
            lappend cells [format "%.0f s" [dict get $total $key]]
        } else {
            lappend cells ""
        }
    }
    puts "| $bench | [lindex [lsort -unique $counts] end] | [join $cells { | }] |"
}
