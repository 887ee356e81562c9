set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib measure.tcl]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# A path given from anywhere, named from the project's root where it lies inside.
proc project_path {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# OPTIONS
set usage "usage: tclsh doc/plots/plots.tcl ?--sweep TABLE --out FOLDER? ?trimmed_error? ?swing? ?vref_current?"
set sweep doc/sweep.txt
set out doc
set names {}
while {[llength $argv]} {
    set argv [lassign $argv argument]
    switch -- $argument {
        --sweep - --out {
            if {![llength $argv]} {
                fail $usage
            }
            set argv [lassign $argv value]
            set [string range $argument 2 end] [project_path $value]
        }
        trimmed_error - swing - vref_current {
            lappend names $argument
        }
        default {
            fail $usage
        }
    }
}

# The layout plot, doc/integrator1_layout.png, comes from make plot.
if {![llength $names]} {
    set names {trimmed_error swing vref_current}
}
cd $root
if {$sweep ne "doc/sweep.txt" && $out eq "doc"} {
    fail "plots of another table than doc/sweep.txt go into another folder than doc/"
}
set scratch build/plots
file mkdir $scratch $out
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (Debian package gnuplot-nox)"
}

# Strings reach gnuplot in single quotes, inside which it substitutes no backquote and no macro.
proc quote {text} {
    return "'[string map {' ''} $text]'"
}

proc plot {name assignments} {
    global out scratch
    lappend assignments "output=[quote $scratch/$name.png]"
    file delete $scratch/$name.png
    if {[catch {exec gnuplot -e [join $assignments "; "] doc/plots/$name.gp 2>@1} message] || $message ne ""} {
        fail "gnuplot $name.gp: [string trim $message]"
    }
    if {![file exists $scratch/$name.png] || [file size $scratch/$name.png] == 0} {
        fail "gnuplot $name.gp wrote no plot"
    }
    file rename -force $scratch/$name.png [file join $out $name.png]
    puts "plots: [file join $out $name.png], [expr {[file size [file join $out $name.png]] / 1000}] kB"
}

# SWEEP TABLE
# Columns are found by the names in the comment line that lists them.
set columns {vin_v y1_end_max_v y1_end_min_v y1_peak_max_v y1_peak_min_v y2_end_max_v y2_end_min_v vref_ua}
if {"swing" in $names || "vref_current" in $names} {
    if {![file exists $sweep]} {
        fail "no table $sweep (make sweep writes it)"
    }
    set channel [open $sweep r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set header {}
    set rows 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[lindex $fields 0] eq "#"} {
            if {[lindex $fields 1] eq "vin_v"} {
                set header [lrange $fields 1 end]
            }
            continue
        }
        if {![llength $header]} {
            fail "$sweep:$number: a conversion before the line of column names"
        }
        if {[llength $fields] != [llength $header]} {
            fail "$sweep:$number: [llength $fields] fields under [llength $header] column names"
        }
        foreach field $fields {
            if {![measure::is_number $field]} {
                fail "$sweep:$number: '$field' is not a number"
            }
        }
        incr rows
    }
    if {$rows < 2} {
        fail "$sweep holds $rows conversions, too few for a curve"
    }
    set assignments [list sweep_table=[quote $sweep]]
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            fail "$sweep has no column $column"
        }
        lappend assignments "[regsub {_(v|ua)$} $column {}]=[expr {$index + 1}]"
    }
    set text [join $lines \n]
    if {![regexp -line {on commit ([^:]+): whole conversions with (.+) extracted$} $text -> commit extracted]
            || ![regexp {at the (\S+) corner} $text -> corner]} {
        fail "$sweep names no commit, extracted block or corner in its header"
    }
    puts "plots: $rows transistor conversions in $sweep"
    lappend assignments commit=[quote $commit] corner=[quote $corner] extracted=[quote $extracted]
    foreach name {swing vref_current} {
        if {$name in $names} {
            plot $name $assignments
        }
    }
}

# TRIMMED ERROR
# The model data is made again on every run, one corner at a time, so the plot always shows
# the work tree as it is.
if {"trimmed_error" in $names} {
    set commits {}
    foreach corner {typical slow fast} {
        set begun [clock milliseconds]
        if {[catch {exec tclsh doc/plots/trimmed_error.tcl $corner >@stdout 2>@stderr}]} {
            fail "no model data at $corner"
        }
        puts [format "plots: model data at %s took %.0f s" $corner [expr {([clock milliseconds] - $begun) / 1000.0}]]
        set channel [open $scratch/$corner/trimmed_error.txt r]
        set text [read $channel]
        close $channel
        regexp -line {^# .* on commit (.+)$} $text -> commit
        regexp -line {^# extracted: (.+); schematics: (.+)$} $text -> extracted schematics
        dict set commits $commit.$extracted.$schematics $corner
    }
    if {[dict size $commits] != 1} {
        fail "the corners ran on different trees or netlists: [dict keys $commits]"
    }
    plot trimmed_error [list data=[quote $scratch] commit=[quote $commit] extracted=[quote $extracted] \
        schematics=[quote $schematics]]
}
