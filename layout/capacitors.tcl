# ARRAY
# The units stand in two halves on either side of the axis, each inside its own ring of dummy
# units, with the top-plate and Ci buses in the gutter between them. The block sets
# array_rows, half_columns, row_tops, sample_plates, sample_mirrors and splits (below).
set unit_pitch 5.0
set unit_size 3
set inner_ring 18.5
set strap_top 1.5
set sample_strap_top -2.1
set sample_strap_right 0.75
array set mirror {topp topn topn topp gn gp gp gn dpa dna dpb dnb dna dpa dnb dpb outp outn outn outp bp bn bn bp}
array set other {dpa dpb dpb dpa dna dnb dnb dna bnr bng bng bnr}
array set bottom_of {gn outp gp outn}

# MIM TOP AND BOTTOM NETS
# row_tops gives the top net of each left half row in the lower half of the array. A unit and
# its point reflection through the centre are in the same group, and its mirror image about
# the axis is in the opposite one (P and N), so row R-1-r of the left half takes the mirror of
# row r, every right half row the mirror of its left half, and every group has its centroid
# at the centre.
# sample_plates gives the bottom net of the left half's topp units, one list a topp row, and
# sample_mirrors the N net of each mirror image of a bp unit. A group of odd size cannot be
# point symmetric: each entry {P k c} or {N k c} of splits gives the point image of one unit
# the other half of its pair (dpa for dpb, bng for bnr).
proc assign_array {} {
    global array_rows half_columns row_tops sample_plates sample_mirrors splits
    global top_net bottom_net mirror other bottom_of
    set last_row [expr {$array_rows - 1}]
    set last_column [expr {2 * $half_columns - 1}]
    set r 0
    foreach net $row_tops {
        set top_net($r,L) $net
        set top_net($r,R) $mirror($net)
        set top_net([expr {$last_row - $r}],L) $mirror($net)
        set top_net([expr {$last_row - $r}],R) $net
        incr r
    }
    array set split {}
    foreach entry $splits { set split($entry) 1 }

    for {set r 0} {$r < $array_rows} {incr r} {
        for {set c 0} {$c <= $last_column} {incr c} {
            set net $top_net($r,[expr {$c < $half_columns ? "L" : "R"}])
            if {[info exists bottom_of($net)]} { set bottom_net($r,$c) $bottom_of($net) }
        }
    }

    set k 0
    for {set r 0} {$r < $array_rows} {incr r} {
        if {$top_net($r,L) ne "topp"} continue
        for {set c 0} {$c < $half_columns} {incr c} {
            set plate [lindex $sample_plates $k $c]
            set image $plate
            if {[info exists split([list P $k $c])]} { set image $other($plate) }
            set r2 [expr {$last_row - $r}]
            set c2 [expr {$last_column - $c}]
            set bottom_net($r,$c) $plate
            set bottom_net($r2,$c2) $image
            if {$plate eq "bp"} {
                set n [lindex $sample_mirrors $k $c]
                set bottom_net($r,$c2) $n
                if {[info exists split([list N $k $c])]} { set n $other($n) }
                set bottom_net($r2,$c) $n
            } else {
                set bottom_net($r,$c2) $mirror($plate)
                set bottom_net($r2,$c) $mirror($image)
            }
        }
        incr k
    }
}

# GEOMETRY
# Grid column i of a half runs from 0 at its left ring column to half_columns + 1; row j from
# 0 at the lower ring row to array_rows + 1.
proc grid_x {side i} {
    if {$side eq "L"} { return [expr {-$::inner_ring - ($::half_columns + 1 - $i) * $::unit_pitch}] }
    return [expr {$::inner_ring + $i * $::unit_pitch}]
}
proc grid_y {j} { return [expr {$::array_y + $j * $::unit_pitch}] }

# active column c (0 at the far left) as {side i}
proc column_grid {c} {
    if {$c < $::half_columns} { return [list L [expr {$c + 1}]] }
    return [list R [expr {$c - $::half_columns + 1}]]
}
proc column_x {c} { return [grid_x {*}[column_grid $c]] }

proc place_array {y} {
    global array_y array_rows half_columns unit_size
    set array_y [expr {$y + 2.1}]
    foreach side {L R} {
        for {set j 0} {$j <= $array_rows + 1} {incr j} {
            for {set i 0} {$i <= $half_columns + 1} {incr i} {
                set name "xcu_${side}_${i}_$j"
                set x [grid_x $side $i]
                box [um $x] [um [grid_y $j]] [um $x] [um [grid_y $j]]
                magic::gencell sg13g2::cap_cmim $name w $unit_size l $unit_size
                select top cell
                expand
                place $name [expr {$x - 2.1}] [expr {[grid_y $j] - 2.1}]
            }
        }
    }
    return [expr {[grid_y [expr {$array_rows + 1}]] + 2.1}]
}

# The gutter holds, from the axis outwards on the left, the TopMetal1 buses of bus_nets for the
# left half rows; the right side is its mirror.
proc bus_x {side net} {
    set k [lsearch $::bus_nets $net]
    if {$side eq "R"} { set k [lsearch $::bus_nets $::mirror($net)] }
    set x [expr {2.0 + 4.0 * $k}]
    return [expr {$side eq "L" ? -$x : $x}]
}
proc wire_array {} {
    global array_rows half_columns top_net bottom_net bus_nets
    set last_i [expr {$half_columns + 1}]
    set last_j [expr {$array_rows + 1}]
    set bottom_edge [expr {[grid_y 0] - 2.1}]

    # DUMMY RINGS
    # Both plates of every dummy go to vss through one TopMetal1 ring over the top plates
    # and one metal5 ring that fills the gaps between the bottom plates.
    foreach side {L R} {
        foreach {i1 j1 i2 j2} [list 0 0 $last_i 0 0 $last_j $last_i $last_j 0 0 0 $last_j $last_i 0 $last_i $last_j] {
            set x1 [grid_x $side $i1]
            set x2 [grid_x $side $i2]
            rect metal6 [expr {$x1 - 1.3}] [expr {[grid_y $j1] - 1.3}] [expr {$x2 + 1.3}] [expr {[grid_y $j2] + 1.3}]
            rect metal5 [expr {$x1 - 2.1}] [expr {[grid_y $j1] - 2.1}] [expr {$x2 + 2.1}] [expr {[grid_y $j2] + 2.1}]
        }
        foreach i [list 0 [expr {$last_i - 1}]] {
            via 5 [expr {[grid_x $side $i] + 2.5}] [grid_y 0]
            via 5 [expr {[grid_x $side $i] + 2.5}] [grid_y $last_j]
        }
        set x [expr {[grid_x $side [expr {$side eq "L" ? 0 : $last_i - 1}]] + 2.5}]
        via 4 $x [grid_y 0]
        vertical metal4 $x [expr {$bottom_edge - 1.2}] [expr {[grid_y 0] + 0.2}] 0.2
        set y [stair $x [expr {$bottom_edge - 1.0}] 4 2 -1]
        drop vss $x $y
    }

    # TOP PLATES
    # Each half row shares one top plate on a TopMetal2 strip, which runs into the gutter to
    # its net's TopMetal1 bus on the same side.
    foreach side {L R} { foreach net $bus_nets { set bus_top($side,$net) "" } }
    for {set r 0} {$r < $array_rows} {incr r} {
        set y [grid_y [expr {$r + 1}]]
        foreach side {L R} {
            set net $top_net($r,$side)
            set bus [bus_x $side $net]
            if {$side eq "L"} {
                set x1 [expr {[grid_x L 1] - 1.3}]
                set x2 [expr {$bus + 1.0}]
            } else {
                set x1 [expr {$bus - 1.0}]
                set x2 [expr {[grid_x R $half_columns] + 1.3}]
            }
            rect metal7 $x1 [expr {$y - 1.3}] $x2 [expr {$y + 1.3}]
            for {set i 1} {$i <= $half_columns} {incr i} { via 6 [grid_x $side $i] $y }
            via 6 $bus $y
            set bus_top($side,$net) [expr {$y + 1.0}]
        }
    }
    set y_stack [expr {$bottom_edge - 2.0}]
    foreach side {L R} {
        foreach net $bus_nets {
            if {$bus_top($side,$net) eq ""} continue
            set x [bus_x $side $net]
            vertical metal6 $x [expr {$y_stack - 0.75}] $bus_top($side,$net) 2.0
            set y [stair $x $y_stack 6 2 -1]
            drop $net $x $y
        }
    }

    # BOTTOM PLATES
    # Neighbouring units of one bottom net share a metal5 slab, and each slab leaves the array
    # once: a metal4 track from its lowest unit nearest the axis runs down its column. The
    # slabs shield the top plates from the tracks below them.
    set columns [expr {2 * $half_columns}]
    for {set r 0} {$r < $array_rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set net $bottom_net($r,$c)
            set x [column_x $c]
            set y [grid_y [expr {$r + 1}]]
            set right [expr {$c + 1 < $columns && $c + 1 != $half_columns && $bottom_net($r,[expr {$c + 1}]) eq $net}]
            set up [expr {$r + 1 < $array_rows && $bottom_net([expr {$r + 1}],$c) eq $net}]
            set strap [expr {$net in {outp outn} ? $::strap_top : $::sample_strap_top}]
            if {$right} { rect metal5 [expr {$x - 2.1}] [expr {$y - 2.1}] [expr {[column_x [expr {$c + 1}]] + 2.1}] [expr {$y - $strap}] }
            set strap [expr {$net in {outp outn} ? $::strap_top : $::sample_strap_right}]
            if {$up} { rect metal5 [expr {$x - 2.1}] [expr {$y - 2.1}] [expr {$x - $strap}] [expr {[grid_y [expr {$r + 2}]] + 2.1}] }
        }
    }

    # slabs by flood fill, in order of rows from the bottom and of columns from the axis
    set order {}
    for {set r 0} {$r < $array_rows} {incr r} {
        for {set k 0} {$k < $half_columns} {incr k} {
            lappend order [list $r [expr {$half_columns - 1 - $k}]] [list $r [expr {$half_columns + $k}]]
        }
    }
    array set slab {}
    set exits {}
    foreach unit $order {
        if {[info exists slab($unit)]} continue
        lassign $unit r c
        set net $bottom_net($r,$c)
        set queue [list $unit]
        set slab($unit) 1
        while {[llength $queue]} {
            set queue [lassign $queue current]
            lassign $current r1 c1
            foreach {dr dc} {1 0 -1 0 0 1 0 -1} {
                set r2 [expr {$r1 + $dr}]
                set c2 [expr {$c1 + $dc}]
                if {$r2 < 0 || $r2 >= $array_rows || $c2 < 0 || $c2 >= $columns} continue
                if {($c1 < $half_columns) != ($c2 < $half_columns)} continue
                if {[info exists slab([list $r2 $c2])] || $bottom_net($r2,$c2) ne $net} continue
                set slab([list $r2 $c2]) 1
                lappend queue [list $r2 $c2]
            }
        }
        lappend exits $r $c $net
        lappend tracks($c) [list $r $net]
    }

    foreach {r c net} $exits {
        set count [llength $tracks($c)]
        set slot [lsearch -exact $tracks($c) [list $r $net]]
        set pitch [expr {$count > 1 ? 3.5 / ($count - 1) : 0.0}]
        set x [expr {[column_x $c] - 1.75 + $pitch * $slot}]
        set y [grid_y [expr {$r + 1}]]
        via 4 $x $y
        vertical metal4 $x [expr {$bottom_edge - 1.2}] [expr {$y + 0.2}] 0.2
        set y [stair $x [expr {$bottom_edge - 1.0}] 4 2 -1]
        drop $net $x $y
    }
}

# count of units per bottom net, for the log
proc array_census {} {
    global bottom_net
    array set count {}
    foreach key [array names bottom_net] { incr count($bottom_net($key)) }
    set text {}
    foreach net [lsort [array names count]] { lappend text "$net=$count($net)" }
    return [join $text " "]
}

# DAC UNITS BESIDE THE ARRAY
# dac_columns lists the columns of DAC units left of the array, from the array outwards, each
# as {top bottom count}; the right side is the mirror image. A column shares one bottom slab
# and one TopMetal2 strip, and both leave once below the column for channel S, next to the
# DAC switches, so that the bottom-plate nets stay short.
set dac_gap 3.0
proc dac_x {side k} {
    set x [expr {[grid_x L 0] - 2.1 - $::dac_gap - 2.1 - $k * $::unit_pitch}]
    return [expr {$side eq "L" ? $x : -$x}]
}

proc place_dac {} {
    global dac_columns mirror unit_size
    set k 0
    foreach column $dac_columns {
        lassign $column top bottom count
        foreach side {L R} {
            set bottom_net [expr {$side eq "L" ? $bottom : $mirror($bottom)}]
            set x [dac_x $side $k]
            for {set j 0} {$j < $count} {incr j} {
                set name "xcu_${bottom_net}_[expr {$j + 1}]"
                set y [grid_y $j]
                box [um $x] [um $y] [um $x] [um $y]
                magic::gencell sg13g2::cap_cmim $name w $unit_size l $unit_size
                select top cell
                expand
                place $name [expr {$x - 2.1}] [expr {$y - 2.1}]
            }
        }
        incr k
    }
}

proc wire_dac {} {
    global dac_columns mirror
    set k 0
    foreach column $dac_columns {
        lassign $column top bottom count
        foreach side {L R} {
            set top_net [expr {$side eq "L" ? $top : $mirror($top)}]
            set bottom_net [expr {$side eq "L" ? $bottom : $mirror($bottom)}]
            set x [dac_x $side $k]
            set low [grid_y 0]
            set high [grid_y [expr {$count - 1}]]
            set bottom_edge [expr {$low - 2.1}]

            # bottom plates: slab on the outer side, exit on the inner side of the lowest unit
            set outer [expr {$side eq "L" ? -1 : 1}]
            rect metal5 [expr {$x + $outer * 2.1}] [expr {$low - 2.1}] [expr {$x + $outer * 0.75}] [expr {$high + 2.1}]
            set bx [expr {$x - $outer * 1.8}]
            via 4 $bx [expr {$bottom_edge + 0.3}]
            vertical metal4 $bx [expr {$bottom_edge - 1.2}] [expr {$bottom_edge + 0.5}] 0.2
            set y [stair $bx [expr {$bottom_edge - 1.0}] 4 2 -1]
            drop $bottom_net $bx $y

            # top plates: one TopMetal2 strip down the column
            for {set j 0} {$j < $count} {incr j} { via 6 $x [grid_y $j] }
            set y [expr {$bottom_edge - 3.0}]
            set tx [expr {$x + $outer * 1.0}]
            vertical metal7 $x [expr {$y - 1.05}] [expr {$high + 1.05}] 2.0
            vertical metal7 $tx [expr {$y - 1.05}] [expr {$y + 1.05}] 2.0
            set y [stair $tx $y 7 2 -1]
            drop $top_net $tx $y
        }
        incr k
    }
}
