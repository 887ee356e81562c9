# Prints the README's CPU table from the run folders of a sign-off run: ngspice's own analysis
# time of every run, summed over the decks of a run and over the samples and `at` values of a
# bench at each corner.
# Usage: tclsh doc/cputime.tcl build/signoff/artsig

set spec [file join [lindex $argv 0] spec]
if {![file isdirectory $spec]} {
    puts stderr "cputime: no run folders under $spec"
    exit 1
}

set corners {typical slow fast}

# Benches that run Icarus or OpenROAD and no ngspice
set outside {logic flow}
set total {}
set runs {}
set benches {}

# RUNS
foreach benchdir [lsort [glob -nocomplain -type d [file join $spec *]]] {
    set bench [file tail $benchdir]
    if {$bench in $outside} {
        continue
    }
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
        # A command bench runs several decks, each with a log of its own, and the stdout of
        # the command holds none of their times.
        set seconds ""
        foreach log [glob -nocomplain [file join $rundir *.log]] {
            if {[file tail $log] eq "command.log"} {
                continue
            }
            set file [open $log]
            set text [read $file]
            close $file
            set times [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
            if {[llength $times]} {
                set seconds [expr {($seconds eq "" ? 0.0 : $seconds) + [lindex $times end]}]
            }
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
puts "The [join $outside { and }] benches run no ngspice and are not counted."
