# tclsh layout/lean.tcl MERGED LEAN
lassign $argv source target
if {$source eq "" || $target eq ""} { error "usage: tclsh layout/lean.tcl MERGED LEAN" }
set input [open $source]
set text [read $input]
close $input
regsub -all {\n\+} $text " " text

# A value with an optional SPICE scale letter (5.6p, 0.28m, 0)
proc value_of {name key text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$} $text -> number unit]} {
        error "lean: $name has $key='$text', not a number"
    }
    return [list $number $unit]
}

# Shorted dummies are dropped. Merged fingers (M=n) become one device of n gates with the
# total width and junctions, because copies made with M would share one mismatch draw.
# Magic spreads the diffusion of each node over the node's devices in proportion to their
# width (ext2spice -d), one finger's share on a merged line, so the node is counted once
# when every share is scaled by the fingers.
set dropped 0
set merged 0
set devices 0
set output {}
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    set kind [string index [lindex $words 0] 0]
    if {$kind eq "X" && [regexp {^sg13_hv_[np]mos$} [lindex $words 5]]} {
        lassign $words name drain gate source bulk model
        if {$drain eq $gate && $gate eq $source} { incr dropped; continue }
        set count 1
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} { error "lean: $name has '$word', not key=value" }
            if {[string tolower $key] eq "m"} { set count $value } else { dict set parameters $key $value }
        }
        if {![string is integer -strict $count] || $count < 1} { error "lean: $name has M=$count" }

        # The kit's subcircuit computes as, ad, ps and pd of its own from w and ng whenever
        # as is 0, on top of the share that Magic gave the node's other devices.
        foreach key {w l ad as pd ps} {
            if {![dict exists $parameters $key]} { error "lean: $name has no $key" }
            lassign [value_of $name $key [dict get $parameters $key]] number unit
            if {$number == 0} { error "lean: $name has $key=0, so its node would be counted twice (extract with ext2spice -d)" }
        }

        if {$count > 1} {
            foreach key {w ad as pd ps} {
                lassign [value_of $name $key [dict get $parameters $key]] number unit
                dict set parameters $key [expr {$number * $count}]$unit
            }
            dict set parameters ng $count
            incr merged
        }
        set line "$name $drain $gate $source $bulk $model"
        dict for {key value} $parameters { append line " $key=$value" }
        incr devices
    } elseif {$kind eq "X" && [lindex $words 3] eq "cap_cmim"} {
        if {[lindex $words 1] eq [lindex $words 2]} { incr dropped; continue }
        if {[regexp -nocase {\sM=} $line]} { error "lean: merged capacitor in $line" }
    }
    lappend output $line
}
if {$devices == 0} { error "lean: no MOS device in $source" }

set out [open $target w]
puts $out [join $output "\n"]
close $out
puts "lean: $dropped shorted dummies dropped, $merged merged devices"
