# tclsh layout/lean.tcl MERGED LEAN ?-model-junctions?
lassign $argv source target option
set model_junctions [expr {$option eq "-model-junctions"}]
set input [open $source]
set text [read $input]
close $input
regsub -all {\n\+} $text " " text

# Shorted dummies are dropped. Merged fingers (M=n) become one device of n gates with the
# total width and junctions, because copies made with M would share one mismatch draw.
set dropped 0
set merged 0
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
            lassign [split $word =] key value
            if {[string tolower $key] eq "m"} { set count $value } else { dict set parameters $key $value }
        }
        # Magic puts the diffusion of a whole node on one of its devices, and on a merged
        # device that sum counts once for every gate. The kit's model finds the junctions of
        # a device from w and ng when as is 0, as in the schematic.
        if {$model_junctions} {
            set parameters [dict remove $parameters ad as pd ps]
        }
        if {$count > 1} {
            foreach key {w ad as pd ps} {
                if {[dict exists $parameters $key]} {
                    regexp {^([0-9.eE+-]+)([a-z]*)$} [dict get $parameters $key] -> number unit
                    dict set parameters $key [expr {$number * $count}]$unit
                }
            }
            dict set parameters ng $count
            incr merged
        }
        set line "$name $drain $gate $source $bulk $model"
        dict for {key value} $parameters { append line " $key=$value" }
    } elseif {$kind eq "X" && [lindex $words 3] eq "cap_cmim"} {
        if {[lindex $words 1] eq [lindex $words 2]} { incr dropped; continue }
        if {[regexp -nocase {\sM=} $line]} { error "lean: merged capacitor in $line" }
    }
    lappend output $line
}

set out [open $target w]
puts $out [join $output "\n"]
close $out
puts "lean: $dropped shorted dummies dropped, $merged merged devices"
