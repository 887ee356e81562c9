# Conversions right after an over-range input: one run of the overrange bench a corner, each in
# its own copy of the project. The table sets both codes beside the single conversion at the same
# input from make sweep's table of that corner.
# tclsh tools/overrange.tcl --corners "slow fast" --input 0.2 --jobs 2 --table FILE --log FILE
# --rerun 0 writes the table again from the runs in build/overrange, with the commit that each ran.

set root [file normalize [file join [file dirname [info script]] ..]]
set options [dict create --corners {slow fast} --input 0.2 --jobs 2 --rerun 1 \
    --table [file join $root doc overrange.txt] --log [file join $root doc overrange.log]]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "overrange: unknown option $name"
        exit 2
    }
    dict set options $name $value
}
set corners [dict get $options --corners]
set vin [dict get $options --input]
set work [file join $root build overrange]

set built {}
foreach cell {integrator1 integrator2 comparator} {
    lappend built build/gds/$cell.gds build/pex/$cell.spice
}
foreach path $built {
    if {![file exists [file join $root $path]]} {
        puts stderr "overrange: $path is missing; run make layout first"
        exit 2
    }
}

# COMMIT
cd $root
if {[catch {exec git rev-parse --short=7 HEAD} commit]} {
    puts stderr "overrange: not a git clone, so the run cannot name its commit"
    exit 2
}
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

# COPIES
set rerun [dict get $options --rerun]
set sources [exec git ls-files]
set runs {}
foreach corner $corners {
    set copy [file join $work $corner]
    lappend runs $corner $copy
    if {!$rerun} {
        continue
    }
    file delete -force $copy
    foreach path [concat [split $sources \n] $built] {
        file mkdir [file join $copy [file dirname $path]]
        file copy $path [file join $copy $path]
    }
    set file [open [file join $copy commit.txt] w]
    puts $file $commit
    close $file
}

# RUNS
proc start {vin copy corner} {
    set command "cd '$copy' && ARTSIG_VIN=$vin exec signoff sim datasheet/artsig_datasheet.toml overrange --corner $corner > sim.txt 2>&1 < /dev/null"
    return [open [list | sh -c $command] r]
}

set started [clock milliseconds]
set waiting [expr {$rerun ? $runs : {}}]
set running {}
while {[llength $waiting] || [llength $running]} {
    while {[llength $waiting] && [llength $running] / 3 < [dict get $options --jobs]} {
        lassign $waiting corner copy
        set waiting [lrange $waiting 2 end]
        lappend running [start $vin $copy $corner] $corner $copy
    }
    lassign $running channel corner copy
    set running [lrange $running 3 end]
    if {[catch {close $channel}]} {
        puts "overrange: signoff sim exited non-zero at $corner; its output is in [file join $copy sim.txt]"
    }
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]

# SINGLE CONVERSIONS
# The code of one conversion at the same input, from make sweep's table of the corner
proc single {root corner vin} {
    set path [file join $root doc [expr {$corner eq "typical" ? "sweep.txt" : "sweep_$corner.txt"}]]
    if {[catch {open $path} file]} {
        return [list - "no table [file tail $path]"]
    }
    set text [read $file]
    close $file
    set source [file tail $path]
    if {[regexp -line {on commit ([0-9a-f]+)} $text -> table_commit]} {
        append source " ($table_commit)"
    }
    foreach line [split $text \n] {
        if {[string match #* $line]} {
            continue
        }
        lassign $line input code
        if {$input ne "" && $input == $vin} {
            return [list $code $source]
        }
    }
    return [list - "no $vin V row in [file tail $path]"]
}

# TABLE
set rows {}
set printed {}
set failures 0
set commits [dict create]
foreach {corner copy} $runs {
    set path [file join $copy build signoff artsig_datasheet.sim.overrange spec overrange $corner command.log]
    if {[catch {open $path} file]} {
        puts stderr "overrange: no command log of the run at $corner ($path)"
        incr failures
        continue
    }
    set text [read $file]
    close $file
    append printed "# $corner\n$text\n"
    if {![regexp -line {^input (\S+) V then} $text -> vdd]
            || ![regexp -line {^first_code = (-?\d+)} $text -> first]
            || ![regexp -line {^second_code = (-?\d+)} $text -> second]
            || ![regexp -line {ngspice analysis time (\S+) CPU-s} $text -> cpu]} {
        puts stderr "overrange: the run at $corner printed no codes"
        incr failures
        continue
    }
    if {[catch {open [file join $copy commit.txt]} file]} {
        puts stderr "overrange: the run at $corner does not name its commit"
        incr failures
        continue
    }
    set run_commit [string trim [read $file]]
    close $file
    dict set commits $run_commit 1
    lassign [single $root $corner $vin] alone source
    set difference [expr {[string is integer -strict $alone] ? $second - $alone : "-"}]
    lappend rows [format "%-8s %5s %6s %7d %7d %7s %6s %6.0f  %s" \
        $corner $vdd $vin $first $second $alone $difference $cpu $source]
}

if {$failures} {
    puts stderr "overrange: $failures of [llength $corners] runs failed, so no table is written"
    exit 1
}

set file [open [dict get $options --table] w]
set ran [join [dict keys $commits] ", "]
puts $file "# Generated by make overrange (tools/overrange.tcl) on commit $commit, from runs of commit $ran: two conversions back to"
puts $file "# back with integrator1, integrator2 and the comparator extracted, the first at VIN = VDD, the second at vin_v, START tied"
puts $file "# high and the source stepped 10 ns after ADVANCE through 1 kOhm and 10 pF. One run of `ARTSIG_VIN=V signoff sim"
puts $file "# datasheet/artsig_datasheet.toml overrange --corner C` a corner, [dict get $options --jobs] at a time[expr {$rerun ? [format {, %.0f s of wall time} $wall] : {}}]."
puts $file "# single_code is one conversion at vin_v from the table named, with its commit."
puts $file "# corner vdd_v vin_v first_code second_code single_code second_minus_single cpu_s single_from"
puts $file [join $rows \n]
close $file

set file [open [dict get $options --log] w]
puts $file "# Generated by make overrange (tools/overrange.tcl) on commit $commit, from runs of commit $ran: the lines that each run printed."
puts -nonewline $file $printed
close $file

puts [join $rows \n]
